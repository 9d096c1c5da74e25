* reset_settle: time for vdiff to come within 1 mV of its reset level after an OFF event's reset
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 pwl(0 1 2m 1 2.01m 0.94)

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off) v(xdut.vdiff) v(xdut.rst_b)
stop when v(nreq_off) < 0.5
tran 0.1u 22m 0 10u
let t_end = time[length(time)-1] + 300u
delete all
stop when time > $&t_end
resume
let half = v(vdd)/2
meas tran t_close when v(xdut.rst_b)=half fall=last
* The level that the closed switch holds is read when rst_b has risen by 10 mV. rst_b rises
* slowly, so it starts to open the switch several us before it reaches half the supply.
meas tran t_held when v(xdut.rst_b)=10m rise=last
meas tran v_reset find v(xdut.vdiff) at=t_held
* last moment in reset when vdiff lies more than 1 mV from that level
let outside = abs(v(xdut.vdiff) - v_reset) gt 1m
let closed = (time ge t_close) and (time le t_held)
let settle_us = 1e6*max(0, vecmax(time*(outside and closed)) - t_close)
print settle_us
.endc
.end
