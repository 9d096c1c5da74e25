noise: front-end noise at vsf in contrast rms, 1 to 100 Hz and 1 Hz to 100 kHz
.include ../cells/pixel.spice
.include fixture.spice
.options sparse

vlight light 0 dc 1 ac 1

* Shot noise of the photodiode (iph plus dark current), which the fixture's B-sources lack:
* a resistor's thermal noise at a node of its own, turned into a current into pd by a B-source.
* v(nz) is 0 at DC, so the branch moves no operating point; its density is set to sqrt(2 q I).
.param rnz = 1meg
rnz nz 0 {rnz}
bnz pd 0 i = v(nz)*sqrt(2*1.602177e-19*({iph} + 1f*pwr(2, (temper - 25)/8))/(4*1.380649e-23*(temper + 273.15)*{rnz}))
* check copy of the branch into a noiseless 1 ohm
bck nck 0 i = v(nz)*sqrt(2*1.602177e-19*({iph} + 1f*pwr(2, (temper - 25)/8))/(4*1.380649e-23*(temper + 273.15)*{rnz}))
rck nck 0 1 noisy=0
* photodiode current at the operating point, for the check and the contrast scale
bitot itot 0 v = {iph} + 1f*pwr(2, (temper - 25)/8)
biph iphv 0 v = {iph}

* Bias lines held by noiseless sources for the second pass, which leaves out the masters' noise.
* The 1 ohm links open to 1 Tohm in the first pass; the sources take the lines' own levels first.
vhpr hpr 0 dc 0
rhpr vb_pr hpr 1e12 noisy=0
vhcas hcas 0 dc 0
rhcas vcas hcas 1e12 noisy=0
vhsf hsf 0 dc 0
rhsf vb_sf hsf 1e12 noisy=0

.control
op
let i_tot = v(itot)
let i_ph = v(iphv)
set i_tot = "$&i_tot"
set i_ph = "$&i_ph"
* check: the branch's density against sqrt(2 q I), into a noiseless 1 ohm
noise v(nck) vlight lin 1 10 10
setplot noise1
let shot_ratio = onoise_spectrum/sqrt(2*1.602177e-19*$i_tot)
set shot_ratio = "$&shot_ratio"
* sensitivity dv(vsf)/dln(I) at 0.1 Hz; light moves iph only, not the dark current
ac lin 1 0.1 0.1
let sens = abs(v(xdut.vsf))*$i_tot/$i_ph
set sens = "$&sens"
* output noise at vsf, 1 to 100 Hz, then 1 Hz to 100 kHz
noise v(xdut.vsf) vlight dec 20 1 100
let v_rms = onoise_total
set v_rms = "$&v_rms"
noise v(xdut.vsf) vlight dec 20 1 100k
let v_rms_wide = onoise_total
set v_rms_wide = "$&v_rms_wide"

* second pass: bias lines held at their levels, no master noise
setplot op1
let held_pr = v(vb_pr)
let held_cas = v(vcas)
let held_sf = v(vb_sf)
alter vhpr dc = held_pr
alter vhcas dc = held_cas
alter vhsf dc = held_sf
alter rhpr r = 1
alter rhcas r = 1
alter rhsf r = 1
noise v(xdut.vsf) vlight dec 20 1 100
let v_rms_held = onoise_total
set v_rms_held = "$&v_rms_held"
noise v(xdut.vsf) vlight dec 20 1 100k
let v_rms_wide_held = onoise_total
set v_rms_wide_held = "$&v_rms_wide_held"

let noise_pct = 100*$v_rms/$sens
let noise_wide_pct = 100*$v_rms_wide/$sens
let noise_held_pct = 100*$v_rms_held/$sens
let noise_wide_held_pct = 100*$v_rms_wide_held/$sens
* the masters' part of the full-band figure, in quadrature
let noise_masters_pct = sqrt(max(noise_wide_pct^2 - noise_wide_held_pct^2, 0))
if abs($shot_ratio - 1) > 0.01
  echo "noise: shot branch at $shot_ratio of sqrt(2 q I), so no figure"
else
  print noise_pct noise_wide_pct noise_held_pct noise_wide_held_pct noise_masters_pct
end
.endc
.end
