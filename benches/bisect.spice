* Threshold search for a .control block: single steps from a fresh reset, bisected, OFF then ON.
* The deck instantiates the pixel as xdut and steps vlight from 1 to {light_to} at step_at.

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
let bisect_n = 0
let bisect_t_request = 0
let bisect_t_done = 0
let bisect_t_stop = 0
let bisect_t_end = step_at + 20m
let bisect_t_run = step_at + 20.2m
let bisect_v_trip = 0
let bisect_v_reset = 0
let bisect_done = 0
let bisect_move_vsf = 0
let bisect_move_vdiff = 0
let bisect_still_vsf = 0
let bisect_still_vdiff = 0
let bisect_margin = 0
let bisect_shift = 0
let bisect_found = vector(2)*0
let bisect_floor = vector(2)*0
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
    set line = nreq_off_v
    set event = "OFF"
  else
    set line = nreq_on_v
    set event = "ON"
  end

  while bisect_searching
    * trial: reset, step at step_at, stop at the first request or 20 ms after the step
    * A stop condition takes no expression, so the line is watched at 0.5 V, under vdd/2 at
    * every supply. The run is 200 us longer than the window for a late request's handshake.
    let bisect_light = exp((2*bisect_side - 1)*bisect_level/100)
    alterparam light_to = $&bisect_light
    reset
    save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) v(xdut.vdiff) v(xdut.vsf) v(vss) v(light)
    stop when v($line) < 0.5
    stop when time > $&bisect_t_end
    tran 1u $&bisect_t_run 0 10u

    let bisect_n = length(time)
    let bisect_fired = v($line)[bisect_n-1] lt 0.5
    let bisect_t_request = time[bisect_n-1]
    if (not bisect_fired) and (bisect_t_request lt bisect_t_end)
      echo "Error: the $event trial at $&bisect_level % stopped at $&bisect_t_request s, before its window ended"
    end
    if bisect_t_request gt step_at + 10u
      if abs(v(light)[bisect_n-1] - bisect_light) gt 1e-5*bisect_light
        echo "Error: the light does not follow light_to, so no trial is a step of the search"
      end
    end

    * the pixel over the last millisecond before the step
    let trial_vdiff = v(xdut.vdiff) - v(vss)
    let trial_vsf = v(xdut.vsf) - v(vss)
    let trial_still = (time ge step_at - 1m) and (time le step_at)
    let trial_step = floor(mean(time le step_at)*bisect_n + 0.5) - 1
    let trial_held = floor(mean(time le release_at - 10u)*bisect_n + 0.5) - 1
    if bisect_t_request gt step_at
      let bisect_move_vsf = vecmax(trial_vsf*trial_still - 10*(1 - trial_still)) - vecmin(trial_vsf*trial_still + 10*(1 - trial_still))
      let bisect_move_vdiff = vecmax(trial_vdiff*trial_still - 10*(1 - trial_still)) - vecmin(trial_vdiff*trial_still + 10*(1 - trial_still))
      let bisect_still_vsf = max(bisect_still_vsf, bisect_move_vsf)
      let bisect_still_vdiff = max(bisect_still_vdiff, bisect_move_vdiff)
      let bisect_shift = trial_vdiff[trial_step] - trial_vdiff[trial_held]
    end

    * The trip level is vdiff where the line first crosses half the supply, where the bench
    * acknowledges it: a slow comparator near its threshold can be reset before the line reaches
    * the stop's 0.5 V, and vdiff there is already on its way back.
    if bisect_fired
      let trial_index = vector(bisect_n)
      let trial_below = v($line) lt v(vdd_v)/2
      let trial_at = vecmin(trial_index*trial_below + bisect_n*(1 - trial_below))
      let bisect_v_trip = trial_vdiff[trial_at]
      let bisect_v_reset = trial_vdiff[trial_step]
    end

    * handshake: 200 us to acknowledge and release the request, for the reset margin, which the
    * OFF side alone does not give
    if bisect_fired and (bisect_last gt 1)
      delete all
      let bisect_t_done = bisect_t_request + 200u
      stop when time > $&bisect_t_done
      resume
      let bisect_n = length(time)
      let bisect_done = (v($line)[bisect_n-1] gt v(vdd_v)[bisect_n-1]/2) and (v(ack_v)[bisect_n-1] lt v(vdd_v)[bisect_n-1]/2)
      let bisect_t_stop = time[bisect_n-1]
      if bisect_t_stop lt bisect_t_done
        echo "Error: the $event handshake stopped at $&bisect_t_stop s, before its 200 us ended"
      end
    end

    * bracket: the first trial is the ceiling, the second the floor
    if bisect_trial eq 0
      if not bisect_fired
        let bisect_searching = 0
        echo "threshold: no $event request up to 10 %, so the $event threshold is reported as the ceiling"
      end
    end
    if bisect_trial eq 1
      if bisect_fired
        let bisect_floor[bisect_side] = 1
        let bisect_searching = 0
        echo "threshold: $event request at 0.9 %, the floor of the search: a hot pixel, reported as 0 %"
        if bisect_t_request le step_at
          echo "threshold: the $event request came before the step"
        end
      end
    end
    if bisect_fired
      let bisect_hi = bisect_level
      let bisect_found[bisect_side] = 1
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

  * Each side stands alone. No trip up to the ceiling reports the ceiling, a bound that fails a
  * window's upper limit; a trip at the floor reports 0, which fails a lower limit and can only
  * widen a spread.
  let bisect_threshold[bisect_side] = bisect_hi*(1 - bisect_floor[bisect_side])
  let bisect_side = bisect_side + 1
end

* figures
let off_pct = bisect_threshold[0]
print off_pct
if bisect_last gt 1
  let on_pct = bisect_threshold[1]
  print on_pct
end

* Reset margin from the sides that tripped; a side with no trip up to the ceiling lies further
* out than any trip and bounds nothing. A trip at the floor, or a handshake that does not end
* within 200 us, leaves no margin: -1000 mV, which fails the row.
if bisect_last gt 1
  let bisect_margin = 1e6
  if bisect_found[0]
    let bisect_margin = min(bisect_margin, 1000*(bisect_reset[0] - bisect_trip[0]))
  end
  if bisect_found[1]
    let bisect_margin = min(bisect_margin, 1000*(bisect_trip[1] - bisect_reset[1]))
  end
  if (bisect_found[0] and not bisect_finished[0]) or (bisect_found[1] and not bisect_finished[1])
    let bisect_margin = -1000
    echo "threshold: a handshake did not finish within 200 us of its request"
  end
  if bisect_floor[0] or bisect_floor[1]
    let bisect_margin = -1000
  end
  if bisect_margin lt 1e6
    let reset_margin_mv = bisect_margin
    print reset_margin_mv
  end
end

* Before every step vsf holds within 10 uV and vdiff within a tenth of the OFF distance over the
* last millisecond, or the figures above ride on a pixel still settling.
let vsf_still_uv = 1e6*bisect_still_vsf
let vdiff_still_mv = 1e3*bisect_still_vdiff
print vsf_still_uv vdiff_still_mv

* settled level at the step against the level that the closed switch held before the release
let release_shift_mv = 1e3*bisect_shift
print release_shift_mv
if bisect_still_vsf gt 10u
  echo "Error: vsf moved $&vsf_still_uv uV in the last millisecond before a step"
end
if bisect_found[0] and not bisect_floor[0]
  let off_distance_mv = 1000*(bisect_reset[0] - bisect_trip[0])
  print off_distance_mv
  if bisect_still_vdiff gt (bisect_reset[0] - bisect_trip[0])/10
    echo "Error: vdiff moved $&vdiff_still_mv mV in the last millisecond before a step, over a tenth of the OFF distance"
  end
end
