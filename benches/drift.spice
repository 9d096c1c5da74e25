* drift: constant light from the released reset, 100 ms, vdiff and the twin's output
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

* The floating nodes carry a few hundred fA and the residual is a few fA, so the integration
* error at the benches' reltol of 1e-3 is as large as what we measure.
.options reltol=1e-5 vntol=1e-8

* one unit cap_cmim, 5 um x 5 um, at the corner's capacitance per area and per edge
.csparam c2 = {25*cap_carea + 20*40e-18}

* thermal voltage, for the saturation edges of the twin's output
but ut 0 v = 8.617e-5*(temper + 273.15)

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off) v(ut) v(xdut.vdiff) v(xdut.xda.vtw) v(xdut.xda.dpt) v(xdut.xda.cst)
tran 1u 101m 0 20u
let win_from = 1m
let win_to = 101m
.include events.spice
let events = on_events + off_events
set requests = "$&events"
* a request that never ends keeps ack, and so the reset, asserted to the end
let held = vecmin((v(ack) gt v(vdd)/2)*(time ge 1.05m) + (time lt 1.05m))
set held = "$&held"

linearize v(xdut.vdiff) v(xdut.xda.vtw) v(xdut.xda.dpt) v(xdut.xda.cst) v(ut)
let vd = v(xdut.vdiff)
let vtw = v(xdut.xda.vtw)

* settled level: the switch has opened and the twin's injection has come back through Cx
let early = (time ge 1.05m) and (time lt 1.1m)
let v_settled = mean(vd*early)/mean(early)
let late = (time ge 100.5m) and (time le 101m)
let v_end = mean(vd*late)/mean(late)
let after = time ge 1.05m
let drift_mv = 1e3*vecmax(abs(vd - v_settled)*after)

* the twin's range: its pFET cascode and its nFET self-cascode each keep 4 UT across them
let to_top = v(xdut.xda.dpt) - 4*v(ut) - vtw
let to_bottom = vtw - v(xdut.xda.cst) - 4*v(ut)
let edge = to_top*(to_top lt to_bottom) + to_bottom*(to_top ge to_bottom)
let twin_margin_mv = 1e3*vecmin(edge*after + 10*(1 - after))

* net current into vfl from the drift of vdiff, + toward ON (vdiff rising)
let t_span = 100.5m - 1.05m
let vfl_fa = 1e15*c2*(v_end - v_settled)/t_span

if $requests > 0
  echo "drift: $requests requests in the 100 ms, so vdiff was reset and gives no drift"
end
if $held > 0
  echo "drift: ack stays asserted after the release, so the switch never opened"
end
if ($requests = 0) and ($held = 0)
  print drift_mv twin_margin_mv vfl_fa
end
.endc
.end
