# brume-pixel datasheet

brume-pixel is a temporal-contrast (DVS) pixel for an event-based calcium-imaging sensor on IHP
SG13G2. It reports a fall in log intensity of about 2 % as an OFF request and a rise of about 5 %
as an ON request, from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C, with Vs set for the
temperature as in the operating conditions). A subthreshold photoreceptor gives a voltage in ln I, an
in-pixel preamplifier (nFET common source on two diode-connected pFETs, gain 2) and a 15 pA
follower feed a switched-capacitor differencing amplifier (C1/C2 = 20), and two comparators copy
the amplifier's input device at other currents, so that each trip lies a current ratio away from
the reset level. The request, acknowledge and reset gates are transistors in the pixel. A leakage
twin holds the amplifier's floating node against the thin-oxide leakage of this kit at 70 C.

The cell is 44.74 x 45 um (1983 um2 drawn) and uses sg13_lv MOS devices and cap_cmim only.

![layout](pixel_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | inout | photodiode cathode; the photocurrent is drawn from this pin (100 fF diode assumed) |
| vb_pr | bias | photoreceptor load gate, from a diode-connected master at 4 I_pr |
| vcas | bias | photoreceptor cascode gate |
| vs | bias | preamplifier source; sets the preamplifier's current and so the photocurrent window, and follows temperature (operating conditions) |
| vb_sf | bias | follower current (15 pA), which sets the front end's single pole near 100 Hz |
| vb_diff | bias | differencing-amplifier current (self-cascoded nFET master) |
| vcasp | bias | gate of the amplifier's input cascodes |
| vb_on, vb_off | bias | comparator currents, I_on below and I_off above I_diff (ratios per corner below) |
| vb_refr | bias | refractory current |
| ack | in | acknowledge, active high; the pixel is held in reset while ack is high |
| nreq_on, nreq_off | out | requests, open drain, active low; a column pull-up of about 100 nA is expected |

An event is a four-phase handshake. The pixel pulls its request line low, the arbiter raises ack,
the pixel resets its differencing amplifier and releases the request, and ack falls. The reset is
held for the refractory time after ack falls.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| photocurrent | 20 to 200 pA specified; the window of one Vs is wider (below) |
| power-on reset | ack held high for the time below after the supply is up |

The bias currents are those of the array's bias generator at each process corner, at every
supply and temperature. The pixel was characterised with these values
(benches/operating_point.spice):

| bias | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_pr (photoreceptor load, per pixel) | 40 nA | 30 nA | 500 nA |
| I_cas (cascode master) | 2 nA | 0.5 nA | 60 nA |
| I_sf (follower) | 15 pA | 15 pA | 15 pA |
| I_diff (differencing amplifier) | 4 nA | 4 nA | 8 nA |
| I_on / I_off | I_diff/4.6 and 2.16 I_diff | I_diff/4.4 and 2.00 I_diff | I_diff/4.4 and 2.07 I_diff |
| I_refr | 0.5 nA | 0.5 nA | 1.25 nA |
| Vs at the corner's temperature | 0.34 V (25 C) | 0.51 V (0 C) | 0.26 V (70 C) |

Vs must follow temperature. At 20 pA, vpr falls by about 2.3 mV per kelvin, and the
preamplifier's current is set by vpr - Vs, so a fixed Vs lowers that current about six times from
0 to 70 C at tt and ff, while the current at which the stage keeps its gain of 2 rises with
temperature (0.9 nA at tt, 0 C and 6.6 nA at tt, 70 C). The bias generator therefore lowers Vs by
1.8 mV per kelvin from the value in the table:

    Vs(T) = Vs(T0) - 1.8 mV/K x (T - T0)

where T0 is the temperature given beside Vs(T0). The supply does not enter the rule. It gives:

| process | 0 C | 25 C | 70 C |
|---|---|---|---|
| tt | 0.385 V | 0.340 V | 0.259 V |
| ss | 0.510 V | 0.465 V | 0.384 V |
| ff | 0.386 V | 0.341 V | 0.260 V |

With these values rows 2 and 5 hold at each of the twelve crossings of 1.08 and 1.32 V with 0 and
70 C at tt, ss and ff, and row 4 with its positive control at the three crossings of 70 C and 1.08
V, on the extracted layout (`make crossings`, runs/crossings.txt, run ending 2026-12-21 11:03, the same figures as the run ending 07:38); the
step, ramp and leak counts give the same verdicts under the trapezoidal rule. The preamplifier's
gain there is 1.83 to 2.10, and the stepped OFF threshold is 1.68 to 2.36 % and the ON threshold
3.92 to 5.91 % at 20 and 200 pA (two of the 24 searches stopped on ngspice's "timestep too small").
Held at the process corner's value instead, Vs left the preamplifier a gain of 0.95 at tt, 70 C,
where the -3 % ramp fired nothing, and 0.44 at ss, 70 C, where no 20 pA step fired.

One Vs serves more than two decades of photocurrent. Row 2's four steps (-6 %, +10 %, +1 %
and -1 %, 20 ms each) on the extracted layout at each corner with that corner's Vs, from 2 pA to
2 nA were run (`make window`, 2026-12-20, runs/window.txt). Row 2 held from 3 pA to at least 2 nA at tt,
from 3 pA to 1.5 nA at ss_cold and from 7 pA to at least 2 nA at ff_hot (2 nA is the top of the
sweep). At both ends the +10 % step is the one that failed. That sweep was made with the benches'
ground still at vss and with the earlier comparator ratios and reset release, so its figures carry
ngspice's error on vsf (design notes, "Fifth step") and have not been rerun; the sign-off's row 2
at 20 and 200 pA is on the present benches. Outside the window the controller that is planned for
the array must move Vs.

After power-up, ack must be held high until the follower has recharged C1, or the first release
fires. With the earlier benches the shortest hold with no request in the following 10 ms was 35 ms
at tt, 30 ms at ss_cold and 35 ms at ff_hot (`make por`, 2026-12-20, runs/por.txt, not rerun).
A power-on reset of 50 ms is recommended; the sign-off's start-up bench holds ack for 60 ms.

## Characteristics

Every figure below comes from the sign-off's own run and names its source. "extracted layout" is
Magic's netlist of layout/pixel.tcl with its wiring capacitance, "schematic" the leaf schematics,
and "model" the real-number model with parameters from block runs. The corners are tt (1.20 V,
25 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 70 C); a row moves supply and temperature
where it says so. Rows that are not met are listed with their reasons under "Open items". The
table shows row 3 as not measured because some of its searches stop; row 3 is missed at ff_hot.

<!-- characteristics: written by doc/datasheet.tcl -->
From `signoff run signoff/pixel.toml` of 2026-12-21 inside `.ci/run` on a clean clone of 8e418b9 (started 08:03; the whole `.ci/run` took 39 min 27 s); its table is the one in the README. A blank corner has no row there or gave no figure.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| OFF threshold, stepped decrement at 20 pA | at least 1.5, at most 3 | 2.18 |  |  | % | extracted layout | met |
| ON threshold, stepped increment at 20 pA | at least 3, at most 6 | 4.38 |  |  | % | extracted layout | met |
| -6% step: OFF events in 20 ms | at least 1 | 2 | 2 | 3 to 4 | events | extracted layout | met |
| -6% step: ON events in 20 ms | at most 0 | 0 | 0 | 0 | events | extracted layout | met |
| +10% step: ON events in 20 ms | at least 1 | 2 | 1 | 1 | events | extracted layout | met |
| +10% step: OFF events in 20 ms | at most 0 | 0 | 0 | 0 | events | extracted layout | met |
| +1% step: events of either sign in 20 ms | at most 0 | 0 | 0 | 0 | events | extracted layout | met |
| -1% step: events of either sign in 20 ms | at most 0 | 0 | 0 | 0 | events | extracted layout | met |
| -3% ramp over 100 ms at 20 pA: OFF events | at least 1 | 1 | 1 | 1 | events | extracted layout | met |
| OFF threshold sigma over mismatch samples | at most 0.5 |  |  |  | % | extracted layout | not measured |
| settled reset level inside both comparator thresholds, least margin of every sample | at least 0 |  |  |  | mV | extracted layout | not measured |
| events in the 100 ms after reset under constant 20 pA, 70 C, 1.08 V | at most 0 | 0 | 0 | 0 | events | extracted layout | met |
| photocurrent to differencing-amplifier input, -3 dB, .ac at 20 pA | at least 30 | 95 | 96.1 | 85.4 | Hz | extracted layout | met |
| photoreceptor step at 200 pA: overshoot (stability of the photoreceptor loop) | at most 10 | 0.0719 | 6.16 | 2.42e-5 | % | extracted layout | met |
| preamplifier nFET drain-source voltage, least of 20 pA and 200 pA | at least 100 |  | 154 to 290 |  | mV | extracted layout | met |
| static supply power at 20 pA | at most 170 | 114 |  |  | nW | extracted layout | met |
| model OFF threshold minus transistor OFF threshold, magnitude, at 20 pA | at most 0.3 | 0.0711 | 0 | 0.142 | % | model against extracted layout | met on the schematic |
| -6% step at 20 pA: complete four-phase handshakes | at least 1 | 2 |  |  | events | extracted layout | met |
| differencing amplifier, closed-loop step: overshoot | at most 10 | 0.000759 | 0.0015 | 0.0484 | % | extracted layout | met |
| requests in the 10 ms after the power-on reset, at 20 pA | at most 0 | 0 | 0 | 0 | events | extracted layout | met |
| OFF threshold sigma over mismatch samples (stretch) | at most 0.35 |  |  |  | % | extracted layout | not measured (stretch) |
| front-end noise at 20 pA from .noise, 1 to 100 Hz, in contrast rms (stretch) | at most 0.3 | 0.261 | 0.294 | 0.29 | % | extracted layout | met (stretch) |
| vdiff within 1 mV of its reset level after an OFF event's reset closes the switch | at most 5 | 7.57 | 6.56 | 4.86 | us | extracted layout | missed |
| net current into the floating node over 100 ms from reset, + toward ON | at least -2.8, at most 0.9 |  |  | 1.99 to 3.91 | fA | extracted layout | missed |
| largest move of vdiff in the 100 ms after reset, constant 20 pA, 70 C, 1.08 V | at most 8 | 3.52 | 2.09 | 5.79 | mV | extracted layout | met |
| largest move of vdiff in the 100 ms after reset, constant 20 pA | at most 8 |  |  | 11.4 | mV | extracted layout | missed |
| least distance of the twin's output to the edge of its range over the 100 ms | at least 50 | 91.5 | 140 | 59.8 | mV | extracted layout | met |
| least distance of the twin's output to the edge of its range over the 100 ms | at least 50 |  |  | 60.5 | mV | extracted layout | met |
| largest move of vdiff in the 100 ms after reset, every mismatch sample | at most 8 |  |  |  | mV | extracted layout | not measured |
| leakage twin, closed-loop step of charge into its floating node: overshoot | at most 10 | 0.0548 | 0.0601 | 0.0174 | % | extracted layout | met |
| -6% step at 20 pA: ON requests in the 20 ms of the OFF handshakes | at most 0 | 0 |  |  | events | extracted layout | met |
| -6% step after the 100 ms of constant 20 pA at 70 C, 1.08 V: OFF events in 20 ms | at least 1 | 2 | 2 | 1 | events | extracted layout | met |
| -6% step after the power-on reset's 10 ms count window at 20 pA: OFF events in 20 ms | at least 1 | 2 | 2 | 2 | events | extracted layout | met |
| photocurrent to differencing-amplifier input, -3 dB, .ac at 20 pA: one dominant pole from the follower | at most 150 | 95 | 96.1 | 85.4 | Hz | extracted layout | met |
| front-end noise at 20 pA from .noise, 1 Hz to 100 kHz, in contrast rms: at most 1/6 of the OFF distance | at most 0.32 | 0.406 | 0.448 | 0.436 | % | extracted layout | missed |
| preamplifier small-signal gain vpre/vpr at 20 pA | at least 1.8, at most 2.4 | 1.99 | 2.08 | 1.89 |  | schematic | met on the schematic |
| simulated preamplifier gain against kn (1/kp1 + 1/kp2) from the same devices | at most 10 | 0.508 | 1.39 | 0.471 | % | schematic | met on the schematic |
| vpr above the 8 UT that the photoreceptor's amplifier and cascode need, at 20 and 200 pA | at least 8 |  |  | 10.2 to 13.6 | UT | extracted layout | met |
| model OFF threshold from the block runs (trip distance over front-end and differencing gain) at 20 pA | at most 3 | 2.08 |  |  | % | model (block runs) | met on the schematic |
<!-- end of characteristics -->

## Curves

Thresholds against photocurrent, from the model with its parameters from the block runs at each
photocurrent (`make model-sweep`, runs/model_sweep.txt, 2026-12-20, not rerun since the benches'
ground moved to vsf). The model's OFF threshold is flat within about 0.2 % from 10 pA to 1 nA and
rises where the preamplifier leaves the range that Vs sets it to; below a few pA its gain
collapses and no step under 10 % fires. The curve predates the final block runs: at 20 pA the
model now reads 2.11 % OFF at tt against the extracted pixel's 2.18 % (row 7, Model below).

![threshold against photocurrent](threshold_iph.png)

Frequency response from the photocurrent to vsf at 20 pA, schematic and extracted layout (`make
freq`, 2026-12-20, runs/freq_response.txt). One dominant pole, the follower's 15 pA into C1, sets
the band. The extracted layout's -3 dB frequency is 95.3 Hz at tt, 96.1 Hz at ss_cold and 85.5 Hz
at ff_hot, against 97.9, 98.9 and 88.6 Hz on the schematic, so the drawn wiring costs about 3 %.
The low-frequency gain is 59 to 67 mV of vsf per unit of ln I, about 0.6 mV per percent.

![frequency response](freq_response.png)

Mismatch of the OFF threshold, row 3's search over 30 fixed-seed samples at 1.08 V and 20 pA. The
histogram is from an earlier run with the benches' ground still at vss (`make mismatch`,
2026-12-20, runs/mismatch_off.txt, not rerun): on the schematic sigma was 0.320 % at ss_cold and
0.527 % at ff_hot. In the sign-off run of 2026-12-21 (started 08:03) on the extracted
layout, row 3 is missed at ff_hot: sample 1 fires at the search's 0.9 % floor, a hot pixel that
leaves no reset margin, and 3 of the 30 samples fire a request within 100 ms of constant light.
At ss_cold 5 searches stop on ngspice's "timestep too small" and the other 25 samples give
0.341 %. Larger C1 units and the twin's balance are planned for ff_hot.

![OFF threshold over mismatch](mismatch_off.png)

## Model

model/pixel_model.sv is a real-number SystemVerilog model of one pixel for array simulations. It
runs in Icarus Verilog (-g2012) and in Verilator (--binary --timing), with a time step of 1 us.

| port | type | function |
|---|---|---|
| log_intensity | input real | ln of the photocurrent |
| ack | input logic | acknowledge, as the pixel's |
| nreq_on, nreq_off | output logic | requests, active low |

The front end is one pole on ln I at the front end's band. The model stores the filtered level at
the end of each reset and fires OFF when the filtered level falls theta_off below it, ON when it
rises theta_on above it, with theta = trip distance / (front-end gain x differencing gain), each
side with its own differencing gain. The stored level drifts at the leak rate over the mean gain,
and the reset is held for the refractory time after ack falls. The parameter file (one
`name = number` a line, # for comments) holds front_end_gain_v, front_end_band_hz, diff_gain_off,
diff_gain_on, trip_off_v, trip_on_v, leak_v_per_s and refractory_s; a missing, unknown or garbled
entry stops the simulation. The model bench gives:

<!-- model figures: written by doc/datasheet.tcl -->
From the model bench of the same run, at 20 pA.

| figure | tt | ss_cold | ff_hot | unit | meaning |
|---|---|---|---|---|---|
| front_end_gain_mv | 67.29 | 59.15 | 64.75 | mV | front-end gain to vsf, per unit of ln I |
| front_end_band_hz | 94.22 | 95.67 | 85.13 | Hz | front-end band, -3 dB |
| diff_gain_off | 19.51 | 19.31 | 18.69 |  | differencing gain, vdiff over vsf, toward OFF |
| diff_gain_on | 19.3 | 19.38 | 18.15 |  | differencing gain, vdiff over vsf, toward ON |
| trip_off_mv | 27.36 | 22.68 | 21.87 | mV | reset level to the OFF trip |
| trip_on_mv | 58.14 | 53.32 | 71.14 | mV | reset level to the ON trip |
| leak_mv_per_s | 18.72 | 5.595 | 94.55 | mV/s | drift of vdiff after the reset, + toward ON |
| refractory_us | 66.49 | 83.68 | 13.06 | us | ack falling to the reset's release |
| theta_off_pct | 2.0835 | 1.9856 | 1.8073 | % | OFF threshold, trip over gain |
| theta_on_pct | 4.4763 | 4.6508 | 6.0548 | % | ON threshold, trip over gain |
| off_model_pct | 2.1086 | 2.002 | 1.9309 | % | the model's OFF threshold, searched as the pixel's |
| off_pixel_pct | 2.1797 | 2.002 | 2.073 | % | the extracted pixel's OFF threshold, same search |
| off_error_pct | 0.0711 | 0.0 | 0.1421 | % | row 7: the difference |
<!-- end of model figures -->

    iverilog -g2012 -o pixel.vvp model/pixel_model.sv model/pixel_model_tb.sv
    vvp -n pixel.vvp +pixel_params=FILE +mode=search

The parameters come from block runs at each corner (model/bench.tcl, the sign-off's model bench):
the photoreceptor, preamplifier and follower by .ac for the gain and band to vsf, the differencing
amplifier with its twin and the comparators as its load, fed by the front end, for the reset level,
the leak, the refractory time and the gain on each side (a 3 % light step toward ON and a 0.6 %
step toward OFF), and the comparators alone by .dc for the trip levels. The block runs use the
leaf schematics with the extracted pixel's wiring capacitance on their nets. The model never sees the pixel's threshold; the bench runs the pixel's
own threshold search only to print the difference (row 7).

## Open items

The list of open items (signoff/pending) holds every row that is not met, with its figure and
reason. In short, from the sign-off run of 2026-12-21 (started 08:03) on the extracted layout:

- Row 3 (OFF sigma and the reset margin over mismatch) is missed at ff_hot: sample 1 fires at the
  search's 0.9 % floor, a hot pixel that leaves no reset margin, and 3 of the 30 samples fire a
  request within 100 ms of constant light. At ss_cold 5 of the 30 searches stop on ngspice's
  "timestep too small" and the other 25 give 0.341 %.
- The reset settles in 7.57 us at tt, 6.56 us at ss_cold and 4.86 us at ff_hot against 5 us.
- At ff_hot and 1.32 V the floating node drifts by 11.4 mV in 100 ms against 8 mV, with a net
  current of +3.9 fA.
- Full-band noise is 0.41 to 0.45 % against 0.32 %.
- The thresholds are not confirmed by the second solver setting (runs/solver.txt): under the
  trapezoidal rule the searches at tt and ss_cold stop in a handshake on "timestep too small", and
  at ff_hot OFF and ON each move by 0.071 %, two search steps.
