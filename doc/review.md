# Review table

Each finding of the design review of the plan (R1 to R11, first round; R12 to R16, second round
after the first cut; R17 to R29, third round after the pixel was drawn and modelled), the bench or row that shows how it is handled, and its figure. Figures are
from the schematic, `signoff run signoff/pixel.toml` of 2026-12-19 (started 23:23), the run that
made the results table in the README until the pixel was drawn. Where a row is open, signoff/pending
gives the reason. On the drawn pixel R2's figure changed: the reset settles in 6.6 to 9.2 us, over
the 5 us budget (open, doc/design-notes.md "Reset settling and the reset level"); the README's
table now comes from the extracted layout.

| id | finding | shown by | figure | status |
|---|---|---|---|---|
| R1 | OFF bias ratio upside down | threshold, steps | OFF 1.90 % and ON 4.49 % at tt (I_off = 1.68 I_diff, I_on = I_diff/6); a -6 % step gives 2 to 3 OFF and no ON at every corner, a +10 % step 1 ON and no OFF | handled |
| R2 | reset switch barely conducts | reset_settle, steps, function | a 0.15 x 4 um pFET alone settles vdiff within 1 mV in 2.41 us (tt), 1.23 us (ss_cold), 1.84 us (ff_hot); function_tt 3 handshakes | handled |
| R3 | no window from a real reset; margin without injection | threshold (reset_margin_mv) | every trial starts from its own reset; margin taken on the settled level after the switch opens: 21.1 mV at tt, least 12.7 mV over 30 samples at ss_cold, 20.6 mV over 29 at ff_hot | open at ff_hot (sample 8 has no figure) |
| R4 | leakage budget did not close | drift (vfl_fa), leak, ramp | row 4 met (no event at 70 C, 1.08 V on tt, ss, ff); the ramp fires at every corner; net current into vfl -2.1 fA (1.08 V) and +3.2 fA (1.32 V) at ff_hot against -2.8 to +0.9 fA | open at ff_hot and 1.32 V |
| R5 | ideal pull-ups overdrive lines and power | power, r6_power | 110.6 nW from the pixel's vdd at tt | handled |
| R6 | photoreceptor overshoot against power | overshoot, r5_overshoot | at most 2.65 % (ss_cold) at 200 pA, with a 48/0.13 load | handled |
| R7 | follower pole left out | bandwidth, r5_bandwidth | 88.0 to 97.9 Hz, the follower at 15 pA into C1 | handled |
| R8 | thresholds placed from a gain of 19 | threshold, preamp | placed from the simulated chain: OFF 1.90 % at tt; preamplifier gain 1.89 to 2.08, within 0.5 % of 2 kn/kp | handled |
| R9 | no room for ON at ff_hot | steps, r1_on_threshold | input Vsg 0.28 V at ff_hot (8 nA, 0.15 x 4 um); +10 % fires ON at every corner | handled |
| R10 | headroom at ss_cold | headroom, r5_preamp_vds | 154 mV at 200 pA and 290 mV at 20 pA at ss_cold | handled |
| R11 | mismatch samples randomise the bias masters | threshold, r3_off_sigma | masters carry mm_ok = 0; OFF sigma 0.33 % at ss_cold, 0.52 % on 29 samples at ff_hot | open at ff_hot |
| R12 | input gate current depends on its drain | drift, ramp, leak | both inputs cascoded; drift 1.05 mV (ss), 6.2 mV (ff), 8.9 mV (tt) at 70 C, 1.08 V; the ramp fires at every corner (an earlier probe, a copy of the ramp deck with no event, saw 88 % of its swing reach vdiff at ff_hot) | open (drift_row4 at tt) |
| R13 | the twin's output runs out of range | drift (twin_margin_mv), threshold | single-step thresholds (20 ms windows); twin margin at least 60.6 mV over 100 ms at ff_hot and at 70 C, 1.08 V | handled |
| R14 | front end fixed at ff alone starves ss | headroom, steps | vpr at least 10.3 UT above the amplifier's and cascode's 8 UT at ff_hot; preamplifier Vds 154 mV at ss_cold, 200 pA | handled |
| R15 | the twin's dummies leave a residual of either sign | drift_mismatch, threshold | dummies measured and taken out (doc/leakage.md); on mismatch samples at ff_hot, 10 of 30 fire within 100 ms of constant light | open (drift_mismatch) |
| R16 | nothing set a pole near 100 Hz | bandwidth, noise, startup | one pole at 88 to 98 Hz; power-on reset held 60 ms, front end settled in 49.6 to 53.9 ms, no request after it (a -6 % step after the window fires 2 OFF events at every corner, startup_control, 2026-12-21); noise 0.26 to 0.30 % over 1 to 100 Hz, 0.43 to 0.47 % over the full band against 0.32 % | open (noise_wide) |

R17 to R29 were found on the drawn pixel. Their figures are from the extracted layout, `signoff run
signoff/pixel.toml` of 2026-12-21 (started 01:13) and `make solver` after it (runs/solver.txt).
R22 to R24 belong to the planned work on row 3 at both corners and R26 to R29 to the planned work on the model.

| id | finding | shown by | figure | status |
|---|---|---|---|---|
| R17 | ngspice's rounding on vsf moved every threshold | threshold, `make solver` | ground at vsf's level; OFF 2.180, 2.002, 2.073 % and ON 4.384, 4.632, 5.663 % at tt, ss_cold, ff_hot under Gear's rule; under the trapezoidal rule the tt and ss_cold searches stop in a handshake and ff_hot differs by 0.071 % (OFF and ON); 5 of 60 row-3 searches stop on "timestep too small" (run of 2026-12-21, 08:03) | open (r3_off_sigma, solver_second) |
| R18 | row 4 without a positive control | leak (leak_control) | a -6 % step after the 100 ms fires 2 OFF events at tt and ss, 1 at ff, 70 C, with Vs set for the temperature (run of 2026-12-21, 08:03) | handled |
| R19 | two faults lost to the benches | threshold cases, faults | each side of the search on its own; C2 fault OFF 4.70 % (caught), reset-from-request 0 handshakes (caught); faults 5 of 5 | handled |
| R20 | function counted either polarity | function (function_tt, function_polarity) | 2 OFF handshakes and 0 ON requests at tt on a -6 % step | handled |
| R21 | diffamp loop stepped from a bench source | diffamp (diffamp_stability) | -0.5 fC into vfl through 1 fF, vsf on its follower: overshoot at most 0.048 % | handled |
| R22 | the twin's balance is accidental | drift_hot, drift_row4, vfl_leak | drift_hot 11.4 mV, vfl_leak +3.93 fA (1.32 V); drift_row4 now met at 5.93 mV | open (planned: row 3) |
| R23 | row 3 at ff_hot cannot close by sizing | r3_off_sigma, drift_mismatch | 0.427 % over 29 samples and one hot pixel at ff_hot; 3 of 30 fire in drift_mismatch | open (planned: row 3) |
| R24 | the reset after a long hold | reset_settle | not built | open (planned: row 3) |
| R25 | the release had no defined start | every transient bench, reset_settle | regenerative release stage; settled shift after the release -3.50, -3.80, -11.41 mV at tt, ss_cold, ff_hot | handled |
| R26 | the model's leak rate is a two-point slope | model bench | 18.2, 5.3 and 95.7 mV/s at tt, ss_cold, ff_hot | open (planned: model) |
| R27 | the model's tests miss a band error and the C2 fault | model tests | not built | open (planned: model) |
| R28 | the model cannot serve an array | model | not built | open (planned: model) |
| R29 | the model bench's error scan is narrow | model bench | not built | open (planned: model) |
