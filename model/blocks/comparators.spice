* model block: the comparators' trip levels, vdiff swept with the handshake idle
.include header.spice
.include cells.spice
.include array.spice
.include comparators_wiring.spice

* the array returns to vss, which is ground in this run
vground vss 0 0

vdiff vdiff 0 {vdd/2}
vack ack 0 0
xca vdd 0 vdiff ack nreq_on nreq_off rst_b vb_on vb_off vb_refr cmp_aer

.control
op
let top = v(vdd) - 0.05
dc vdiff 0.2 $&top 0.5m
let half = v(vdd)/2
meas dc trip_off_level when v(nreq_off)=half rise=1
meas dc trip_on_level when v(nreq_on)=half fall=1
print trip_off_level trip_on_level
.endc
.end
