* Drift of vdiff and the twin's range over 100 ms of constant light, for a .control block.
* The deck defines c2 (one unit of C2) and ut (the thermal voltage as a node).
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(ut) v(xdut.vdiff) v(xdut.xda_vtw) v(xdut.xda_dpt) v(xdut.xda_cst) v(vss)
let t_run = release_at + 100m
tran 1u $&t_run 0 20u
let win_from = release_at
let win_to = release_at + 100m
.include events.spice
let events = on_events + off_events
set requests = "$&events"
* a request that never ends keeps ack, and so the reset, asserted to the end
let held = vecmin((v(ack_v) gt v(vdd_v)/2)*(time ge release_at + 0.2m) + (time lt release_at + 0.2m))
set held = "$&held"

linearize v(xdut.vdiff) v(xdut.xda_vtw) v(xdut.xda_dpt) v(xdut.xda_cst) v(ut) v(vss)
let vd = v(xdut.vdiff) - v(vss)
let vtw = v(xdut.xda_vtw) - v(vss)
let dpt = v(xdut.xda_dpt) - v(vss)
let cst = v(xdut.xda_cst) - v(vss)

* settled level: the switch has opened and the twin's injection has come back through Cx
let early = (time ge release_at + 0.2m) and (time lt release_at + 0.25m)
let v_settled = mean(vd*early)/mean(early)
let late = (time ge release_at + 99.5m) and (time le release_at + 100m)
let v_end = mean(vd*late)/mean(late)
let after = time ge release_at + 0.2m
let drift_mv = 1e3*vecmax(abs(vd - v_settled)*after)

* the twin's range: its pFET cascode and its nFET self-cascode each keep 4 UT across them
let to_top = dpt - 4*v(ut) - vtw
let to_bottom = vtw - cst - 4*v(ut)
let edge = to_top*(to_top lt to_bottom) + to_bottom*(to_top ge to_bottom)
let twin_margin_mv = 1e3*vecmin(edge*after + 10*(1 - after))

* net current into vfl from the drift of vdiff, + toward ON (vdiff rising)
let t_span = 99.75m - 0.225m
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
