* drift: constant light from the released reset, 100 ms, vdiff and the twin's output
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

* The floating nodes carry a few hundred fA and the residual is a few fA, so the integration
* error at a looser reltol is as large as what we measure: at ff_hot, drift_mv reads 5.0, 6.0,
* 6.6 and 3.8 mV at 1e-3, 3e-4, 1e-4 and 1e-5, and vfl_fa +1.3, +2.1, +2.3 and +0.6 fA.
.options reltol=1e-5 vntol=1e-8

* one unit cap_cmim, 5 um x 5 um, at the corner's capacitance per area and per edge
.csparam c2 = {25*cap_carea + 20*40e-18}

* thermal voltage, for the saturation edges of the twin's output
but ut 0 v = 8.617e-5*(temper + 273.15)

.control
.include drift_window.spice
.endc
.end
