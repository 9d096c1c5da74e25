* Operating point, shot-branch check and contrast scale of the noise decks, for a .control block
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
let sens = abs(v(xdut.vsf) - v(vss))*$i_tot/$i_ph
set sens = "$&sens"
