* Move of vsf and vdiff over the last millisecond before a step at still_at, for a .control block.
* The deck saves v(xdut.vsf) v(xdut.vdiff) v(vss); vsf moving more than 10 uV fails the run.
let still_in = (time ge still_at - 1m) and (time le still_at)
let still_v = v(xdut.vsf) - v(vss)
let still_vsf_uv = 1e6*(vecmax(still_v*still_in - 10*(1 - still_in)) - vecmin(still_v*still_in + 10*(1 - still_in)))
let still_v = v(xdut.vdiff) - v(vss)
let still_vdiff_mv = 1e3*(vecmax(still_v*still_in - 10*(1 - still_in)) - vecmin(still_v*still_in + 10*(1 - still_in)))
if still_vsf_uv gt 10
  echo "Error: vsf moved $&still_vsf_uv uV in the last millisecond before the step"
end
