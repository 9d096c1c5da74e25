* function: one -6 % step at t_step, OFF handshakes and wrong-polarity requests over 20 ms
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 pwl(0 1 {t_step} 1 {t_step + 10u} 0.94)

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vsf) v(xdut.vdiff) v(vss)
let t_run = step_at + 20.2m
tran 1u $&t_run 0 10u
let win_from = step_at
let still_at = step_at
let win_to = step_at + 20m
.include events.spice
.include still.spice

* A falling light is an OFF event. An OFF handshake is counted when the OFF request is released
* while ack is high, its third phase; the bench drops ack 2 us later. ON requests in the same
* window are the wrong polarity, as a pixel with its request lines swapped would give.
let req_off = v(nreq_off_v) gt ev_half
let acked = v(ack_v) gt ev_half
let handshakes = mean(not(req_off[0,ev_n-2]) and req_off[1,ev_n-1] and acked[1,ev_n-1] and ev_in)*(ev_n-1)
let on_requests = on_events
let vsf_still_uv = still_vsf_uv
let vdiff_still_mv = still_vdiff_mv
print handshakes on_requests vsf_still_uv vdiff_still_mv

* event trace: every edge of the request lines and the acknowledge through vdd/2
let req_on = v(nreq_on_v) gt ev_half
let k = 1
while k < length(time)
  let at_ms = 1e3*time[k]
  if req_off[k] < req_off[k-1]
    echo "trace $&at_ms ms: OFF request"
  end
  if req_off[k] > req_off[k-1]
    echo "trace $&at_ms ms: OFF request released"
  end
  if req_on[k] < req_on[k-1]
    echo "trace $&at_ms ms: ON request"
  end
  if req_on[k] > req_on[k-1]
    echo "trace $&at_ms ms: ON request released"
  end
  if acked[k] > acked[k-1]
    echo "trace $&at_ms ms: acknowledge"
  end
  if acked[k] < acked[k-1]
    echo "trace $&at_ms ms: acknowledge released"
  end
  let k = k + 1
end
.endc
.end
