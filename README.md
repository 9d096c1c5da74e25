# brume-pixel

brume-pixel is the temporal-contrast (DVS) pixel of an event-based calcium-imaging sensor on
IHP SG13G2. It fires OFF events at about 2 % log-intensity contrast from one 1.2 V supply
(1.08 to 1.32 V, 0 to 70 C, with Vs set for the temperature as in the datasheet's operating
conditions). An in-pixel subthreshold preamplifier, an nFET common-source stage
loaded by two diode-connected pFETs, each in a well at its own source, gives a gain of about
2 = 2 kn/kp ahead of the differencing amplifier. Every offset after it (comparators, reset switch)
is divided by that gain when referred to contrast. Every block is sg13_lv MOS and cap_cmim; the
request, acknowledge and reset gates are transistors too.

```
 bench                   pixel (cells/pixel.spice above the xschem leaves in cells/)
 Iph+Idark, 100 fF
  |  vb_pr vcas           vs               vb_sf        vb_diff vcasp              vb_on vb_off vb_refr
  |    |    |             |                  |             |     |                   |     |     |
  +-pd-[photoreceptor]-vpr-[preamp]--vpre--[sf]--vsf--[diffamp C1=20u C2=1u, twin]--vdiff--[cmp_aer]--> nreq_on
                                                              ^ rst_b                       |  ^      --> nreq_off
                                                              +-----------------------------+  ack <-- bench, 2 us
```

Brighter light raises vpr, lowers vpre and vsf, and raises vdiff, so an ON event is vdiff rising
above its reset level.

The differencing amplifier's floating node is where this kit bites. Its thin-oxide devices put a
few hundred fA on the node at 70 C (gate tunnelling of the input, edge and junction current of
the reset switch), far more than a 100 ms hold allows. So the amplifier carries a leakage twin: a
signal-free copy whose floating node sees the same devices at the same voltages, and whose output
returns the charge it collects to the signal's node through Cx = C2t. doc/leakage.md gives each
device's current and what the twin leaves.

The follower's node vsf is where ngspice bites. It is a 2.6 GOhm node carrying the 20 C1 units,
each with the kit's 55 mOhm in series, and with vsf 1 V above the simulator's ground the rounding
of those 18 S terms is as large as the follower's own sub-pA currents, so every threshold moved
with the solver. Every transient bench therefore moves vss down by vsf's level from its own
operating point, so that vsf sits at the simulator's 0 V (benches/fixture.spice,
benches/ground.spice), and reads its nets against vss. `make solver` runs the threshold bench
again under a second solver setting (runs/solver.txt); with Vs set for the temperature its
trapezoidal runs stop in a handshake at tt and ss_cold and differ by two search steps at ff_hot, so
the thresholds are not confirmed there (solver_second on signoff/pending). The design notes
("Fifth step: figures the solver cannot move") record each setting tried, and the stops on
"timestep too small" that about one threshold search in ten to twenty still meets at an edge.

The pixel is drawn in one Magic script, layout/pixel.tcl, with the kit's device generators: a
cell of 1983 um2 on a 44.74 x 45 um pitch, with the front end, the matched core (differencing amplifier,
twin and comparator inputs) and the handshake logic side by side under the capacitor array. The
array holds C1 (20 units), C2, the twin's C2t and Cx (3 units each) and a ring of dummies, with C2
in the centre and C2t and Cx mirror images about it, over a metal4 shield on vss. The floating
nodes sit on bottom plates only. make layout-png (layout/plot.py) draws doc/pixel_layout.png.

For the imager's array simulations there is a real-number SystemVerilog model,
model/pixel_model.sv (Icarus Verilog and Verilator), whose figures come from block runs at each
corner. The datasheet, doc/datasheet.md, gives the pins, the operating conditions, every figure
with its source and run, the curves and the model.

![layout](doc/pixel_layout.png)

| pin | direction | what it is |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | inout | photodiode (cathode side), 100 fF |
| vb_pr, vcas | bias | photoreceptor load (pFET gate) and cascode gate |
| vs | bias | preamplifier source, which sets its current; it follows temperature (datasheet, "Operating conditions") |
| vb_sf, vb_diff | bias | follower and differencing-amplifier currents |
| vcasp | bias | gate of the differencing amplifier's input cascodes, a few UT below the inputs' source |
| vb_on, vb_off | bias | comparator currents: I_on < I_diff < I_off |
| vb_refr | bias | refractory current |
| ack | in | acknowledge, active high; the pixel is held in reset while it is high |
| nreq_on, nreq_off | out | open-drain requests, active low |

## Results

The table below is spec/table.md of the run `signoff run signoff/pixel.toml` inside `.ci/run` on a
clean clone of 8e418b9 (2026-12-21, started 08:03, the whole `.ci/run` 39 min 27 s on 8 cores),
copied here unchanged. Every figure comes from the extracted layout: Magic's netlist of
layout/pixel.tcl with its wiring capacitance, less the shorted MIM dummies (make extracted), at the
worst of the three corners (tt; ss_cold: ss, 1.08 V, 0 C; ff_hot: ff, 1.32 V, 70 C) unless the row
names fewer. The two preamplifier rows say "on the schematic" because their bench measures the
slope factors on side copies of the preamp leaf; their gain is the extracted pixel's. The model
rows come from the real-number model, whose parameters come from block runs on the leaf schematics
with the extracted wiring (datasheet, "Model"). Every row the run missed is on signoff/pending,
which gives each with its figure and reason. The run ends SIGNOFF OPEN. `signoff run
signoff/pixel_drawn.toml` (DRC, LVS, extraction, the main function on the drawn pixel at every
corner and the layout fault) ends SIGNOFF PASS. A clean-clone `.ci/run` of d03f0cb, whose
changes after 8e418b9 are text and scripts under runs/, gave the same table in 37 min 49 s
(started 09:59). The 30 min that CI aims at is listed as not yet met (ci_time).

Against the table before this run (the clean-clone run of 2026-12-21 started 03:27), Vs now
follows temperature (datasheet, "Operating conditions"), which changes the rows that run at 70 C
on tt and ss. Row 4's positive control now fires 2 OFF events at ss, 70 C, 1.08 V, where it fired
none, so row 4 there is no longer met by a pixel that cannot fire, and the drift at tt, 70 C,
1.08 V went from 4.44 to 3.52 mV. Every other figure moved with the form of the bias network
alone (Vs keeps its value at each corner's own temperature), within ngspice's spread at this
pixel's gigaohm nodes: reset settling from 7.75, 7.06 and 4.64 us to 7.57, 6.56 and 4.86 us at tt,
ss_cold and ff_hot, row 7 at ff_hot from 0.28 to 0.14 %, the preamplifier's kappa match at ss_cold
from 0.16 to 1.39 %, and the drift at ff, 70 C, 1.08 V from 5.93 to 5.79 mV (design notes, "Vs at
the crossings of supply and temperature"). Row 3 is missed at ff_hot: sample 1 fires at the
search's 0.9 % floor, a hot pixel that leaves no reset margin, and 3 of the 30 samples fire a
request within 100 ms of constant light (drift_mismatch). At ss_cold 5 of the 30 searches stop on
ngspice's "timestep too small" (design notes, "The follower's node in ngspice") and the other 25
give 0.341 %. The sign-off catches all five planted faults. Rows 2, 4 and 5 at the twelve
crossings of supply and temperature are in runs/crossings.txt (`make crossings`).

The table shows row 3 as not measured because some of its searches stop; row 3 is missed at ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OFF threshold, stepped decrement at 20 pA | at least 1.5, at most 3 | 2.1797 | % | tt iph=2e-11 | 2.1797 | 2.1797 | met |
| ON threshold, stepped increment at 20 pA | at least 3, at most 6 | 4.3836 | % | tt iph=2e-11 | 4.3836 | 4.3836 | met |
| -6% step: OFF events in 20 ms | at least 1 | 2 | events | tt iph=2e-11 | 2 | 4 | met |
| -6% step: ON events in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met |
| +10% step: ON events in 20 ms | at least 1 | 1 | events | ss_cold iph=2e-11 | 1 | 2 | met |
| +10% step: OFF events in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met |
| +1% step: events of either sign in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met |
| -1% step: events of either sign in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met |
| -3% ramp over 100 ms at 20 pA: OFF events | at least 1 | 1 | events | tt iph=2e-11 | 1 | 1 | met |
| OFF threshold sigma over mismatch samples | at most 0.5 |  | % |  |  |  | not measured |
| settled reset level inside both comparator thresholds, least margin of every sample | at least 0 |  | mV |  |  |  | not measured |
| events in the 100 ms after reset under constant 20 pA, 70 C, 1.08 V | at most 0 | 0 | events | tt iph=2e-11 temp=70 vdd=1.08 | 0 | 0 | met |
| photocurrent to differencing-amplifier input, -3 dB, .ac at 20 pA | at least 30 | 85.395 | Hz | ff_hot iph=2e-11 | 85.395 | 96.134 | met |
| photoreceptor step at 200 pA: overshoot (stability of the photoreceptor loop) | at most 10 | 6.1599 | % | ss_cold iph=2e-10 | 2.4159e-05 | 6.1599 | met |
| preamplifier nFET drain-source voltage, least of 20 pA and 200 pA | at least 100 | 153.88 | mV | ss_cold iph=2e-10 | 153.88 | 290.1 | met |
| static supply power at 20 pA | at most 170 | 114.3 | nW | tt iph=2e-11 | 114.3 | 114.3 | met |
| model OFF threshold minus transistor OFF threshold, magnitude, at 20 pA | at most 0.3 | 0.1421 | % | ff_hot iph=2e-11 | 0 | 0.1421 | met on the schematic |
| -6% step at 20 pA: complete four-phase handshakes | at least 1 | 2 | events | tt iph=2e-11 | 2 | 2 | met |
| differencing amplifier, closed-loop step: overshoot | at most 10 | 0.048435 | % | ff_hot | 0.00075942 | 0.048435 | met |
| requests in the 10 ms after the power-on reset, at 20 pA | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met |
| OFF threshold sigma over mismatch samples (stretch) | at most 0.35 |  | % |  |  |  | not measured (stretch) |
| front-end noise at 20 pA from .noise, 1 to 100 Hz, in contrast rms (stretch) | at most 0.3 | 0.29393 | % | ss_cold iph=2e-11 | 0.26146 | 0.29393 | met (stretch) |
| vdiff within 1 mV of its reset level after an OFF event's reset closes the switch | at most 5 | 7.5663 | us | tt iph=2e-11 | 4.8563 | 7.5663 | missed |
| net current into the floating node over 100 ms from reset, + toward ON | at least -2.8, at most 0.9 | 3.9107 | fA | ff_hot iph=2e-11 vdd=1.32 | 1.99 | 3.9107 | missed |
| largest move of vdiff in the 100 ms after reset, constant 20 pA, 70 C, 1.08 V | at most 8 | 5.7908 | mV | ff_hot iph=2e-11 temp=70 vdd=1.08 | 2.0892 | 5.7908 | met |
| largest move of vdiff in the 100 ms after reset, constant 20 pA | at most 8 | 11.381 | mV | ff_hot iph=2e-11 | 11.381 | 11.381 | missed |
| least distance of the twin's output to the edge of its range over the 100 ms | at least 50 | 59.829 | mV | ff_hot iph=2e-11 temp=70 vdd=1.08 | 59.829 | 139.68 | met |
| least distance of the twin's output to the edge of its range over the 100 ms | at least 50 | 60.494 | mV | ff_hot iph=2e-11 | 60.494 | 60.494 | met |
| largest move of vdiff in the 100 ms after reset, every mismatch sample | at most 8 |  | mV |  |  |  | not measured |
| leakage twin, closed-loop step of charge into its floating node: overshoot | at most 10 | 0.060097 | % | ss_cold | 0.017397 | 0.060097 | met |
| -6% step at 20 pA: ON requests in the 20 ms of the OFF handshakes | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met |
| -6% step after the 100 ms of constant 20 pA at 70 C, 1.08 V: OFF events in 20 ms | at least 1 | 1 | events | ff_hot iph=2e-11 temp=70 vdd=1.08 | 1 | 2 | met |
| -6% step after the power-on reset's 10 ms count window at 20 pA: OFF events in 20 ms | at least 1 | 2 | events | tt iph=2e-11 | 2 | 2 | met |
| photocurrent to differencing-amplifier input, -3 dB, .ac at 20 pA: one dominant pole from the follower | at most 150 | 96.134 | Hz | ss_cold iph=2e-11 | 85.395 | 96.134 | met |
| front-end noise at 20 pA from .noise, 1 Hz to 100 kHz, in contrast rms: at most 1/6 of the OFF distance | at most 0.32 | 0.44776 | % | ss_cold iph=2e-11 | 0.40583 | 0.44776 | missed |
| preamplifier small-signal gain vpre/vpr at 20 pA | at least 1.8, at most 2.4 | 1.8879 |  | ff_hot | 1.8879 | 2.0805 | met on the schematic |
| simulated preamplifier gain against kn (1/kp1 + 1/kp2) from the same devices | at most 10 | 1.3931 | % | ss_cold | 0.47141 | 1.3931 | met on the schematic |
| vpr above the 8 UT that the photoreceptor's amplifier and cascode need, at 20 and 200 pA | at least 8 | 10.243 | UT | ff_hot iph=2e-11 vdd=1.08 | 10.243 | 13.644 | met |
| model OFF threshold from the block runs (trip distance over front-end and differencing gain) at 20 pA | at most 3 | 2.0835 | % | tt iph=2e-11 | 2.0835 | 2.0835 | met on the schematic |

## Tools

The project needs `signoff`, the sign-off command installed on this machine; it judges every
row of the specification, and the project writes none of its checks. Its last line is the
verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items, signoff/pending, which CI prints. The other tools are xschem
(netlists from the schematics), Magic (the layout), ngspice 45 with the kit's models, Icarus
Verilog and Verilator (the model), tclsh and GNU make; the sign-off runs KLayout's DRC deck,
Magic's extraction and netgen itself. The datasheet's plots need Python 3 with matplotlib
(`python3 -m pip install matplotlib`); CI does not draw them.

## Use

Set-up and the main job, the pixel answering a -6 % step at tt with its event trace:

    make demo

The tests (netlists, structure, the project's own measurement code: the event counter, the
threshold search and the stillness check before a step, each on synthetic inputs with known
answers, and the model in Icarus and Verilator on parameter files with known answers):

    make test

Other targets: `make netlists`, `make layout` (build/layout/pixel.gds), `make extracted` (the
extracted pixel that the benches simulate), `make sim BENCH=threshold CORNER=ss_cold` (one bench at
one corner), `make solver` (the threshold bench at the three corners under a second solver
setting, into runs/solver.txt), `make crossings` (rows 2, 4 and 5 at every crossing of supply and
temperature at tt, ss and ff, with the thresholds beside them, outside CI, into runs/crossings.txt),
`make crossed` (each block's shortest bench at the crossed corners, outside CI, into
runs/crossed.txt), `make model-sweep` (the model's threshold against photocurrent, into
runs/model_sweep.txt), `make freq`, `make mismatch`, `make window` and `make por` (the datasheet's
sweeps on the pixel, into runs/), `make plots` (the datasheet's pictures), `make layout-png`,
`make signoff` (the whole sign-off of the pixel) and `make datasheet` (the datasheet's table from
the last sign-off run). CI runs `.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the five leaves (xschem schematics and symbols) and pixel.spice above them |
| layout/ | the Magic script of the drawn pixel, the netlist filter for the benches and the picture script |
| benches/ | one ngspice deck per bench, the shared fixture (photodiode, acknowledge, request lines held up during the reset, the simulator's ground) and the array around the pixel (supplies, bias generator, request lines) that the model's block runs share, the operating point of each corner, and the measurement code the decks include (event counts, threshold search, stillness check, ground) |
| signoff/ | the configurations (the pixel's rows, and the drawn pixel alone), the locked limits and the list of open items |
| model/ | the real-number model, its testbench, its block runs and the model bench |
| runs/ | recorded runs outside CI: the solver comparison, the rows at the crossings of supply and temperature, crossed corners, the model's threshold sweep, the datasheet's sweeps |
| tests/ | the test runner, its cases and the planted faults |
| doc/ | datasheet, design review, design notes, the review table and the preamplifier derivation |
