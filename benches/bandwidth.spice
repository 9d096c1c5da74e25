bandwidth: photocurrent to the differencing amplifier's input, .ac in reset
.include ../cells/pixel.spice
.include fixture.spice

* light modulates iph; C1 loads vsf inside diffamp
vlight light 0 dc 1 ac 1

.control
save v(xdut.vsf) v(vss)
ac dec 20 0.1 1e5
let mag = abs(v(xdut.vsf) - v(vss))
let h0 = mag[0]
let rel = mag/h0
meas ac f3db_hz when rel=0.7071068 fall=1

* the curve, into the run's own folder, for the datasheet's plot (make freq)
set wr_vecnames
set wr_singlescale
wrdata response.txt mag rel
.endc
.end
