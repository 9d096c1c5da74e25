preamp: small-signal gain vpre/vpr against 2 kn/kp from the preamp devices' slope factors
.include ../cells/pixel.spice
.include fixture.spice

* no row names a photocurrent: the 20 pA of row 1
.param iph = 2e-11
vlight light 0 dc 1 ac 1

* Side circuit: copies of the preamp's own kit devices (sizes of build/netlist/preamp.spice), each
* held at its pixel twin's terminal voltages and swept +-1 mV at the gate; it loads no pixel node.
vsw sw 0 dc 0

* amplifier nFET: gate vpr, drain vpre, source vs, bulk vss
bgn gn 0 v = v(xdut.vpr) + 1m*v(sw)
bdn dn0 0 v = v(xdut.vpre)
vmn dn0 dn 0
bsn sn 0 v = v(vs)
xsn dn gn sn 0 sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1

* the diode pair's middle node, from a replica carrying the preamp's current (read at vvs)
xr1 n1r n1r vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xr2 n2r n2r n1r n1r sg13_lv_pmos w=2u l=0.5u ng=1 m=1
bir n2r 0 i = i(vvs)

* upper diode pFET: source and well vdd, gate and drain n1
bg1 g1 0 v = v(n1r) + 1m*v(sw)
bd1 d1a 0 v = v(n1r)
vm1 d1 d1a 0
xk1 d1 g1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* lower diode pFET: source and well n1, gate and drain vpre
bs2 s2 0 v = v(n1r)
bg2 g2 0 v = v(xdut.vpre) + 1m*v(sw)
bd2 d2a 0 v = v(xdut.vpre)
vm2 d2 d2a 0
xk2 d2 g2 s2 s2 sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* junction temperature for UT
btk tk 0 v = temper + 273.15

.control
* simulated gain at 0.1 Hz, light modulated
save v(xdut.vpr) v(xdut.vpre)
ac lin 1 0.1 0.1
let gain_sim = -real(v(xdut.vpre)/v(xdut.vpr))
print gain_sim
* slope factors k = UT dln(Id)/dVg at fixed source, drain and bulk; central differences
save i(vmn) i(vm1) i(vm2) v(tk)
dc vsw -1 1 1
let ut = 8.617333e-5*v(tk)[1]
let kn = ut*(ln(i(vmn)[2]) - ln(i(vmn)[0]))/2m
let kp1 = ut*(ln(i(vm1)[0]) - ln(i(vm1)[2]))/2m
let kp2 = ut*(ln(i(vm2)[0]) - ln(i(vm2)[2]))/2m
* two diodes in series: kn (1/kp1 + 1/kp2), which is 2 kn/kp with kp their harmonic mean
let gain_kappa = kn*(1/kp1 + 1/kp2)
print gain_kappa
.endc
.end
