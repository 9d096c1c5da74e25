* The array around one pixel: supplies, bias generator and request lines
.include operating_point.spice

* supplies: the pixel's vdd alone feeds the pixel, so power is read there;
* t_supply > 0 ramps every supply up from 0 V, as at power-on
.param t_supply = 0
vdd vdd vss pwl(0 {t_supply > 0 ? 0 : vdd} {max(t_supply, 1n)} {vdd})
vbias vbias vss pwl(0 {t_supply > 0 ? 0 : vdd} {max(t_supply, 1n)} {vdd})
vreq vreq vss pwl(0 {t_supply > 0 ? 0 : vdd} {max(t_supply, 1n)} {vdd})

* bias masters
* These stand for the one array-wide bias generator, so their offset is common to every pixel
* and not pixel-to-pixel mismatch: they carry mm_ok = 0.
* Photoreceptor load master: four copies of the pixel's load at four times i_pr, a generator device
* of four times the gate, so that its flicker stays below the load's own.
ibpr vb_pr vss {4*i_pr}
xmpr vb_pr vb_pr vbias vbias sg13_lv_pmos w=192u l=0.13u ng=48 mm_ok=0
* Cascode bias: each diode is two minimum-length segments of twice the width, the W/L and halo of
* one 0.15 um device with four times its gate, so that its flicker reaches vcas less at ff_hot.
ibcas vbias vcas {i_cas}
xmcas1a vcas vcas vcas1 vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
xmcas1b vcas1 vcas vcas2 vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
xmcas2a vcas2 vcas2 vcas3 vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
xmcas2b vcas3 vcas2 vss vss sg13_lv_nmos w=0.3u l=0.13u mm_ok=0
* follower bias: a copy of the pixel's current source
ibsf vb_sf vss {i_sf}
xmsf1 vb_sf_mid vb_sf vbias vbias sg13_lv_pmos w=0.3u l=10u mm_ok=0
xmsf2 vb_sf vb_sf vb_sf_mid vbias sg13_lv_pmos w=0.3u l=10u mm_ok=0
* front-end bias lines: each feeds the array, taken as 1000 pixels at about 10 fF of gate and route
cbpr vb_pr vss 10p
cbcas vcas vss 10p
cbsf vb_sf vss 10p
* differencing amplifier source: the same self-cascoded pair as in the amplifier, so each copy
* carries i_diff whatever its output voltage
ibdiff vbias vb_diff {i_diff}
xmdiffc vb_diff vb_diff vb_diff_low vss sg13_lv_nmos w=8u l=4u mm_ok=0
xmdiff vb_diff_low vb_diff vb_diff_seg vss sg13_lv_nmos w=2u l=8u mm_ok=0
xmdiff2 vb_diff_seg vb_diff vss vss sg13_lv_nmos w=2u l=8u mm_ok=0
* input cascodes of the differencing amplifier: this weak diode at 0.8 i_diff sits further below
* vdd than the 40 times stronger cascodes, so the inputs' drains sit about 3.5 UT below vdd
ibcasp vcasp vss {i_casp}
xmcasp vcasp vcasp vbias vbias sg13_lv_pmos w=0.15u l=10u mm_ok=0
* comparator sources: the same self-cascoded pair again, so that each trip is set by a current ratio
ibon vbias vb_on {i_on}
xmonc vb_on vb_on vb_on_low vss sg13_lv_nmos w=8u l=4u mm_ok=0
xmon vb_on_low vb_on vss vss sg13_lv_nmos w=1u l=8u mm_ok=0
iboff vbias vb_off {i_off}
xmoffc vb_off vb_off vb_off_low vss sg13_lv_nmos w=8u l=4u mm_ok=0
xmoff vb_off_low vb_off vss vss sg13_lv_nmos w=1u l=8u mm_ok=0
ibrefr vbias vb_refr {i_refr}
xmrefr vb_refr vb_refr vss vss sg13_lv_nmos w=0.5u l=4u mm_ok=0
* the other bias lines feed the array too
cbdiff vb_diff vss 10p
cbcasp vcasp vss 10p
cbon vb_on vss 10p
cboff vb_off vss 10p
cbrefr vb_refr vss 10p
* Vs against temperature, as the bias generator sets it from a sensor's reading; vvs carries the
* preamplifier's current. A B-source in series with Vs made some step and ramp runs at ss stop on
* "timestep too small", so the sensor's B-source drives only the E-source's control node.
btemp temp_sense 0 v = temper
rvs vs vs_src 1k
evs vs_src vs_base temp_sense 0 {dvs_dtemp}
vvs vs_base vss {v_s - dvs_dtemp*t_s}

* request lines: a column's 1 pF and a 100 nA pFET pull-up on the line's own supply
ibreq vb_req vss 100n
xmreq vb_req vb_req vreq vreq sg13_lv_pmos w=1u l=1u mm_ok=0
xpuon nreq_on vb_req vreq vreq sg13_lv_pmos w=1u l=1u mm_ok=0
xpuoff nreq_off vb_req vreq vreq sg13_lv_pmos w=1u l=1u mm_ok=0
creqon nreq_on vss 1p
creqoff nreq_off vss 1p
