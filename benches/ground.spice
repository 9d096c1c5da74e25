* The simulator's ground at vsf's level, for a .control block before the deck's first transient:
* vsf's level in an operating point with vss at 0 V, by which the fixture's vground moves vss
* down during the first 10 us of every transient that follows; the const plot is current after it.
op
let ground_level = v(xdut.vsf) - v(vss)
alterparam v_ref = $&ground_level
reset
setplot const
