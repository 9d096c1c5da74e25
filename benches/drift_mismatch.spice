* drift_mismatch: the drift bench on mismatch samples, at the benches' own tolerance
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

* The samples spread by several mV, so the 1 to 2 mV that reltol = 1e-3 costs here (ff, 70 C,
* 1.08 V: 1.5 mV nominal against 2.3 mV at 1e-5) does not change the verdict, and each sample
* runs in seconds instead of minutes.
.options reltol=1e-3 vntol=1e-8

* one unit cap_cmim, 5 um x 5 um, at the corner's capacitance per area and per edge
.csparam c2 = {25*cap_carea + 20*40e-18}

* thermal voltage, for the saturation edges of the twin's output
but ut 0 v = 8.617e-5*(temper + 273.15)

.control
.include drift_window.spice
.endc
.end
