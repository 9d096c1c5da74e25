* startup: supplies ramp from 0 V in 100 us, ack held high to 60 ms, requests counted over 60-70 ms,
* then a -6 % step and its OFF events over 20 ms
.include ../cells/pixel.spice
.include fixture.spice
.param t_supply = 100u
* The follower charges C1 at about 20 V/s, so the power-on reset holds until the front end settles.
.param t_hold = 60m
* count window after the hold; make por moves both
.param t_count = 10m
.csparam hold_end = {t_hold}
.csparam count_end = {t_hold + t_count}

* The step after the count window shows that the same pixel fires at the same conditions, so that
* no request in the window is not the figure of a pixel that cannot fire.
.csparam control_at = {t_hold + t_count}
vlight light 0 pwl(0 1 {t_hold + t_count} 1 {t_hold + t_count + 10u} 0.94)

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(vss)
let t_run = control_at + 20m
tran 10u $&t_run 0 20u
let win_from = hold_end
let win_to = count_end
.include events.spice
let requests = on_events + off_events
set requests = "$&requests"
let win_from = control_at
let win_to = control_at + 20m
.include events.spice
let control_off = off_events
let requests = $requests

* front end settled: last time vsf is 1 mV or more from its level 0.1 ms before the hold ends
let held_at = hold_end - 0.1m
let vsf = v(xdut.vsf) - v(vss)
meas tran vsf_held find vsf at=$&held_at
let far = abs(vsf - vsf_held) ge 1m
let before = time lt held_at
let settle_ms = 1000*vecmax(time*far*before)
print requests control_off settle_ms
.endc
.end
