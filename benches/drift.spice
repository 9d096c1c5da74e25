* drift: constant light from the released reset, 100 ms, vdiff and the twin's output
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

* The floating nodes carry a few hundred fA and the residual is a few fA, so the integration
* error at the benches' reltol of 1e-3 is as large as what we measure (ff, 70 C, 1.08 V: 1.5 mV
* at 1e-3, 3.1 mV at 1e-4, 2.3 mV at 1e-5). 1e-5 takes over 20 minutes at ff_hot.
.options reltol=1e-4 vntol=1e-8

* one unit cap_cmim, 5 um x 5 um, at the corner's capacitance per area and per edge
.csparam c2 = {25*cap_carea + 20*40e-18}

* thermal voltage, for the saturation edges of the twin's output
but ut 0 v = 8.617e-5*(temper + 273.15)

.control
.include drift_window.spice
.endc
.end
