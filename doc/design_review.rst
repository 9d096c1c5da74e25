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
