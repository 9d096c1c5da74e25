* model block: differencing amplifier with its twin and the comparators, fed by the front end
.include header.spice
.include cells.spice
.include array.spice
.include differencing_wiring.spice

* The front end drives vsf, because the reset's kick on vsf returns through the photoreceptor's
* loop over milliseconds and moves the reset level. The light rises by dlight at 11 ms; the reset
* is held to 4 ms, as in every bench window.
.param dlight = 0
vlight light 0 pwl(0 1 11m 1 11.01m {1 + dlight})
bphoto pd vss i = {iph}*v(light)
bdark pd vss i = 1f*pwr(2, (temper - 25)/8)
cpd pd vss 100f
vack ack_src vss pwl(0 {vdd} 4m {vdd} 4.00001m 0)
rack ack_src ack 1k

* ground at vsf, as in the benches' fixture, so that ngspice resolves the follower's currents
.param v_ref = 0
vground vss 0 pwl(0 0 10u {-v_ref})

xpr vdd vss pd vpr vb_pr vcas photoreceptor
xpa vdd vss vpr vpre vs preamp
xsf vdd vss vpre vsf vb_sf sf
xda vdd vss vsf vdiff rst_b vb_diff vcasp diffamp
xca vdd vss vdiff ack nreq_on nreq_off rst_b vb_on vb_off vb_refr cmp_aer

.control
op
let ground_level = v(vsf) - v(vss)
alterparam v_ref = $&ground_level
reset
save v(vdd) v(vsf) v(vdiff) v(rst_b) v(nreq_on) v(nreq_off) v(vss)
tran 1u 31m 0 10u
let vdd_v = v(vdd) - v(vss)
let vsf_v = v(vsf) - v(vss)
let vdiff_v = v(vdiff) - v(vss)
let nreq_on_v = v(nreq_on) - v(vss)
let nreq_off_v = v(nreq_off) - v(vss)
let half = vdd_v[0]/2
let rst_b_v = v(rst_b) - v(vss)
meas tran release_s when rst_b_v=$&half rise=1
meas tran step_level_v find vdiff_v at=11m
meas tran drift_end_v find vdiff_v at=31m
meas tran vsf_end_v find vsf_v at=31m

* leak: a line through vdiff at the step time and at the end of the window; the reset level is
* that line at the release
let leak_v_per_s = (drift_end_v - step_level_v)/20m
let reset_level_v = step_level_v - leak_v_per_s*(11m - release_s)
let refractory_s = release_s - 4m
let requests = vecmax((nreq_on_v lt half) or (nreq_off_v lt half))
print reset_level_v leak_v_per_s refractory_s
set quiet_end = "$&drift_end_v"
set quiet_vsf = "$&vsf_end_v"
set quiet_requests = "$&requests"

* Light up 3 %: vsf falls and vdiff rises toward ON, short of it
alterparam dlight = 30m
reset
tran 1u 31m 0 10u
let vdd_v = v(vdd) - v(vss)
let vsf_v = v(vsf) - v(vss)
let vdiff_v = v(vdiff) - v(vss)
let nreq_on_v = v(nreq_on) - v(vss)
let nreq_off_v = v(nreq_off) - v(vss)
let half = vdd_v[0]/2
meas tran on_vdiff_v find vdiff_v at=31m
meas tran on_vsf_v find vsf_v at=31m
let requests = $quiet_requests + vecmax((nreq_on_v lt half) or (nreq_off_v lt half))
let diff_gain_on = (on_vdiff_v - $quiet_end)/($quiet_vsf - on_vsf_v)
set on_requests = "$&requests"
set on_gain = "$&diff_gain_on"

* Light down 0.6 %: vdiff falls toward OFF, short of it even at ff_hot (trip about 11 mV). The
* amplifier's gain differs on the two sides of its reset level by a few per cent.
alterparam dlight = -6m
reset
tran 1u 31m 0 10u
let vdd_v = v(vdd) - v(vss)
let vsf_v = v(vsf) - v(vss)
let vdiff_v = v(vdiff) - v(vss)
let nreq_on_v = v(nreq_on) - v(vss)
let nreq_off_v = v(nreq_off) - v(vss)
let half = vdd_v[0]/2
meas tran off_vdiff_v find vdiff_v at=31m
meas tran off_vsf_v find vsf_v at=31m
let requests = $on_requests + vecmax((nreq_on_v lt half) or (nreq_off_v lt half))
let diff_gain_off = ($quiet_end - off_vdiff_v)/(off_vsf_v - $quiet_vsf)
let diff_gain_on = $on_gain

if requests > 0
  echo "Error: a request in the block run, so the differencing gain and the leak are not read"
else
  print diff_gain_on diff_gain_off
end
.endc
.end
