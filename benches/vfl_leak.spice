* vfl_leak: net current into the floating node at the reset level, from the drift of vdiff, + toward ON
.include ../cells/pixel.spice
.include fixture.spice

* C2, one unit cap_cmim of 4 um x 4 um, at the corner's capacitance per area and per edge
.options reltol=1e-5
.csparam c2 = {16*cap_carea + 16*40e-18}

vlight light 0 dc 1

.control
save v(xdut.vdiff)
tran 1u 4m 0 10u
meas tran v_first find v(xdut.vdiff) at=2m
meas tran v_last find v(xdut.vdiff) at=4m
* a current into vfl lowers vdiff, which is the OFF direction
let vfl_fa = 1e15*c2*(v_last - v_first)/2m
print vfl_fa
.endc
.end
