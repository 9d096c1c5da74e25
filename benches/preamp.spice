preamp: small-signal gain vpre/vpr against the slope factors of the preamp's own devices
.include ../cells/pixel.spice
.include fixture.spice

* no row names a photocurrent: the 20 pA of row 1
.param iph = 2e-11
vlight light 0 dc 1 ac 1

* Side circuit: two more copies of the preamp cell itself, so the sizes come from one place. Each
* is held at the pixel's own levels and loads no pixel node.
vsw sw 0 dc 0
bvdd cvdd 0 v = v(vdd, vss)
bvs cvs 0 v = v(vs, vss)

* amplifier: gate swept +-1 mV about vpr with vpre held, so the change of the holding source's
* current is the nFET's alone
bgn gn 0 v = v(xdut.vpr, vss) + 1m*v(sw)
bdn dn0 0 v = v(xdut.vpre, vss)
vmn dn0 dn 0
xcopyn cvdd 0 gn dn cvs preamp

* diode stack: vpre swept +-1 mV with the nFET gate at 0, so the source carries the stack's current
bdp dp0 0 v = v(xdut.vpre, vss) + 1m*v(sw)
vmp dp0 dp 0
xcopyp cvdd 0 0 dp cvs preamp

* junction temperature for UT
btk tk 0 v = temper + 273.15

.control
* simulated gain at 0.1 Hz, light modulated
save v(xdut.vpr) v(xdut.vpre) v(vss)
ac lin 1 0.1 0.1
let gain_sim = -real((v(xdut.vpre) - v(vss))/(v(xdut.vpr) - v(vss)))
set gain_sim = "$&gain_sim"
* kn = UT dln(Id)/dVg, and the stack's UT/kp1 + UT/kp2 = dV/dln(I); central differences
save i(vmn) i(vmp) v(tk)
dc vsw -1 1 1
let ut = 8.617333e-5*v(tk)[1]
let i_pre = -i(vmp)[1]
let kn = ut*(i(vmn)[2] - i(vmn)[0])/(2m*i_pre)
let stack_ut = 2m/(ln(-i(vmp)[0]) - ln(-i(vmp)[2]))/ut
let gain_kappa = kn*stack_ut
let gain_sim = $gain_sim
let gain_error_pct = 100*abs(gain_sim/gain_kappa - 1)
print gain_sim gain_kappa gain_error_pct kn stack_ut
.endc
.end
