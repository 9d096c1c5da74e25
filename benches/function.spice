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

* event trace: every edge of the request lines and the acknowledge through vdd/2
let req_on = v(nreq_on) gt v(vdd)/2
let req_off = v(nreq_off) gt v(vdd)/2
let acked = v(ack) gt v(vdd)/2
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
