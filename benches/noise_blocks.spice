noise_blocks: each block's share of the front-end noise at vsf, on the schematic (signoff sim --schematic)
.include ../cells/pixel.spice
.include fixture.spice
.options sparse
.include noise_sources.spice

.control
.include noise_scale.spice

noise v(xdut.vsf, vss) vlight dec 20 1 100
let v_rms = onoise_total
set v_rms = "$&v_rms"
* The last argument keeps each device's density. ngspice's own per-device totals of the kit's
* OSDI devices do not add up to onoise_total, so the densities are integrated here instead.
noise v(xdut.vsf, vss) vlight dec 20 1 100k 1
let v_rms_wide = onoise_total
set v_rms_wide = "$&v_rms_wide"
setplot previous

* block densities squared, from the full-band run's spectra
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

if abs($shot_ratio - 1) > 0.01
  echo "noise: shot branch at $shot_ratio of sqrt(2 q I), so no figure"
else
  if $sum_error_pct > 2
    echo "noise: block densities sum to $sum_error_pct % off the total, so no breakdown"
  else
    print sum_error_pct front_end_pct rest_pct shot_pct load_pct feedback_pct amplifier_pct preamp_pct diodes_pct follower_pct masters_pct
    print front_end_wide_pct rest_wide_pct shot_wide_pct load_wide_pct feedback_wide_pct amplifier_wide_pct preamp_wide_pct diodes_wide_pct follower_wide_pct masters_wide_pct
  end
end
.endc
.end
