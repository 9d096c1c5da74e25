* startup: supplies ramp from 0 V in 100 us, ack held high to 5 ms, requests counted over 5-15 ms
.include ../cells/pixel.spice
.include fixture.spice
.param t_supply = 100u
.param t_hold = 5m

vlight light 0 dc 1

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
tran 1u 15m 0 10u
let win_from = 5m
let win_to = 15m
.include events.spice
let requests = on_events + off_events
print requests
.endc
.end
