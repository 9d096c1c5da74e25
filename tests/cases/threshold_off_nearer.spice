* bisection: OFF at 1.73 %, ON at 4.41 %, the OFF trip nearer the reset level
* expect: off_pct=1.753125 on_pct=4.419140625 reset_margin_mv=21.036924
* the search ends on the grid 0.9 + k 9.1/256 %, at the first point above the trip
* light_to goes through alterparam with six digits (0.982622 at 1.753125 % OFF), which sets the margin
* a margin taken from the closed reset level (3 mV higher) would read 24.04 mV
vvdd vdd 0 1.2
.param off_at = 1.73
.param on_at = 4.41
.param light_to = 1
vlight light 0 pwl(0 1 2m 1 2.01m {light_to})

* synthetic pixel: vdiff = 0.8 V + 12 mV per % of log contrast since the last reset, with a
* 3 mV step toward OFF as the reset opens; each request follows its comparator through 50 us
.subckt synthetic vdd light ack nreq_on nreq_off
bcontrast contrast 0 v = 1.2*ln(v(light))
bhold 0 held i = 1e-3*v(ack)/1.2*(v(contrast) - v(held))
chold held 0 1n
rhold held 0 1e15
bdiff vdiff 0 v = 0.803 - 0.003*(1 - v(ack)/1.2) + v(contrast) - v(held)
boff coff 0 v = v(vdiff) < 0.8 - 0.012*off_at ? 0 : 1.2
roff coff nreq_off 50k
coff nreq_off 0 1n
bon con 0 v = v(vdiff) > 0.8 + 0.012*on_at ? 0 : 1.2
ron con nreq_on 50k
con nreq_on 0 1n
.ends

* acknowledge: high while a line is below 0.3 V and during the first 1 ms
xdut vdd light ack nreq_on nreq_off synthetic
back ack_src 0 v = (v(nreq_on) < 0.3 || v(nreq_off) < 0.3 || time < 1m) ? 1.2 : 0
rack ack_src ack 1k
cack ack 0 1n

.control
.include bisect.spice
.endc
.end
