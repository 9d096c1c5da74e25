* function: one -6 % step at 2 ms, four-phase handshakes counted over 20 ms
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 pwl(0 1 2m 1 2.01m 0.94)

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off) v(xdut.vdiff)
tran 1u 22m 0 10u
let win_from = 2m
let win_to = 22m
.include events.spice
print handshakes
.endc
.end
