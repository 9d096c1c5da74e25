* brume-pixel: temporal-contrast pixel, the unit that is drawn
* Polarity: brighter light raises vpr, lowers vpre and vsf, and raises vdiff, so ON is vdiff rising.

.subckt pixel vdd vss pd vb_pr vcas vs vb_sf vb_diff vcasp vb_on vb_off vb_refr ack nreq_on nreq_off
xpr vdd vss pd vpr vb_pr vcas photoreceptor
xpa vdd vss vpr vpre vs preamp
xsf vdd vss vpre vsf vb_sf sf
xda vdd vss vsf vdiff rst_b vb_diff vcasp diffamp
xca vdd vss vdiff ack nreq_on nreq_off rst_b vb_on vb_off vb_refr cmp_aer
.ends pixel
