* cmp_aer with a voltage-controlled switch pulling a request line
* expect: reject not a kit subcircuit
.subckt cmp_aer vdd vss vdiff ack nreq_on nreq_off rst_b vb_on vb_off vb_refr
xpon c_on vdiff vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=4
xnon c_on vb_on vss vss sg13_lv_nmos w=1u l=8u ng=1 m=4
s1 nreq_on vss c_on vss sw1
.ends
