* startup: supplies ramp from 0 V in 100 us, ack held high to 60 ms, requests counted over 60-70 ms
.include ../cells/pixel.spice
.include fixture.spice
.param t_supply = 100u
* The follower charges C1 at about 20 V/s, so the power-on reset holds until the front end settles.
.param t_hold = 60m
* count window after the hold; make por moves both
.param t_count = 10m
.csparam hold_end = {t_hold}
.csparam count_end = {t_hold + t_count}

vlight light 0 dc 1

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(vss)
tran 10u $&count_end 0 20u
let win_from = hold_end
let win_to = count_end
.include events.spice
let requests = on_events + off_events

* front end settled: last time vsf is 1 mV or more from its level 0.1 ms before the hold ends
let held_at = hold_end - 0.1m
let vsf = v(xdut.vsf) - v(vss)
meas tran vsf_held find vsf at=$&held_at
let far = abs(vsf - vsf_held) ge 1m
let before = time lt held_at
let settle_ms = 1000*vecmax(time*far*before)
print requests settle_ms
.endc
.end
