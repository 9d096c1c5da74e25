* stillness: vsf rising 15 uV in the millisecond before the step must fail
* expect: error vsf moved
* vsf rises 15 uV from 2.2 to 2.9 ms and holds until the step at 3 ms; vdiff holds
.param t_step = 3m
.csparam step_at = {t_step}

vvss vss 0 pwl(0 -0.8 10m -0.81)

.subckt synthetic vss
vfollow vsf vss pwl(0 0.599985 2.2m 0.599985 2.9m 0.6 3m 0.6 3.01m 0.605)
vamp vdiff vss pwl(0 0.8 3m 0.8 3.01m 0.77)
.ends
xdut vss synthetic

.control
save v(xdut.vsf) v(xdut.vdiff) v(vss)
tran 1u 4m 0 10u
let still_at = step_at
.include still.spice
print still_vsf_uv still_vdiff_mv
.endc
.end
