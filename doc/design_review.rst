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
