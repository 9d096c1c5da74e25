* Event counts in the window (win_from, win_to] of the last transient, for a .control block.
* A request is a falling edge of nreq_on or nreq_off through vdd/2; a handshake ends with ack falling.
* The deck saves v(vdd) v(ack) v(nreq_on) v(nreq_off) and sets win_from and win_to first.
let ev_half = v(vdd)/2
let ev_n = length(ev_half)
let ev_at = time[1,ev_n-1]
let ev_in = (ev_at gt win_from) and (ev_at le win_to)
let ev_line = v(nreq_on) gt ev_half
let on_events = mean(ev_line[0,ev_n-2] and not(ev_line[1,ev_n-1]) and ev_in)*(ev_n-1)
let ev_line = v(nreq_off) gt ev_half
let off_events = mean(ev_line[0,ev_n-2] and not(ev_line[1,ev_n-1]) and ev_in)*(ev_n-1)
let ev_line = v(ack) gt ev_half
let handshakes = mean(ev_line[0,ev_n-2] and not(ev_line[1,ev_n-1]) and ev_in)*(ev_n-1)
