* ramp: light falls by 3 % over 100 ms from t_step, OFF events counted to the ramp's end
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 pwl(0 1 {t_step} 1 {t_step + 100m} 0.97)

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
let t_run = step_at + 100m
tran 1u $&t_run 0 20u
let win_from = step_at
let still_at = step_at
let win_to = step_at + 100m
.include events.spice
.include still.spice
let vsf_still_uv = still_vsf_uv
let vdiff_still_mv = still_vdiff_mv
print off_events vsf_still_uv vdiff_still_mv
.endc
.end
