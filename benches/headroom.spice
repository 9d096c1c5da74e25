* headroom: drain-source voltage of the preamplifier nFET at the operating point
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

.control
save v(xdut.vpre) v(vs) v(xdut.vpr)
op
let vds_mv = 1000*(v(xdut.vpre) - v(vs))
print vds_mv
.endc
.end
