* Threshold search for a .control block: single steps from a fresh reset, bisected, OFF then ON.
* The deck instantiates the pixel as xdut and steps vlight from 1 to {light_to} at 2 ms.

* search state
* It lives in the const plot, so it outlasts each trial's own plot, and its names carry a
* prefix because a node of the same name in a trial's plot would hide it.
setplot const
let bisect_side = 0
let bisect_lo = 0.9
let bisect_hi = 10
let bisect_level = 10
let bisect_trial = 0
let bisect_searching = 1
let bisect_light = 1
let bisect_fired = 0
let bisect_t_request = 0
let bisect_t_done = 0
let bisect_v_trip = 0
let bisect_v_reset = 0
let bisect_done = 0
let bisect_found = vector(2)*0
let bisect_trip = vector(2)*0
let bisect_reset = vector(2)*0
let bisect_finished = vector(2)*0
let bisect_threshold = vector(2)*0

* a deck that sets bisect_sides = 1 searches the OFF side alone, and leaves out the handshakes
if $?bisect_sides
  let bisect_last = $bisect_sides
else
  let bisect_last = 2
end

while bisect_side lt bisect_last
  let bisect_lo = 0.9
  let bisect_hi = 10
  let bisect_level = 10
  let bisect_trial = 0
  let bisect_searching = 1
  if bisect_side eq 0
    set line = nreq_off
    set event = "OFF"
  else
    set line = nreq_on
    set event = "ON"
  end

  while bisect_searching
    * trial: reset, step at 2 ms, stop at the first request or at 22 ms
    * A stop condition takes no expression, so the line is watched at 0.5 V, under vdd/2 at
    * every supply. The run is 200 us longer than the window for a late request's handshake.
    let bisect_light = exp((2*bisect_side - 1)*bisect_level/100)
    alterparam light_to = $&bisect_light
    reset
    save v(vdd) v(ack) v(nreq_on) v(nreq_off) v(xdut.vdiff) v(light)
    stop when v($line) < 0.5
    stop when time > 22m
    tran 1u 22.2m 0 10u

    let bisect_fired = v($line)[length(time)-1] lt 0.5
    if time[length(time)-1] gt 2.01m
      if abs(v(light)[length(time)-1] - bisect_light) gt 1e-5*bisect_light
        echo "Error: the light does not follow light_to, so no trial is a step of the search"
      end
    end

    * handshake: 200 us to acknowledge and release the request, for the reset margin, which the
    * OFF side alone does not give
    if bisect_fired and (bisect_last gt 1)
      let bisect_t_request = time[length(time)-1]
      let bisect_v_trip = v(xdut.vdiff)[length(time)-1]
      let bisect_v_reset = v(xdut.vdiff)[floor(mean(time le 2m)*length(time) + 0.5) - 1]
      delete all
      let bisect_t_done = bisect_t_request + 200u
      stop when time > $&bisect_t_done
      resume
      let bisect_done = (v($line)[length(time)-1] gt v(vdd)[length(time)-1]/2) and (v(ack)[length(time)-1] lt v(vdd)[length(time)-1]/2)
    end

    * bracket
    if bisect_trial eq 0
      if bisect_fired
        let bisect_found[bisect_side] = 1
      else
        let bisect_searching = 0
        echo "Error: no $event request up to 10 %, so no $event threshold"
      end
    end
    if bisect_trial eq 1
      if bisect_fired
        let bisect_found[bisect_side] = 0
        let bisect_searching = 0
        echo "Error: $event request at 0.9 %, the bottom of the search, so no $event threshold"
        if bisect_t_request lt 2m
          echo "The $event request came before the step."
        end
      end
    end
    if bisect_fired
      let bisect_hi = bisect_level
      let bisect_trip[bisect_side] = bisect_v_trip
      let bisect_reset[bisect_side] = bisect_v_reset
      let bisect_finished[bisect_side] = bisect_done
    else
      let bisect_lo = bisect_level
    end
    if bisect_trial gt 0
      if bisect_hi - bisect_lo le 0.05
        let bisect_searching = 0
      end
    end

    let bisect_trial = bisect_trial + 1
    if bisect_trial eq 1
      let bisect_level = 0.9
    else
      let bisect_level = (bisect_lo + bisect_hi)/2
    end
  end

  let bisect_threshold[bisect_side] = bisect_hi
  let bisect_side = bisect_side + 1
end

* figures
if bisect_found[0]
  let off_pct = bisect_threshold[0]
  print off_pct
end
if bisect_found[1]
  let on_pct = bisect_threshold[1]
  print on_pct
end
if bisect_found[0] and bisect_found[1]
  let reset_margin_mv = 1000*min(bisect_reset[0] - bisect_trip[0], bisect_trip[1] - bisect_reset[1])
  if not (bisect_finished[0] and bisect_finished[1])
    let reset_margin_mv = -1000
    echo "A handshake did not finish within 200 us of its request."
  end
  print reset_margin_mv
end
