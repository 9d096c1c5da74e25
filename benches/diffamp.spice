* diffamp: closed-loop steps of the differencing amplifier and of its twin, switch open
.include ../cells/pixel.spice
.include fixture.spice

* the row names no photocurrent: the 20 pA of row 1
.param iph = 2e-11
vlight light 0 dc 1

* Each loop is stepped by charge into its own floating node through a 1 fF bench capacitor, with
* vsf on the pixel's follower and the extracted wiring in place, so each loop sees its own
* feedback factor. -0.5 fC into vfl at t_step moves vdiff up by about 20 mV, toward ON and short
* of it; 0.5 fC into vflt 1 ms later moves vtw down.
vkick kick vss pwl(0 0 {t_step} 0 {t_step + 10n} -0.5)
ckick kick xdut.xda_vfl 1f
vkickt kickt vss pwl(0 0 {t_step + 1m} 0 {t_step + 1m + 10n} 0.5)
ckickt kickt xdut.xda_vflt 1f

.control
.include ground.spice
save v(vdd_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vdiff) v(xdut.xda_vtw) v(vss)
let t_run = step_at + 2m
tran 0.2u $&t_run 0 1u
let half = v(vdd_v)/2
let req = (v(nreq_on_v) lt half) or (v(nreq_off_v) lt half)
let requests = vecmax(req*(time ge release_at + 0.2m))
set requests = "$&requests"
let vd = v(xdut.vdiff) - v(vss)
let vt = v(xdut.xda_vtw) - v(vss)
* uniform grid, so masked means are time averages
linearize vd vt

* signal: vdiff steps up at t_step; the final value is a line through two late windows,
* because the leak and vsf's slow recovery from the release still move vdiff
let t0 = step_at
let pre = (time ge t0 - 0.05m) and (time lt t0)
let v0 = mean(vd*pre)/mean(pre)
let late1 = (time ge t0 + 0.6m) and (time lt t0 + 0.75m)
let late2 = (time ge t0 + 0.85m) and (time lt t0 + 1m)
let m1 = mean(vd*late1)/mean(late1)
let t1 = mean(time*late1)/mean(late1)
let m2 = mean(vd*late2)/mean(late2)
let t2 = mean(time*late2)/mean(late2)
let slope = (m2 - m1)/(t2 - t1)
let vline = m1 + slope*(time - t1)
let during = (time ge t0) and (time lt t0 + 1m)
let dstep = m1 + slope*(t0 - t1) - v0
let overshoot_pct = 100*vecmax((vd - vline)*during)/dstep

* twin: vtw steps down 1 ms later
let t0 = step_at + 1m
let pre = (time ge t0 - 0.05m) and (time lt t0)
let v0 = mean(vt*pre)/mean(pre)
let late1 = (time ge t0 + 0.6m) and (time lt t0 + 0.75m)
let late2 = (time ge t0 + 0.85m) and (time le t0 + 1m)
let m1 = mean(vt*late1)/mean(late1)
let t1 = mean(time*late1)/mean(late1)
let m2 = mean(vt*late2)/mean(late2)
let t2 = mean(time*late2)/mean(late2)
let slope = (m2 - m1)/(t2 - t1)
let vline = m1 + slope*(time - t1)
let during = time ge t0
let tstep = v0 - (m1 + slope*(t0 - t1))
let twin_overshoot_pct = 100*vecmax((vline - vt)*during)/tstep

* a request resets both halves, and a step that goes the wrong way is no step response
if ($requests > 0) or (dstep le 0) or (tstep le 0)
  echo "diffamp: no step response (requests $requests, steps $&dstep V and $&tstep V)"
else
  print overshoot_pct twin_overshoot_pct dstep tstep
end
.endc
.end
