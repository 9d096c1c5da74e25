* pixel passing vsf and vpre the wrong way round to the follower
* expect: reject sf
.subckt pixel vdd vss pd vb_pr vcas vs vb_sf vb_diff vcasp vb_on vb_off vb_refr ack nreq_on nreq_off
xpr vdd vss pd vpr vb_pr vcas photoreceptor
xpa vdd vss vpr vpre vs preamp
xsf vdd vss vsf vpre vb_sf sf
xda vdd vss vsf vdiff rst_b vb_diff vcasp diffamp
xca vdd vss vdiff ack nreq_on nreq_off rst_b vb_on vb_off vb_refr cmp_aer
.ends pixel
