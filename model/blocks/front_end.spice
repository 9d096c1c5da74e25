* model block: photoreceptor, preamplifier and follower, loaded by the differencing amplifier in reset
.include header.spice
.include cells.spice
.include array.spice
.include front_end_wiring.spice

* the array returns to vss, which is ground in this run
vground vss 0 0

* photodiode; the AC source is iph, so vsf's response is per unit of ln I
iphoto pd 0 dc {iph} ac {iph}
bdark pd 0 i = 1f*pwr(2, (temper - 25)/8)
cpd pd 0 100f

xpr vdd 0 pd vpr vb_pr vcas photoreceptor
xpa vdd 0 vpr vpre vs preamp
xsf vdd 0 vpre vsf vb_sf sf
xda vdd 0 vsf vdiff rst_b vb_diff vcasp diffamp
vrstb rst_b 0 0

.control
ac dec 20 0.1 1e5
let mag = abs(v(vsf))
let front_end_gain_v = mag[0]
let rel = mag/mag[0]
meas ac front_end_band_hz when rel=0.7071068 fall=1
print front_end_gain_v
.endc
.end
