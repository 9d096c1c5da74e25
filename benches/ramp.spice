* ramp: light falls by 3 % over 100 ms from 2 ms, OFF events counted to the ramp's end
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 pwl(0 1 2m 1 102m 0.97)

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
tran 1u 102m 0 20u
let win_from = 2m
let win_to = 102m
.include events.spice
print off_events
.endc
.end
