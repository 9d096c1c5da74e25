Design review cases
===================

Cases from a second reading of the plan and the specification, each checked by the shortest
simulation that shows it. Figures are from the schematic (``signoff run signoff/pixel.toml``,
the run named in each row).

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - The front end is kilohertz wide, so shot and flicker noise integrated over its whole band
       can reach the OFF distance and fire the pixel under constant light; a noiseless transient
       can't show it, and a noise figure over 1 to 100 Hz leaves most of the band out.
     - High
     - The follower now sets one dominant pole: 60 pA into C1 (493 fF) puts it near 600 Hz
       (bandwidth bench: 595 Hz at tt). A 200 Hz pole (20 pA) was tried and left the follower
       too slow to settle inside the 5 ms power-on reset (startup bench: 8 requests). The noise
       bench now also integrates to 100 kHz. The noise is dominated by flicker of the
       photoreceptor's load pFET and its bias master, not by the band: 1.21 % rms over 1 to
       100 Hz and 1.73 % over 1 Hz to 100 kHz at tt, against a quarter of the OFF distance
       (0.5 %). Still open.
     - noise bench (noise_pct, noise_wide_pct); s_noise; listed in signoff/pending
   * - A pixel can pass the reset-margin row and still hang in its first OFF handshake: an
       nFET-dominated switch injects toward ON as it opens, so the OFF trip can lie above the
       level that vdiff holds while the switch is closed; the OFF request then never releases
       and ack never falls.
     - High
     - The threshold bench takes reset_margin_mv as the least distance of both the closed-switch
       level and the level after opening to either trip, and lets each staircase's handshake run
       for 200 us; a request that is still low, or an acknowledge that is still high, then sets
       the margin to -1000 mV. At tt the bench's least margins are 21.4 mV (closed) and 22.0 mV
       (opened), with the ON side taken at the staircase's last level because no ON trip was
       reached, and both handshakes finished. The switch is a transmission gate, whose
       injection moved vdiff by 0.5 mV toward OFF at tt. The row itself is not measured yet,
       because the ON staircase fires no ON request (listed in signoff/pending).
     - threshold bench (reset_margin_mv); r3_reset_between

Second round: the floating node after the first cut
---------------------------------------------------

The first cut measured what the plan had only estimated, so the plan was changed (a leakage
twin, a pFET reset switch, a front end budgeted at ff and ss together, one dominant pole near
100 Hz) and read again. The cases below are the faults of that reading. Their figures, from the
schematic, are in the review table (doc/review.md).

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R12. The input pFET's gate current depends on its drain voltage (about 0.3 pS for a
       0.15 x 4 um device at ff 70 C). On the signal side that conductance lies across C2 and
       high-passes the ramp; on the twin's side the drain follows vtw, so the charge that Cx
       returns falls short.
     - High
     - Both inputs are cascoded (0.6 x 1 um pFETs on vcasp), so each input's drain sits about
       100 mV below vdd whatever its output does, and its gate current is a plain leak that
       the twin cancels. The inputs are 0.15 x 4 um rather than the first plan's 10 um: at the
       same Vsg the shorter input passes half the gate current (doc/leakage.md).
     - drift (drift_row4, drift_hot), ramp (r2_ramp_off at ff_hot), leak (r4_no_leak_event)
   * - R13. The twin's output runs out of range: with the gate currents of the input and the
       switch diffusions, vtw falls by volts per second at 70 C, and a staircase threshold
       measurement (0.12 to 0.97 s) outlasts its hold.
     - High
     - Thresholds are measured with single steps from a fresh reset (threshold bench, 20 ms
       windows), so no window is longer than the 100 ms of row 4 and the ramp. C2t = Cx is
       three units (two units left 8.1 mV of drift at ff, 70 C, 1.08 V). Each current source is
       self-cascoded with an 8 x 4 um upper device, so that the twin's current, and with it its
       input's gate current, barely moves as vtw falls.
     - drift (twin_margin, twin_margin_hot), threshold at ff_hot
   * - R14. The front end can't be fixed at ff alone: at ff 70 C the feedback nFET needs a
       negative Vgs for 20 pA, while raising vpd raises vpr at ss_cold and starves the
       preamplifier's Vds at 200 pA.
     - High
     - Series stacks of minimum-length segments keep their halo Vt (amplifier six 1/0.13
       segments, feedback sixteen 0.6/0.13 segments, preamplifier eight 2.4/0.13 segments), and
       the photoreceptor current and Vs are set per corner (500 nA and 0.26 V at ff_hot, 30 nA
       and 0.51 V at ss_cold). The headroom bench prints vpr and its margin in UT.
     - headroom (r5_preamp_vds, front_end_margin), steps at ff_hot
   * - R15. With mismatch the twin's dummy switches leave a residual current and a conductance of
       either sign, and a negative one runs the node away.
     - Medium
     - The dummies were built, measured and taken out: each added as much leak to its node as
       the switch (about 115 fA at ff 70 C), while the channel current it matched is about
       1 fA for a 0.15 x 4 um switch held off by 0.28 V. The switch's own off conductance is
       kept small instead (a long switch, Vsg of the input 0.28 V at ff_hot), and the drift
       bench runs on the mismatch samples of row 3.
     - drift_mismatch, r3_off_sigma, r3_reset_between
   * - R16. Nothing set a pole near 100 Hz: the follower at 6 to 10 nA sat at tens of kHz, and
       shot noise over the photoreceptor's band reached 0.8 % rms.
     - High
     - The follower runs at 15 pA into C1, one dominant pole at 88 to 98 Hz at every corner,
       with an own row on the upper end (150 Hz). The follower then slews slowly, so the
       startup bench holds its power-on reset for 60 ms (the front end settles in 49 to 54 ms).
       The full-band noise is still above its own row: the photodiode's and the feedback's
       shot noise and the follower's channel noise on C1 are about 0.28 % together, and the
       differencing amplifier adds its own in reset.
     - bandwidth (r5_bandwidth, bandwidth_max), noise (noise_wide, s_noise), startup
       (startup_idle)

Third round: the drawn pixel and its model
------------------------------------------

After the pixel was drawn and its model built, the netlists, benches, configuration and model were
read again for benches that do not measure their row, circuit decisions that keep rows open, and
claims of the model. R17 to R21 and R25 are handled in the work on the solver's figures; R22 to
R24 belong to the work on row 3 at both corners, and R26 to R29 to the work on the model, and are
open until then. Figures are from the extracted pixel, from the runs named in the review table
(doc/review.md).

.. list-table::
   :header-rows: 1
   :widths: 22 10 40 28

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R17. vsf, the 15 pA follower's node, carries the 20 C1 units with the kit's 55 mOhm in
       series; ngspice's rounding there moved vsf after every reset, and OFF at tt read 1.93 %
       or 1.50 % with the pivoting.
     - High
     - Every transient bench moves the simulator's ground down by vsf's level from its own
       operating point (a constant shift after the first 10 us; nothing of the circuit returns to
       node 0), so vsf sits near 0 V and every net is read against vss. The threshold bench then
       agrees within one search step under Gear's rule and the trapezoidal rule at tt, ss_cold
       and ff_hot. The reset is held 4 ms and the stimulus comes 7 ms after the release, and the
       search fails a run in which vsf moves 10 uV, or vdiff a tenth of the OFF distance, in the
       millisecond before a step. The OFF and ON ratios were placed again on these figures, and
       the creep comment went with the old ratios. About one search in twenty still stops on
       "timestep too small" at an edge (3 of row 3's 60), which no setting tried removed; row 3
       stays open with that count.
     - threshold (r1_off_threshold, r1_on_threshold), ``make solver`` (runs/solver.txt)
   * - R18. Row 4 at ss, 70 C, 1.08 V was met by a front end that cannot fire there; the leak
       bench had no positive control.
     - High
     - The leak bench steps the light -6 % after its 100 ms of constant light and counts OFF
       events for 20 ms, judged by an own row (at least 1) at row 4's conditions on every
       process. With Vs set for the temperature (R30) it fires on every process.
     - leak (r4_no_leak_event, leak_control); runs/crossings.txt
   * - R19. Two planted faults were lost to the benches: the C2 fault pushed ON past the search's
       ceiling and the missing ON trip voided the OFF figure; the reset-from-request pixel had
       no operating point.
     - High
     - Each side of the threshold search reports on its own (no trip up to 10 % reports the
       ceiling, a trip at the floor reports 0 % and a margin of -1000 mV). The fixture pulls the
       request lines to vreq while it holds the reset, so a pixel whose reset does not follow
       the acknowledge starts from the good pixel's reset state, where ngspice finds its
       operating point; a nodeset could not serve, as it names the extracted netlist's nodes.
       Both faults are now caught (C2 fault: OFF 4.70 %; reset-from-request: 0 handshakes).
     - faults c2_two_units and reset_from_request; threshold cases in tests/cases
   * - R20. function_tt and drawn_function counted handshakes of either line, so swapped request
       drivers passed.
     - Medium
     - function counts OFF handshakes (the OFF request released while ack is high) and prints
       the ON requests of the same window, with own rows at most 0 at tt and, on the drawn
       pixel, at every corner.
     - function (function_tt, function_polarity, drawn_function, drawn_polarity)
   * - R21. diffamp_stability stepped vsf from a 1 MOhm, 100 pF bench source, three times the
       pixel's feedback factor.
     - Medium
     - Both loops are stepped alike: a small charge into the floating node through 1 fF, with
       vsf on the pixel's follower and the extracted wiring in place.
     - diffamp (diffamp_stability, twin_stability)
   * - R22. The twin's balance in the layout is accidental: vtw couples 3.46 fF to vfl and
       2.44 fF to vflt, and the two current sources' centroids lie 4.9 um apart.
     - High
     - Not yet taken: equal coupling and interleaved sources with the redrawn array.
     - drift_hot, drift_row4, vfl_leak (open)
   * - R23. Row 3 at ff_hot cannot close by device sizing: the twin's leak residual over a 20 ms
       trial alone exceeds the sigma budget.
     - High
     - Not yet taken: larger C1 units with C1/C2 still 20 units, the follower current grown
       with them.
     - r3_off_sigma, drift_mismatch (open)
   * - R24. After a long hold at ff_hot, closing the twin's switch kicks vfl and vsf, and the
       follower turns the kick into a creep toward OFF.
     - Medium
     - Not yet taken: reset_settle after 100 ms of hold, and a slow close of the twin's switch
       if needed.
     - reset_settle (open)
   * - R25. rst_b rose through a current source into a minimum inverter that drove nothing, and
       the slow crossing stopped ngspice.
     - High
     - refr snaps to vss through a regenerative stage (an inverter and a feedback pair enabled by
       ack_b) when it crosses, so rst_b's current-limited ramp starts at a defined instant; the
       inverter and the rst port are gone. rst_b ramps at half of i_refr.
     - every transient bench; reset_settle; doc/leakage.md ("Release of the switches")
   * - R26. The model's leak rate is a two-point slope that holds the reset's recovery.
     - Medium
     - Not yet taken: leak from the drift bench's settled 100 ms.
     - model tests, r7 (open)
   * - R27. The model's tests and own row miss a factor of 2 in the band and the C2 fault.
     - Medium
     - Not yet taken: a timing case, model_theta_off two-sided, the C2 fault against the model.
     - model tests (open)
   * - R28. The model cannot serve an array (fixed tick, one parameter file, push-pull outputs).
     - Medium
     - Not yet taken: event-driven update, parameters against ln I, per-instance offsets,
       open-drain requests and an array bench.
     - array bench (open)
   * - R29. The model bench's error scan is narrower than the sign-off's, a missing wiring file
       falls back silently, and the sweep mislabels crashed runs.
     - Low
     - Not yet taken.
     - model bench (open)
   * - R30. With each process corner's fixed Vs, row 2 failed at tt, 70 C (ramp) and ss, 70 C
       (steps).
     - High
     - Vs falls 1.8 mV/K from each corner's value; rows 2, 4 and 5 met at all twelve crossings.
     - ``make crossings`` (runs/crossings.txt)
   * - R31. README and datasheet showed row 3 as not measured, beside a sigma over 29 samples,
       while a hot pixel misses it at ff_hot.
     - Medium
     - Both state row 3 missed at ff_hot.
     - r3_off_sigma, r3_reset_between, drift_mismatch
