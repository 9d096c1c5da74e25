* diffamp: closed-loop steps of the differencing amplifier and of its twin, switch open
.include ../cells/pixel.spice
.include fixture.spice

* the row names no photocurrent: the 20 pA of row 1
.param iph = 2e-11
vlight light 0 dc 1

* The step reaches vsf through 1 Mohm and 100 pF, a source whose 1 us edge is far quicker than
* the amplifier's loop, which the pixel's own follower is not. The source is joined at 1.5 ms,
* after the reset has been released and has settled: the switch's injection depends on what vsf
* is tied to, and with vsf held through 100 pF it is not the pixel's. The 100 pF blocks DC and
* slows the follower's recovery to about a second. vsf falls 1 mV at 2.2 ms, so vdiff rises
* about 20 mV, toward ON and short of it.
vstep vstep 0 pwl(0 0 2.2m 0 2.20001m -1m)
bjoin vstep vcouple i = v(vstep, vcouple)*(time > 1.5m ? 1u : 1f)
ccouple vcouple xdut.vsf 100p

* 0.5 fC into the twin's floating node at 3.2 ms through a 1 fF bench capacitor
vkick kick 0 pwl(0 0 3.2m 0 3.20001m 0.5)
ckick kick xdut.xda_vflt 1f

.control
save v(vdd) v(nreq_on) v(nreq_off) v(xdut.vdiff) v(xdut.xda_vtw)
tran 0.2u 4.2m 0 1u
let half = v(vdd)/2
let req = (v(nreq_on) lt half) or (v(nreq_off) lt half)
let requests = vecmax(req*(time ge 1.05m))
set requests = "$&requests"
* uniform grid, so masked means are time averages
linearize v(xdut.vdiff) v(xdut.xda_vtw)

* signal: vdiff steps up at 2.2 ms; the final value is a line through two late windows,
* because the leak still drifts vdiff
let vd = v(xdut.vdiff)
let pre = (time ge 2.15m) and (time lt 2.2m)
let v0 = mean(vd*pre)/mean(pre)
let late1 = (time ge 2.8m) and (time lt 2.95m)
let late2 = (time ge 3.05m) and (time lt 3.2m)
let m1 = mean(vd*late1)/mean(late1)
let t1 = mean(time*late1)/mean(late1)
let m2 = mean(vd*late2)/mean(late2)
let t2 = mean(time*late2)/mean(late2)
let slope = (m2 - m1)/(t2 - t1)
let vline = m1 + slope*(time - t1)
let during = (time ge 2.2m) and (time lt 3.2m)
let dstep = m1 + slope*(2.2m - t1) - v0
let overshoot_pct = 100*vecmax((vd - vline)*during)/dstep

* twin: vtw steps down at 3.2 ms
let vt = v(xdut.xda_vtw)
let pre = (time ge 3.15m) and (time lt 3.2m)
let v0 = mean(vt*pre)/mean(pre)
let late1 = (time ge 3.8m) and (time lt 3.95m)
let late2 = (time ge 4.05m) and (time le 4.2m)
let m1 = mean(vt*late1)/mean(late1)
let t1 = mean(time*late1)/mean(late1)
let m2 = mean(vt*late2)/mean(late2)
let t2 = mean(time*late2)/mean(late2)
let slope = (m2 - m1)/(t2 - t1)
let vline = m1 + slope*(time - t1)
let during = time ge 3.2m
let tstep = v0 - (m1 + slope*(3.2m - t1))
let twin_overshoot_pct = 100*vecmax((vline - vt)*during)/tstep

* a request resets both halves, and a step that goes the wrong way is no step response
if ($requests > 0) or (dstep le 0) or (tstep le 0)
  echo "diffamp: no step response (requests $requests, steps $&dstep V and $&tstep V)"
else
  print overshoot_pct twin_overshoot_pct dstep tstep
end
.endc
.end
