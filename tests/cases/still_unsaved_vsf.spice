* stillness: a deck that does not save vsf must fail
* expect: error xdut.vsf
* the front end is still, so only the missing vector can fail the run
.param t_step = 3m
.csparam step_at = {t_step}

vvss vss 0 pwl(0 -0.8 10m -0.81)

.subckt synthetic vss
vfollow vsf vss pwl(0 0.6 3m 0.6 3.01m 0.605)
vamp vdiff vss pwl(0 0.8 3m 0.8 3.01m 0.77)
.ends
xdut vss synthetic

.control
save v(xdut.vdiff) v(vss)
tran 1u 4m 0 10u
let still_at = step_at
.include still.spice
print still_vsf_uv still_vdiff_mv
.endc
.end
