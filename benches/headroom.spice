* headroom: the photoreceptor's stack and the preamplifier nFET at the operating point
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

* junction temperature for UT
btk tk 0 v = temper + 273.15

.control
save v(xdut.vpr) v(pd) v(xdut.xpr_x) v(xdut.vpre) v(vs) v(tk) i(vvs) v(vcas) v(vss)
op
let vpr = v(xdut.vpr) - v(vss)
let vamp = v(xdut.xpr_x) - v(vss)
let ut = 8.617333e-5*v(tk)
let vds_mv = 1000*(v(xdut.vpre) - v(vs))
let vpr_mv = 1000*vpr
let vpd_mv = 1000*(v(pd) - v(vss))
let vamp_mv = 1000*vamp
let vcas_mv = 1000*(v(vcas) - v(vss))
* preamplifier current, through the Vs source
let ipre_na = 1e9*i(vvs)
let vs_mv = 1000*(v(vs) - v(vss))
* drain-source of the amplifier and of the cascode in UT; 4 UT each keeps both saturated
let amp_vds_ut = vamp/ut
let cas_vds_ut = (vpr - vamp)/ut
* vpr above the 8 UT that the two need together
let vpr_margin_ut = vpr/ut - 8
print vs_mv vds_mv vpr_mv vpd_mv vamp_mv vcas_mv ipre_na amp_vds_ut cas_vds_ut vpr_margin_ut
.endc
.end
