# Review table

Each finding of the design review of the plan, the bench or row that shows how it is handled,
and its figure. Figures are from the schematic, `signoff run signoff/pixel.toml` of 2026-12-19
(the run that also made the results table in the README). Where a row is open, its entry in
signoff/pending gives the reason.

| id | finding | shown by | figure | status |
|---|---|---|---|---|
| R1 | OFF bias ratio upside down | threshold (off_pct), steps | OFF at 2.05 % at tt (I_off/I_diff = 2.5); a -6 % step gives 2 OFF and 0 ON events at tt and ss_cold, a +10 % step 1 ON and 0 OFF | handled at tt and ss_cold |
| R2 | reset switch barely conducts | reset_settle, r2_up1_none, r2_down1_none, function_tt | a transmission gate settles vdiff within 1 mV in 1.08 us (tt), 0.75 us (ss_cold), 1.43 us (ff_hot); function_tt 2 handshakes | handled |
| R3 | no window from a real reset; margin without injection | threshold (reset_margin_mv) | rst follows ack alone and every window starts in reset; at tt the bench's least margins are 21.4 mV (closed) and 22.0 mV (opened), with the ON side taken at the staircase's last level, since no ON trip was reached | margin row not measured (no ON trip in the staircase) |
| R4 | leakage budget did not close | vfl_leak, r2_ramp_off, r4_no_leak_event | +217 fA (1.32 V) and +39 fA (1.08 V) at ff_hot against -2.8 to +0.9 fA; r4 gives 8 events at tt and 7 at ss_cold (70 C, 1.08 V) | open: thin-oxide gate-edge tunnelling and switch leakage on vfl |
| R5 | ideal pull-ups overdrive lines and power | power, r6_power | kit pFET pull-ups on their own supply; 80.5 nW from the pixel's vdd at tt | handled |
| R6 | photoreceptor overshoot against power | overshoot, r5_overshoot | below 0.05 % at every corner at 200 pA, with a short pFET load and 30 nA | handled |
| R7 | follower pole left out | bandwidth, r5_bandwidth | 595 Hz (tt), 599 Hz (ss_cold), 551 Hz (ff_hot), the follower at 60 pA into C1 | handled |
| R8 | thresholds placed from a gain of 19 | threshold, preamp | OFF placed from the simulated chain at 2.05 %; preamp gain_sim 1.97 against gain_kappa 2.05 at tt | handled at tt |
| R9 | no room for ON at ff_hot | r2_up10_on, r1_on_threshold | input pFET 0.15 um x 4 um; r2_up10_on fires at every corner, but ff_hot also fires ON without a step | open at ff_hot |
| R10 | headroom at ss_cold | headroom, r5_preamp_vds | 348 mV (20 pA) and 223 mV (200 pA) at ss_cold, diode pFETs each in its own well | handled |
| R11 | mismatch samples randomise the bias masters | threshold, r3_off_sigma | masters carry mm_ok = 0; OFF sigma 0.16 % at ss_cold over 29 of 30 samples | ff_hot not measured |
