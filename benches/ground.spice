* The simulator's ground at vsf's own level, for a .control block before the deck's first
* transient: an operating point with vss at the corner's estimate, then vss moved to vsf's own
* level below ground.
op
let ground_level = v(xdut.vsf) - v(vss)
alterparam v_ref = $&ground_level
reset
