* threshold: OFF and ON staircases of 0.05 % from 0.9 %, each from its own reset
.include ../cells/pixel.spice
.include fixture.spice

* staircase timing: each stair holds five front-end time constants at least
.param t0 = 2m
.param tstair = 1.5m
.param tedge = 20u
.param dir = -1

* light = exp(dir * level / 100), level in % of log contrast
.param first = 0.9
.param rise = 0.05
.func stairs(x) {x < 0 ? 0 : min(1, x*tstair/tedge) * (first + rise*(floor(x) - 1 + min(1, (x - floor(x))*tstair/tedge)))}
blight light 0 v = exp(dir*0.01*stairs((time - t0)/tstair))
.csparam t_first = {t0}
.csparam t_stair = {tstair}

.control
save v(vdd) v(ack) v(nreq_on) v(nreq_off) v(xdut.vdiff)

* OFF: the staircase runs until the first request, then the handshake gets 200 us to finish
stop when v(nreq_off) < 0.5
tran 2u 160m 0 100u
let t_req = time[length(time)-1]
let level = 0.9 + 0.05*floor((t_req - t_first)/t_stair)
let fired = v(nreq_off)[length(time)-1] lt 0.5
set off_fired = "$&fired"
set off_pct = "$&level"
let v_trip = v(xdut.vdiff)[length(time)-1]
set v_trip_off = "$&v_trip"
meas tran v_closed find v(xdut.vdiff) at=0.99m
meas tran v_open find v(xdut.vdiff) at=1.99m
set v_closed = "$&v_closed"
set v_open = "$&v_open"
let t_end = t_req + 200u
delete all
stop when time > $&t_end
resume
let done = (v(nreq_off)[length(time)-1] gt 0.5) and (v(ack)[length(time)-1] lt 0.5)
set off_done = "$&done"

* ON: the same from a new reset
alterparam dir=1
reset
delete all
stop when v(nreq_on) < 0.5
tran 2u 280m 0 100u
let t_req = time[length(time)-1]
let level = 0.9 + 0.05*floor((t_req - t_first)/t_stair)
let on_fired = v(nreq_on)[length(time)-1] lt 0.5
set on_pct = "$&level"
let v_trip_on = v(xdut.vdiff)[length(time)-1]
let t_end = t_req + 200u
delete all
stop when time > $&t_end
resume
let on_done = (v(nreq_on)[length(time)-1] gt 0.5) and (v(ack)[length(time)-1] lt 0.5)

* margin: least distance of the closed and of the opened reset level to either trip, in mV;
* a handshake that does not finish leaves its request low, and then there is no margin at all
let m_open = 1000*min($v_open - $v_trip_off, v_trip_on - $v_open)
let m_closed = 1000*min($v_closed - $v_trip_off, v_trip_on - $v_closed)
let reset_margin_mv = min(m_open, m_closed)
if ($off_done eq 0) or (on_done eq 0)
  let reset_margin_mv = -1000
end
* a staircase that ends with no request gives no threshold, and so no figure
if $off_fired
  echo "off_pct = $off_pct"
else
  echo "no OFF request within the staircase"
end
if on_fired
  echo "on_pct = $on_pct"
else
  echo "no ON request within the staircase"
end
if ($off_fired ne 0) and (on_fired ne 0)
  print reset_margin_mv
end
print m_open m_closed on_done
echo "off_done = $off_done"
.endc
.end
