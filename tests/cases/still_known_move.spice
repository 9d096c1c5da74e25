* stillness: vsf moves 4 uV and vdiff 0.7 mV in the millisecond before the step, more before it
* expect: still_vsf_uv=4 still_vdiff_mv=0.7
* vsf rises 46 uV up to 1.8 ms, holds until 2.2 ms, rises 4 uV by 2.9 ms and holds until the step
* at 3 ms, then jumps 5 mV; vdiff falls 5 mV up to 1.8 ms, 0.7 mV from 2.2 to 2.9 ms, then 30 mV
.param t_step = 3m
.csparam step_at = {t_step}

* vss at -0.8 V and falling at 1 V/s: read without vss, vsf moves 1000 uV in the window
vvss vss 0 pwl(0 -0.8 10m -0.81)

.subckt synthetic vss
vfollow vsf vss pwl(0 0.59995 1.8m 0.599996 2.2m 0.599996 2.9m 0.6 3m 0.6 3.01m 0.605)
vamp vdiff vss pwl(0 0.8057 1.8m 0.8007 2.2m 0.8007 2.9m 0.8 3m 0.8 3.01m 0.77)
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
