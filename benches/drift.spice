* drift: constant light from the released reset, 100 ms, vdiff and the twin's output
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

* one unit cap_cmim, 4.5 um x 5.5 um, at the corner's capacitance per area and per edge
.csparam c2 = {24.75*cap_carea + 20*40e-18}

* thermal voltage, for the saturation edges of the twin's output
but ut 0 v = 8.617e-5*(temper + 273.15)

.control
.include ground.spice
.include drift_window.spice
.endc
.end
