* Turn-on count of both switches
* Sourced from a deck's control block with the vectors gate1, gate2 and store and the scalars window_start,
* window_end, cycle_origin and cycles set. It leaves ons, with ons[cycles * side + cycle] for side 0 (MN1) and 1 (MN2)
* and input cycles of 5 ms counted from cycle_origin.
.control

* Count rises with hysteresis
* A gate still falling through mid-rail when its drain snaps up is lifted a few tens of mV by the switch's own
* gate-drain capacitance, which is no new turn-on. A gate therefore counts once it rises above half of store, and
* again only after it has fallen below a quarter. Each rise above half is taken in turn, and it counts if a point
* below a quarter lies between it and the rise before. Running sums are trapezoids of integ over the point index,
* which are exact on 0/1 vectors.
let npoints = length(time)
let index = vector(npoints)
let inside = (time ge window_start) * (time lt window_end)
let inside_next = inside[1,npoints-1]
let time_next = time[1,npoints-1]
let ons = vector(2 * cycles) * 0
let side = 0
while side < 2
  * Start from a gate that never rises, so that a missing vector counts nothing rather than the other gate
  let gate = 0 * time - 1
  if side eq 0
    let gate = gate1
  else
    let gate = gate2
  end
  let high = gate gt store / 2
  let low = gate lt store / 4
  let rise = high[1,npoints-1] * (1 - high[0,npoints-2])
  setscale index
  let low_sum = integ(low)
  let rise_sum = integ(rise)
  setscale time
  let low_sum = low_sum + (low[0] + low) / 2
  let low_next = low_sum[1,npoints-1]
  let rise_sum = rise_sum + (rise[0] + rise) / 2 + high[0]
  let rises = rise_sum[npoints-2]
  let ons[cycles * side] = high[0] * inside[0]
  let lows_before = -1
  let rank = 1
  while rank < rises + 0.5
    let pick = rise * (abs(rise_sum - rank) lt 0.5)
    let lows = vecmax(pick * low_next)
    if (lows gt lows_before + 0.5) * (vecmax(pick * inside_next) gt 0.5)
      let cycle = floor((vecmax(pick * time_next) - cycle_origin) / 5m)
      let ons[cycles * side + cycle] = ons[cycles * side + cycle] + 1
    end
    let lows_before = lows
    let rank = rank + 1
  end
  let side = side + 1
end
.endc
