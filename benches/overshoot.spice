overshoot: photoreceptor step at iph, +10 % light, overshoot of vpr
.include ../cells/pixel.spice
.include fixture.spice

* +10 % step at 0.1 ms, 10 ns edge
* The step falls inside the fixture's held reset (ack high to 1 ms), so no event kicks vpr.
vlight light 0 pwl(0 1 0.1m 1 0.10001m 1.1)

.control
.include ground.spice
save v(xdut.vpr) v(vss)
* loop settles in about 1 us at 200 pA; 20 ns steps converge
tran 10n 0.3m 0 20n
let vpr = v(xdut.vpr) - v(vss)
* uniform grid, so a masked mean is a time average
linearize vpr
let before = (time ge 0.05m) and (time lt 0.1m)
let after = time ge 0.1m
let settled = time ge 0.25m
let v0 = mean(vpr*before)/mean(before)
let vfin = mean(vpr*settled)/mean(settled)
let vpk = vecmax(vpr*after + v0*(1 - after))
let overshoot_pct = 100*(vpk - vfin)/(vfin - v0)
print overshoot_pct
.endc
.end
