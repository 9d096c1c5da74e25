* threshold: OFF and ON thresholds of single steps from a fresh reset, and the reset margin
.include ../cells/pixel.spice
.include fixture.spice
* On the extracted pixel some trials stop with 'timestep too small' at the tighter tolerance of the
* other benches, near the slow release of the reset switch; these settings carry the nominal runs, and
* some mismatch samples still stop (signoff/pending, r3).
.options reltol=1e-3 itl4=100

* light steps to light_to at 2 ms; the search sets light_to for each trial
.param light_to = 1
vlight light 0 pwl(0 1 2m 1 2.01m {light_to})

.control
.include bisect.spice
.endc
.end
