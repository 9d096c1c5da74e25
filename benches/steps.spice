* steps: -6, +10, +1 and -1 % steps at t_step, events counted over 20 ms, each from its own reset
.include ../cells/pixel.spice
.include fixture.spice

.param step = -6
vlight light 0 pwl(0 1 {t_step} 1 {t_step + 10u} {1 + step/100})

.control
.include ground.spice
* reset clears the save list, so each run names its vectors again
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
let win_from = step_at
let still_at = step_at
let win_to = step_at + 20m
let t_run = step_at + 20m
let worst_vsf_uv = 0
let worst_vdiff_mv = 0

tran 1u $&t_run 0 10u
.include events.spice
.include still.spice
let worst_vsf_uv = max(worst_vsf_uv, still_vsf_uv)
let worst_vdiff_mv = max(worst_vdiff_mv, still_vdiff_mv)
set down6_off = "$&off_events"
set down6_on = "$&on_events"

alterparam step=10
reset
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
tran 1u $&t_run 0 10u
.include events.spice
.include still.spice
let worst_vsf_uv = max(worst_vsf_uv, still_vsf_uv)
let worst_vdiff_mv = max(worst_vdiff_mv, still_vdiff_mv)
set up10_on = "$&on_events"
set up10_off = "$&off_events"

alterparam step=1
reset
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
tran 1u $&t_run 0 10u
.include events.spice
.include still.spice
let worst_vsf_uv = max(worst_vsf_uv, still_vsf_uv)
let worst_vdiff_mv = max(worst_vdiff_mv, still_vdiff_mv)
let either = on_events + off_events
set up1_events = "$&either"

alterparam step=-1
reset
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
tran 1u $&t_run 0 10u
.include events.spice
.include still.spice
let worst_vsf_uv = max(worst_vsf_uv, still_vsf_uv)
let worst_vdiff_mv = max(worst_vdiff_mv, still_vdiff_mv)
let either = on_events + off_events
set down1_events = "$&either"

* each transient has its own plot, so the counts travel as variables
echo "down6_off = $down6_off"
echo "down6_on = $down6_on"
echo "up10_on = $up10_on"
echo "up10_off = $up10_off"
echo "up1_events = $up1_events"
echo "down1_events = $down1_events"
let vsf_still_uv = worst_vsf_uv
let vdiff_still_mv = worst_vdiff_mv
print vsf_still_uv vdiff_still_mv
.endc
.end
