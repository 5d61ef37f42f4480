** ring bench of wake_osc_schmitt, written by xschem from xschem/ring_tb.sch via xschem/bench.sh, block under test swapped, breakpoints added at the edges of OUT
**.subckt ring_tb
Vsupply VDD 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 OUT wake_osc_schmitt
cload OUT 0 10f m=1
* source of the breakpoints at the edges of OUT, on a node of its own
Vbreaks breaks 0 pwl(0 0 1k 0)
**** begin user architecture code


.param vdd=1.2
.param ramp=100u
.csparam ramp={ramp}
.option gmin=1e-18
.option method=gear

.control
set num_threads=1

* counted periods of the buffer input node (ring)
let periods      = 8

* run length and step cap
let steps        = 2000
let probe_first  = 150u
let probe_span   = 9.6m
let probe_growth = 4
let probe_tries  = 7
let extend_tries = 6

* breakpoints at the edges of OUT
* The second counted run places a breakpoint every 1/edge_split of the step
* cap from edge_reach of a period before each edge of OUT in the window to
* edge_reach after it. The first run can place an edge up to two steps from
* where the second finds it, and the snap takes a small part of a period.
let edge_reach   = 0.002
let edge_split   = 16
let refined      = 0

* A node that swings less than this share of VDD is taken as stopped, so
* that solver noise about a DC point is never counted as periods.
let least_swing  = 0.05

* A rise through mid opens a ring period only if the node has been under arm
* (this share of its swing above its lowest level) since the last one opened,
* because a Schmitt buffer kicks its input back across mid as OUT switches.
let arm_share    = 0.25

let estimate     = 0
let start_at     = 0
let tries        = 0
let extensions   = 0
let done         = 0
let wanted       = periods + 1

* The mid-level is the mean of the node's lowest and highest levels after
* the ramp, and rises through it are counted on the vectors before any meas
* asks for them, as in the tran bench. from is rounded to the six digits of
* $&name before it is used, so that meas and the counts start together.
* Each rise is tested for a dip under arm over the span since the rise before
* it, since a dip any earlier would have opened a period at that rise. Span
* ends are rounded the same way, and a span that rounds to nothing holds no dip.

* probe for the period
* Each probe runs from zero to span past the end of the ramp, with the spans
* of the tran bench, and holds its levels over the second half of that span.
* It grows until that half holds three rises of the node that open periods.
* They are sought back from the last rise, so that a fast ring costs only a
* few meas. The estimate is the last period, or the mean of the last two
* where one is under half the other, because a kick under arm opens a short
* period and a long one in turn.
let span = probe_first
if span lt ramp
  let span = ramp
end
while (const.estimate eq 0) and (const.tries lt probe_tries)
  let const.tries = const.tries + 1
  let probe = ramp + span
  let step_cap = probe / steps
  tran $&step_cap $&probe 0 $&step_cap uic

  let n = length(time)
  let supply = v(vdd)[n - 1]
  let from = ramp + 0.5 * (probe - ramp)
  let from = $&from
  meas tran node_low min v(xdut.ring) from=$&from to=$&probe > /dev/null
  meas tran node_high max v(xdut.ring) from=$&from to=$&probe > /dev/null
  let mid = 0.5 * (node_low + node_high)
  let arm = node_low + arm_share * (node_high - node_low)
  let earlier = v(xdut.ring)[0, n - 2]
  let later = v(xdut.ring)[1, n - 1]
  let since = time[0, n - 2]
  let rises = floor(mean((earlier lt mid) and (later ge mid) and (since ge from)) * (n - 1) + 0.5)

  if ((node_high - node_low) ge least_swing * supply) and (rises ge 3)
    let armed = 0
    let k = rises
    while (k ge 1) and (armed lt 3)
      meas tran rise_at when v(xdut.ring)=$&mid rise=$&k td=$&from > /dev/null
      let span_to = $&rise_at
      let span_from = from
      if k gt 1
        let previous = k - 1
        meas tran rise_before when v(xdut.ring)=$&mid rise=$&previous td=$&from > /dev/null
        let span_from = $&rise_before
      end
      let dip = node_high
      if span_to gt span_from
        meas tran dip min v(xdut.ring) from=$&span_from to=$&span_to > /dev/null
      end
      if dip lt arm
        let armed = armed + 1
        if armed eq 1
          let rise_last = rise_at
        end
        if armed eq 2
          let rise_before_last = rise_at
        end
        if armed eq 3
          let rise_third_last = rise_at
        end
      end
      let k = k - 1
    end
    if armed ge 3
      let period_last = rise_last - rise_before_last
      let period_before = rise_before_last - rise_third_last
      let const.estimate = period_last
      if (period_last lt 0.5 * period_before) or (period_before lt 0.5 * period_last)
        let const.estimate = 0.5 * (period_last + period_before)
      end
      let const.start_at = rise_last
    end
  end
  destroy all
  let span = span * probe_growth
  if span lt probe_span
    let span = probe_span
  end
end

* counted run
* The window opens half a period after the last rise that the probe found,
* and the run stops half a period after the last counted rise is due.
if estimate gt 0
  let step_cap = estimate / steps
  let from = start_at + 0.5 * estimate
  let from = $&from
  let target = from + (wanted + 0.5) * estimate
  let limit = 4 * target
  stop when time > $&target
  tran $&step_cap $&limit 0 $&step_cap uic
end
while (const.estimate gt 0) and (const.done eq 0) and (const.extensions le extend_tries)
  let n = length(time)
  let supply = v(vdd)[n - 1]
  let stop_at = time[n - 1]
  meas tran node_low min v(xdut.ring) from=$&from to=$&stop_at > /dev/null
  meas tran node_high max v(xdut.ring) from=$&from to=$&stop_at > /dev/null
  let mid = 0.5 * (node_low + node_high)
  let arm = node_low + arm_share * (node_high - node_low)
  let earlier = v(xdut.ring)[0, n - 2]
  let later = v(xdut.ring)[1, n - 1]
  let since = time[0, n - 2]
  let rises = floor(mean((earlier lt mid) and (later ge mid) and (since ge from)) * (n - 1) + 0.5)
  let swings = (node_high - node_low) ge least_swing * supply

  * rises that open periods, and OUT rises between them
  let half = 0.5 * supply
  let out_earlier = v(out)[0, n - 2]
  let out_later = v(out)[1, n - 1]
  let out_rises = (out_earlier lt half) and (out_later ge half)
  let armed = 0
  let least = 0
  let greatest = 0
  let span_from = from
  let k = 1
  while (swings gt 0) and (k le rises) and (armed lt wanted)
    meas tran rise_at when v(xdut.ring)=$&mid rise=$&k td=$&from > /dev/null
    let span_to = $&rise_at
    let dip = node_high
    if span_to gt span_from
      meas tran dip min v(xdut.ring) from=$&span_from to=$&span_to > /dev/null
    end
    if dip lt arm
      let armed = armed + 1
      if armed eq 1
        let rise_first = rise_at
      else
        let edges = floor(mean(out_rises and (since ge bound) and (since lt rise_at)) * (n - 1) + 0.5)
        if (armed eq 2) or (edges lt least)
          let least = edges
        end
        if (armed eq 2) or (edges gt greatest)
          let greatest = edges
        end
      end
      let bound = rise_at
    end
    let span_from = span_to
    let k = k + 1
  end

  if armed ge wanted
    let const.done = 1
    * edges of OUT near the window
    * Edges up to edge_reach of a period outside the window are taken too,
    * because OUT falls just after each rise of the node and the window opens
    * and closes at such rises.
    let near_from = rise_first - edge_reach * estimate
    if near_from lt from
      let near_from = from
    end
    let near_to = bound + edge_reach * estimate
    let out_falls = (out_earlier gt half) and (out_later le half)
    let rises_skipped = floor(mean(out_rises and (since ge from) and (since lt near_from)) * (n - 1) + 0.5)
    let rises_near = floor(mean(out_rises and (since ge near_from) and (since lt near_to)) * (n - 1) + 0.5)
    let falls_skipped = floor(mean(out_falls and (since ge from) and (since lt near_from)) * (n - 1) + 0.5)
    let falls_near = floor(mean(out_falls and (since ge near_from) and (since lt near_to)) * (n - 1) + 0.5)
    if (const.refined eq 0) and ((rises_near + falls_near) gt 0)
      * Each list ends in a time past every edge, so that the merge below
      * never reads past the end of a list.
      let rise_times = unitvec(rises_near + 1) * (near_to + estimate)
      let j = 0
      while j lt rises_near
        let k = rises_skipped + j + 1
        meas tran edge_at when v(out)=$&half rise=$&k td=$&from > /dev/null
        let rise_times[j] = edge_at
        let j = j + 1
      end
      let fall_times = unitvec(falls_near + 1) * (near_to + estimate)
      let j = 0
      while j lt falls_near
        let k = falls_skipped + j + 1
        meas tran edge_at when v(out)=$&half fall=$&k td=$&from > /dev/null
        let fall_times[j] = edge_at
        let j = j + 1
      end

      * rises and falls in time order
      let edges = vector(rises_near + falls_near)
      let next_rise = 0
      let next_fall = 0
      let j = 0
      while j lt length(edges)
        if rise_times[next_rise] lt fall_times[next_fall]
          let edges[j] = rise_times[next_rise]
          let next_rise = next_rise + 1
        else
          let edges[j] = fall_times[next_fall]
          let next_fall = next_fall + 1
        end
        let j = j + 1
      end

      * breakpoints around each edge
      * Windows that overlap give each time once, because pwl times must rise.
      let grain = step_cap / edge_split
      let reach = edge_reach * estimate
      let marks = floor(2 * reach / grain + 0.5) + 1
      let corners = vector(2 * marks * length(edges))
      let count = 0
      let last = 0
      let j = 0
      while j lt length(edges)
        let m = 0
        while m lt marks
          let at = edges[j] - reach + m * grain
          if at gt last
            let corners[2 * count] = at
            let corners[2 * count + 1] = 0
            let last = at
            let count = count + 1
          end
          let m = m + 1
        end
        let j = j + 1
      end
      let breaks = corners[0, 2 * count - 1]
      alter @vbreaks[pwl] = breaks
      echo ring bench: counted run made again with $&count breakpoints at the edges of OUT

      * second counted run
      let const.refined = 1
      let const.done = 0
      let stop_at = time[n - 1]
      delete all
      stop when time > $&stop_at
      destroy all
      tran $&step_cap $&limit 0 $&step_cap uic
    end
  else
    let const.extensions = const.extensions + 1
    if time[n - 1] ge 0.999 * limit
      let const.extensions = extend_tries + 1
    end
    if const.extensions le extend_tries
      let more = 1
      if swings gt 0
        let more = wanted - armed + 1
      end
      let const.target = time[n - 1] + more * estimate
      delete all
      stop when time > $&const.target
      resume
    end
  end
end

* figures
if done gt 0
  let rise_final = bound
  let window = rise_final - rise_first
  let ring_freq_hz = periods / window

  meas tran charge integ i(vsupply) from=$&rise_first to=$&rise_final > /dev/null
  let ring_power_nw = -1e9 * charge * supply / window

  * The node's levels are its extremes, not settled levels as on OUT, because
  * it falls for most of each period and the buffer trip is set against the
  * lowest level it reaches just before it rises.
  meas tran ring_low_v min v(xdut.ring) from=$&rise_first to=$&rise_final > /dev/null
  meas tran ring_high_v max v(xdut.ring) from=$&rise_first to=$&rise_final > /dev/null

  print ring_freq_hz
  print ring_power_nw
  print ring_low_v
  print ring_high_v

  * OUT rises per ring period
  let edges_per_period = least
  print edges_per_period
  let edges_per_period = greatest
  print edges_per_period
else
  echo ring bench: the buffer input node did not oscillate and no figures were printed
end
.endc


**** end user architecture code
**.ends
.end
