* startup: supplies ramp from 0 V in 100 us, ack held high to 60 ms, requests counted over 60-70 ms
.include ../cells/pixel.spice
.include fixture.spice
.param t_supply = 100u
* The follower charges C1 at about 20 V/s, so the power-on reset holds until the front end settles.
.param t_hold = 60m

vlight light 0 dc 1

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off) v(xdut.vsf)
tran 10u 70m 0 20u
let win_from = 60m
let win_to = 70m
.include events.spice
let requests = on_events + off_events

* front end settled: last time vsf is 1 mV or more from its level at the end of the hold
meas tran vsf_held find v(xdut.vsf) at=59.9m
let far = abs(v(xdut.vsf) - vsf_held) ge 1m
let before = time lt 59.9m
let settle_ms = 1000*vecmax(time*far*before)
print requests settle_ms
.endc
.end
