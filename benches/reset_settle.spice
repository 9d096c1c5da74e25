* reset_settle: time for vdiff to come within 1 mV of its reset level after an OFF event's reset
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 pwl(0 1 {t_step} 1 {t_step + 10u} 0.94)

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vdiff) v(xdut.rst_b) v(xdut.xca_rel) v(vss)
let t_run = step_at + 20m
stop when v(nreq_off_v) < 0.5
tran 0.1u $&t_run 0 10u
let t_end = time[length(time)-1] + 300u
delete all
stop when time > $&t_end
resume
let rst_b = v(xdut.rst_b) - v(vss)
let release = v(xdut.xca_rel) - v(vss)
let vdiff = v(xdut.vdiff) - v(vss)
let half = v(vdd_v)[0]/2
meas tran t_close when rst_b=$&half fall=last
* The release starts when refr snaps to vss and rel rises, which also kicks rst_b below vss; the
* level that the closed switch holds is read 1 us before that.
meas tran t_snap when release=$&half rise=last
let t_held = t_snap - 1u
meas tran v_reset find vdiff at=$&t_held
* last moment in reset when vdiff lies more than 1 mV from that level
let outside = abs(vdiff - v_reset) gt 1m
let closed = (time ge t_close) and (time le t_held)
let settle_us = 1e6*max(0, vecmax(time*(outside and closed)) - t_close)
print settle_us
.endc
.end
