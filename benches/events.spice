* Event counts in the window (win_from, win_to] of the last transient, for a .control block.
* A request is a falling edge of nreq_on or nreq_off through vdd/2; a handshake ends with ack falling.
* The deck saves v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) and sets win_from and win_to first.
let ev_half = v(vdd_v)/2
let ev_n = length(ev_half)
let ev_at = time[1,ev_n-1]
let ev_in = (ev_at gt win_from) and (ev_at le win_to)
let ev_line = v(nreq_on_v) gt ev_half
let on_events = mean(ev_line[0,ev_n-2] and not(ev_line[1,ev_n-1]) and ev_in)*(ev_n-1)
let ev_line = v(nreq_off_v) gt ev_half
let off_events = mean(ev_line[0,ev_n-2] and not(ev_line[1,ev_n-1]) and ev_in)*(ev_n-1)
let ev_line = v(ack_v) gt ev_half
let handshakes = mean(ev_line[0,ev_n-2] and not(ev_line[1,ev_n-1]) and ev_in)*(ev_n-1)
