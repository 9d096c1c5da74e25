* Sources of the noise decks: light, the photodiode's shot noise and the bias-line holds
vlight light 0 dc 1 ac 1

* Shot noise of the photodiode (iph plus dark current), which the fixture's B-sources lack:
* a resistor's thermal noise at a node of its own, turned into a current into pd by a B-source.
* v(nz) is 0 at DC, so the branch moves no operating point; its density is set to sqrt(2 q I).
.param rnz = 1meg
rnz nz 0 {rnz}
bnz pd vss i = v(nz)*sqrt(2*1.602177e-19*({iph} + 1f*pwr(2, (temper - 25)/8))/(4*1.380649e-23*(temper + 273.15)*{rnz}))
* check copy of the branch into a noiseless 1 ohm
bck nck 0 i = v(nz)*sqrt(2*1.602177e-19*({iph} + 1f*pwr(2, (temper - 25)/8))/(4*1.380649e-23*(temper + 273.15)*{rnz}))
rck nck 0 1 noisy=0
* photodiode current at the operating point, for the check and the contrast scale
bitot itot 0 v = {iph} + 1f*pwr(2, (temper - 25)/8)
biph iphv 0 v = {iph}

* Bias lines held by noiseless sources for the last pass, which leaves out the masters' noise.
* The 1 ohm links open to 1 Tohm in the first passes; the sources take the lines' own levels first.
vhpr hpr vss dc 0
rhpr vb_pr hpr 1e12 noisy=0
vhcas hcas vss dc 0
rhcas vcas hcas 1e12 noisy=0
vhsf hsf vss dc 0
rhsf vb_sf hsf 1e12 noisy=0
