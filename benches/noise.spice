noise: front-end noise at vsf in contrast rms, 1 to 100 Hz and 1 Hz to 100 kHz, with each block's share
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

* Bias lines held by noiseless sources for the last pass, which leaves out the masters' noise.
* The 1 ohm links open to 1 Tohm in the first passes; the sources take the lines' own levels first.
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

* shot branch check: its density against sqrt(2 q I), into a noiseless 1 ohm
noise v(nck) vlight lin 1 10 10
setplot noise1
let shot_ratio = onoise_spectrum/sqrt(2*1.602177e-19*$i_tot)
set shot_ratio = "$&shot_ratio"

* sensitivity dv(vsf)/dln(I) at 0.1 Hz; light moves iph only, not the dark current
ac lin 1 0.1 0.1
let sens = abs(v(xdut.vsf))*$i_tot/$i_ph
set sens = "$&sens"

* row figures: output noise at vsf, 1 to 100 Hz, then 1 Hz to 100 kHz
noise v(xdut.vsf) vlight dec 20 1 100
let v_rms = onoise_total
set v_rms = "$&v_rms"
* The last argument keeps each device's density. ngspice's own per-device totals of the kit's
* OSDI devices do not add up to onoise_total, so the densities are integrated here instead.
noise v(xdut.vsf) vlight dec 20 1 100k 1
let v_rms_wide = onoise_total
set v_rms_wide = "$&v_rms_wide"
setplot previous
set spectra = $curplot

* masters again, from a pass with the bias lines held at their levels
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
noise v(xdut.vsf) vlight dec 20 1 100k
let v_rms_wide_held = onoise_total
set v_rms_wide_held = "$&v_rms_wide_held"

* block densities squared, from the full-band run's spectra
setplot $spectra
let band = frequency le 100.001
let top = mean(band)*length(band) - 1
set top = "$&top"
let shot = onoise_rnz^2
let load = onoise_n.xdut.xpr.xld.nsg13_lv_pmos^2
let feedback = 0*frequency
foreach dev xfb1 xfb2 xfb3 xfb4 xfb5 xfb6 xfb7 xfb8 xfb9 xfb10 xfb11 xfb12 xfb13 xfb14 xfb15 xfb16
  let feedback = feedback + onoise_n.xdut.xpr.{$dev}.nsg13_lv_nmos^2
end
let amplifier = 0*frequency
foreach dev xamp1 xamp2 xamp3 xamp4 xamp5 xamp6 xcas
  let amplifier = amplifier + onoise_n.xdut.xpr.{$dev}.nsg13_lv_nmos^2
end
let preamp = 0*frequency
foreach dev xpre1 xpre2 xpre3 xpre4 xpre5 xpre6 xpre7 xpre8
  let preamp = preamp + onoise_n.xdut.xpa.{$dev}.nsg13_lv_nmos^2
end
let diodes = onoise_n.xdut.xpa.xd1.nsg13_lv_pmos^2 + onoise_n.xdut.xpa.xd2.nsg13_lv_pmos^2
let follower = onoise_n.xdut.xsf.xsf.nsg13_lv_pmos^2 + onoise_n.xdut.xsf.xsfb1.nsg13_lv_pmos^2 + onoise_n.xdut.xsf.xsfb2.nsg13_lv_pmos^2
let masters = onoise_n.xmpr.nsg13_lv_pmos^2 + onoise_n.xmsf1.nsg13_lv_pmos^2 + onoise_n.xmsf2.nsg13_lv_pmos^2
foreach dev xmcas1a xmcas1b xmcas2a xmcas2b
  let masters = masters + onoise_n.{$dev}.nsg13_lv_nmos^2
end
let front_end = shot + load + feedback + amplifier + preamp + diodes + follower + masters
let total = onoise_spectrum^2

* each block in contrast rms over both bands; the rest is everything after the follower
* (differencing amplifier, comparators and their masters) and the bench's Vs resistor
foreach block shot load feedback amplifier preamp diodes follower masters front_end total
  let power = integ({$block})
  let {$block}_pct = 100*sqrt(power[$top])/$sens
  let {$block}_wide_pct = 100*sqrt(power[length(power) - 1])/$sens
end
let rest_pct = sqrt(max(total_pct^2 - front_end_pct^2, 0))
let rest_wide_pct = sqrt(max(total_wide_pct^2 - front_end_wide_pct^2, 0))
* integration check: the summed densities against ngspice's own totals
let sum_error_pct = 100*max(abs(total_pct*$sens/100/$v_rms - 1), abs(total_wide_pct*$sens/100/$v_rms_wide - 1))
set sum_error_pct = "$&sum_error_pct"
let noise_pct = 100*$v_rms/$sens
let noise_wide_pct = 100*$v_rms_wide/$sens
let masters_held_wide_pct = sqrt(max(noise_wide_pct^2 - (100*$v_rms_wide_held/$sens)^2, 0))

if abs($shot_ratio - 1) > 0.01
  echo "noise: shot branch at $shot_ratio of sqrt(2 q I), so no figure"
else
  print noise_pct noise_wide_pct
  if $sum_error_pct > 2
    echo "noise: block densities sum to $sum_error_pct % off the total, so no breakdown"
  else
    print sum_error_pct front_end_pct rest_pct shot_pct load_pct feedback_pct amplifier_pct preamp_pct diodes_pct follower_pct masters_pct
    print front_end_wide_pct rest_wide_pct shot_wide_pct load_wide_pct feedback_wide_pct amplifier_wide_pct preamp_wide_pct diodes_wide_pct follower_wide_pct masters_wide_pct masters_held_wide_pct
  end
end
.endc
.end
