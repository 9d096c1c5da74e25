* leak: constant light, events of either sign in the 100 ms after the reset is released
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
tran 1u 101m 0 20u
let win_from = 1m
let win_to = 101m
.include events.spice
let events = on_events + off_events
print events
.endc
.end
