diffamp: differencing amplifier with C2 around it, closed-loop step through C1, switch open
.include ../cells/pixel.spice
.include fixture.spice

* the row names no photocurrent: the 20 pA of row 1
.param iph = 2e-11
* -1 % light at 2 ms, after the switch opens at 1 ms; vdiff falls a few mV, short of OFF
vlight light 0 pwl(0 1 2m 1 2.001m 0.99)

.control
save v(vdd) v(nreq_on) v(nreq_off) v(xdut.vdiff)
tran 1u 10m 0 1u
let vd = v(xdut.vdiff)
let half = v(vdd)/2
let req = (v(nreq_on) lt half) or (v(nreq_off) lt half)
* uniform grid, so masked means are time averages
linearize vd req
let pre = (time ge 1.95m) and (time lt 2m)
let v0 = mean(vd*pre)/mean(pre)
* final value as a line: the floating node's leak drifts vdiff after the follower settles
let late1 = (time ge 7m) and (time lt 8.5m)
let late2 = (time ge 8.5m) and (time le 10m)
let m1 = mean(vd*late1)/mean(late1)
let t1 = mean(time*late1)/mean(late1)
let m2 = mean(vd*late2)/mean(late2)
let t2 = mean(time*late2)/mean(late2)
let slope = (m2 - m1)/(t2 - t1)
let vline = m1 + slope*(time - t1)
* falling step: overshoot is vdiff below its final line
let after = time ge 2m
let beyond = (vline - vd)*after
let dstep = v0 - (m1 + slope*(2m - t1))
let overshoot_pct = 100*vecmax(beyond)/dstep
* a request resets vdiff, and a step that does not move vdiff down is no step response
let win = time ge 1.5m
let requests = vecmax(req*win)
if (requests > 0) or (dstep le 0)
  echo "diffamp: no step response (requests $&requests, step $&dstep V)"
else
  print overshoot_pct
end
.endc
.end
