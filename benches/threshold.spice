* threshold: OFF and ON thresholds of single steps from a fresh reset, and the reset margin
.include ../cells/pixel.spice
.include fixture.spice
* light steps to light_to at t_step; the search sets light_to for each trial
.param light_to = 1
vlight light 0 pwl(0 1 {t_step} 1 {t_step + 10u} {light_to})

.control
.include ground.spice
.include bisect.spice
.endc
.end
