* leak: constant light, events of either sign in the 100 ms after the reset is released, then a
* -6 % step and its OFF events over 20 ms
.include ../cells/pixel.spice
.include fixture.spice

* The step after the hold shows that the same pixel fires at the same conditions, so that no
* event in the hold is not the figure of a pixel that cannot fire.
.param t_control = {t_hold + 100m}
.csparam control_at = {t_control}
vlight light 0 pwl(0 1 {t_control} 1 {t_control + 10u} 0.94)

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
let t_run = control_at + 20m
tran 1u $&t_run 0 20u
let win_from = release_at
let win_to = control_at
.include events.spice
let events = on_events + off_events
set events = "$&events"
let win_from = control_at
let win_to = control_at + 20m
.include events.spice
let control_off = off_events
let still_at = control_at
.include still.spice
let events = $events
let vsf_still_uv = still_vsf_uv
let vdiff_still_mv = still_vdiff_mv
print events control_off vsf_still_uv vdiff_still_mv
.endc
.end
