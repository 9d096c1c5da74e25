noise: front-end noise at vsf in contrast rms, 1 to 100 Hz and 1 Hz to 100 kHz
.include ../cells/pixel.spice
.include fixture.spice
.options sparse
.include noise_sources.spice

.control
.include noise_scale.spice

* row figures: output noise at vsf, 1 to 100 Hz, then 1 Hz to 100 kHz
noise v(xdut.vsf, vss) vlight dec 20 1 100
let v_rms = onoise_total
set v_rms = "$&v_rms"
noise v(xdut.vsf, vss) vlight dec 20 1 100k
let v_rms_wide = onoise_total
set v_rms_wide = "$&v_rms_wide"

* masters again, from a pass with the bias lines held at their levels
setplot op1
let held_pr = v(vb_pr) - v(vss)
let held_cas = v(vcas) - v(vss)
let held_sf = v(vb_sf) - v(vss)
alter vhpr dc = held_pr
alter vhcas dc = held_cas
alter vhsf dc = held_sf
alter rhpr r = 1
alter rhcas r = 1
alter rhsf r = 1
noise v(xdut.vsf, vss) vlight dec 20 1 100k
let v_rms_wide_held = onoise_total
set v_rms_wide_held = "$&v_rms_wide_held"

let noise_pct = 100*$v_rms/$sens
let noise_wide_pct = 100*$v_rms_wide/$sens
let masters_held_wide_pct = sqrt(max(noise_wide_pct^2 - (100*$v_rms_wide_held/$sens)^2, 0))
if abs($shot_ratio - 1) > 0.01
  echo "noise: shot branch at $shot_ratio of sqrt(2 q I), so no figure"
else
  print noise_pct noise_wide_pct masters_held_wide_pct
end
.endc
.end
