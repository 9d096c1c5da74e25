* bisection: an OFF trip at 15 %, beyond the search: OFF at the 10 % ceiling, the ON figures kept
* expect: off_pct=10 on_pct=4.419140625 reset_margin_mv=53.026943
* the margin is the ON side's alone: 1.2 V ln(1.04518), the six-digit light_to at 4.419140625 % ON
.param t_step = 2m
.csparam step_at = {t_step}
.csparam release_at = 0.5m
.param off_at = 15
.param on_at = 4.41
.param light_to = 1
vlight light 0 pwl(0 1 {t_step} 1 {t_step + 10u} {light_to})

* vss 0.8 V below ground and falling at 1 V/s: a line read against ground is below 0.5 V from
* the start, and a node read without vss moves by 1 mV in the millisecond before the step
vvss vss 0 pwl(0 -0.8 30m -0.83)
vvdd vdd vss 1.2

* synthetic pixel: vsf = 0.6 V + 1 mV per % of log light; vdiff = 0.8 V + 12 times the move of
* vsf since the last reset, with a 3 mV step toward OFF as the reset opens; each request follows
* its comparator through 50 us
.subckt synthetic vdd vss light ack nreq_on nreq_off
bsf vsf vss v = 0.6 + 0.1*ln(v(light))
bcontrast contrast vss v = 12*(v(vsf, vss) - 0.6)
bhold vss held i = 1e-3*v(ack, vss)/1.2*(v(contrast, vss) - v(held, vss))
chold held vss 1n
rhold held vss 1e15
bdiff vdiff vss v = 0.803 - 0.003*(1 - v(ack, vss)/1.2) + v(contrast, vss) - v(held, vss)
boff coff vss v = v(vdiff, vss) < 0.8 - 0.012*off_at ? 0 : 1.2
roff coff nreq_off 50k
coff nreq_off vss 1n
bon con vss v = v(vdiff, vss) > 0.8 + 0.012*on_at ? 0 : 1.2
ron con nreq_on 50k
con nreq_on vss 1n
.ends

* acknowledge: high while a line is below 0.3 V and during the first 0.5 ms
xdut vdd vss light ack nreq_on nreq_off synthetic
back ack_src vss v = (v(nreq_on, vss) < 0.3 || v(nreq_off, vss) < 0.3 || time < 0.5m) ? 1.2 : 0
rack ack_src ack 1k
cack ack vss 1n

* probes against vss, as in the fixture
bvdd_v vdd_v 0 v = v(vdd, vss)
back_v ack_v 0 v = v(ack, vss)
bon_v nreq_on_v 0 v = v(nreq_on, vss)
boff_v nreq_off_v 0 v = v(nreq_off, vss)

.control
.include bisect.spice
.endc
.end
