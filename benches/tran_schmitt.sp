** tran bench of wake_osc_schmitt, written by xschem from xschem/tran_tb.sch via xschem/bench.sh, block under test swapped, breakpoints added at the edges of OUT
**.subckt tran_tb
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

* Gear integration, because the trapezoidal rule rang on OUT's first rise at
* ff, 0 C, 1.8 V with a step of 1/2000 of the period and the ringing crossed
* VDD/2 twice more, so eight periods were counted where seven had passed.
.option method=gear

.control
set num_threads=1

* counted periods and the first counted rise
* Rise 1 is the first rise of OUT after it was under 10 % of VDD, since OUT
* follows VDD up the ramp.
let periods      = 8
let first_rise   = 2

* run length and step cap
let steps        = 2000
let run_periods  = 16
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

* A ring that runs while OUT stays put gives no figures. Probing stops once
* the buffer input (ring) has risen through its own mid-level ring_enough
* times over the second half of a probe while OUT has risen fewer than three
* times, because longer probes of a fast ring cost minutes and find nothing.
let ring_enough  = 10
let least_swing  = 0.05

let estimate     = 0
let start_rise   = 0
let tries        = 0
let extensions   = 0
let done         = 0
let wanted       = first_rise + periods

* Values that must outlive a run are kept in the const plot, because every
* tran opens a plot of its own. Edges are counted on the vectors before any
* meas asks for them, because a meas that finds nothing voids the run in
* signoff. meas output goes to /dev/null so that only the figures print.
* $&name expands to six digits, so low_from is rounded the same way before
* the vectors are counted from it, and meas and the counts start together.

* probe for the period
* Each probe runs from zero to span past the end of the ramp, caps its step
* at 1/steps of its whole length, and grows until it holds three rises of OUT
* after start-up. The first span is short, because a fast ring fills a long
* probe with thousands of periods, and the retries start from probe_span,
* because every probe costs at least steps points. No span is shorter than
* the ramp, whose length already sets the step cap.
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
  let low = 0.1 * supply
  let half = 0.5 * supply
  let earlier = v(out)[0, n - 2]
  let later = v(out)[1, n - 1]
  let since = time[0, n - 2]
  meas tran out_at_ramp find v(out) at=$&ramp > /dev/null
  let found = out_at_ramp lt low
  let low_from = ramp
  let falls = floor(mean((earlier gt low) and (later le low) and (since ge ramp)) * (n - 1) + 0.5)
  if (found eq 0) and (falls gt 0)
    meas tran low_at when v(out)=$&low fall=1 td=$&ramp > /dev/null
    let low_from = $&low_at
    let found = 1
  end
  let rises = floor(mean((earlier lt half) and (later ge half) and (since ge low_from)) * (n - 1) + 0.5)

  if (found gt 0) and (rises ge 3)
    let before_last = rises - 1
    meas tran rise_one when v(out)=$&half rise=1 td=$&low_from > /dev/null
    meas tran rise_before when v(out)=$&half rise=$&before_last td=$&low_from > /dev/null
    meas tran rise_last when v(out)=$&half rise=$&rises td=$&low_from > /dev/null
    let const.estimate = rise_last - rise_before
    let const.start_rise = rise_one
  end

  let ring_from = ramp + 0.5 * (probe - ramp)
  meas tran ring_low min v(xdut.ring) from=$&ring_from to=$&probe > /dev/null
  meas tran ring_high max v(xdut.ring) from=$&ring_from to=$&probe > /dev/null
  let ring_mid = 0.5 * (ring_low + ring_high)
  let ring_earlier = v(xdut.ring)[0, n - 2]
  let ring_later = v(xdut.ring)[1, n - 1]
  let ring_rises = floor(mean((ring_earlier lt ring_mid) and (ring_later ge ring_mid) and (since ge ring_from)) * (n - 1) + 0.5)
  if (const.estimate eq 0) and ((ring_high - ring_low) ge least_swing * supply) and (ring_rises ge ring_enough)
    let const.tries = probe_tries
  end
  destroy all
  let span = span * probe_growth
  if span lt probe_span
    let span = probe_span
  end
end

* counted run
* The step is capped at 1/steps of the estimated period. The run stops half a
* period after the last counted rise is due, and resumes where it falls short.
* Where the run would end more than run_periods periods from zero, the cap is
* 1/steps of a run_periods share of the run instead, because the cap holds
* from zero and a slow ramp or a ring far faster than its ramp would then take
* minutes. A window that opens within a few periods of the ramp keeps the
* full cap.
if estimate gt 0
  let target = start_rise + (wanted - 0.5) * estimate
  let step_cap = estimate / steps
  if target gt run_periods * estimate
    let step_cap = target / (run_periods * steps)
  end
  let limit = 4 * target
  stop when time > $&target
  tran $&step_cap $&limit 0 $&step_cap uic
end
while (const.estimate gt 0) and (const.done eq 0) and (const.extensions le extend_tries)
  let n = length(time)
  let supply = v(vdd)[n - 1]
  let low = 0.1 * supply
  let half = 0.5 * supply
  let top = 0.9 * supply
  let earlier = v(out)[0, n - 2]
  let later = v(out)[1, n - 1]
  let since = time[0, n - 2]
  meas tran out_at_ramp find v(out) at=$&ramp > /dev/null
  let found = out_at_ramp lt low
  let low_from = ramp
  let falls = floor(mean((earlier gt low) and (later le low) and (since ge ramp)) * (n - 1) + 0.5)
  if (found eq 0) and (falls gt 0)
    meas tran low_at when v(out)=$&low fall=1 td=$&ramp > /dev/null
    let low_from = $&low_at
    let found = 1
  end
  let rises = floor(mean((earlier lt half) and (later ge half) and (since ge low_from)) * (n - 1) + 0.5)
  let drops = floor(mean((earlier gt half) and (later le half) and (since ge low_from)) * (n - 1) + 0.5)
  let starts = floor(mean((earlier lt top) and (later ge top) and (since ge low_from)) * (n - 1) + 0.5)

  if (found gt 0) and (rises ge wanted) and (drops ge wanted) and (starts gt 0)
    let const.done = 1
    if const.refined eq 0
      * edges of OUT in the window
      let edges = vector(2 * periods + 1)
      let j = 0
      let k = first_rise
      while k le wanted
        meas tran edge_at when v(out)=$&half rise=$&k td=$&low_from > /dev/null
        let edges[j] = edge_at
        let j = j + 1
        if k lt wanted
          meas tran edge_at when v(out)=$&half fall=$&k td=$&low_from > /dev/null
          let edges[j] = edge_at
          let j = j + 1
        end
        let k = k + 1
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
      echo tran bench: counted run made again with $&count breakpoints at the edges of OUT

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
      if rises lt wanted
        let more = wanted - rises + 1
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
  meas tran rise_first when v(out)=$&half rise=$&first_rise td=$&low_from > /dev/null
  meas tran rise_final when v(out)=$&half rise=$&wanted td=$&low_from > /dev/null
  let window = rise_final - rise_first
  let freq_hz = periods / window

  meas tran charge integ i(vsupply) from=$&rise_first to=$&rise_final > /dev/null
  let power_nw = -1e9 * charge * supply / window

  * duty and settled levels
  * VOH is the least level of OUT over the middle half of every high phase in
  * the window and VOL the greatest over the middle half of every low phase,
  * so that an overshoot at an edge cannot pass a sagging level.
  let high_share = 0
  let settled_high = supply
  let settled_low = 0
  let k = first_rise
  while k lt wanted
    let following = k + 1
    meas tran rise_k when v(out)=$&half rise=$&k td=$&low_from > /dev/null
    meas tran fall_k when v(out)=$&half fall=$&k td=$&low_from > /dev/null
    meas tran rise_next when v(out)=$&half rise=$&following td=$&low_from > /dev/null
    let high_share = high_share + (fall_k - rise_k) / (rise_next - rise_k)

    let middle_from = rise_k + 0.25 * (fall_k - rise_k)
    let middle_to = rise_k + 0.75 * (fall_k - rise_k)
    meas tran high_least min v(out) from=$&middle_from to=$&middle_to > /dev/null
    let middle_from = fall_k + 0.25 * (rise_next - fall_k)
    let middle_to = fall_k + 0.75 * (rise_next - fall_k)
    meas tran low_greatest max v(out) from=$&middle_from to=$&middle_to > /dev/null
    if (k eq first_rise) or (high_least lt settled_high)
      let settled_high = high_least
    end
    if (k eq first_rise) or (low_greatest gt settled_low)
      let settled_low = low_greatest
    end
    let k = k + 1
  end
  let duty_pct = 100 * high_share / periods
  let vol_pct = 100 * settled_low / supply
  let voh_pct = 100 * settled_high / supply

  meas tran start_edge when v(out)=$&top rise=1 td=$&low_from > /dev/null
  let start_periods = (start_edge - ramp) * freq_hz

  print freq_hz
  print power_nw
  print vol_pct
  print voh_pct
  print duty_pct
  print start_periods

  * OUT rises per ring period
  * A rise of the buffer input through its mid-level opens a ring period only
  * if the node has been under arm since the last one opened, because a
  * Schmitt buffer kicks its input through the gate capacitance as OUT switches.
  let from = $&rise_first
  let until = $&rise_final
  meas tran ring_low min v(xdut.ring) from=$&from to=$&until > /dev/null
  meas tran ring_high max v(xdut.ring) from=$&from to=$&until > /dev/null
  let ring_mid = 0.5 * (ring_low + ring_high)
  let ring_mid = $&ring_mid
  let ring_arm = ring_low + 0.25 * (ring_high - ring_low)
  let ring_earlier = v(xdut.ring)[0, n - 2]
  let ring_later = v(xdut.ring)[1, n - 1]
  let ring_rises = 0
  if (ring_high - ring_low) ge least_swing * supply
    let ring_rises = floor(mean((ring_earlier lt ring_mid) and (ring_later ge ring_mid) and (since ge from) and (since lt until)) * (n - 1) + 0.5)
  end
  let out_rises = (earlier lt half) and (later ge half)

  let bounds = 0
  let armed_from = from
  let least = 0
  let greatest = 0
  let k = 1
  while k le ring_rises
    meas tran ring_rise when v(xdut.ring)=$&ring_mid rise=$&k td=$&from > /dev/null
    let rise_at = $&ring_rise
    meas tran ring_dip min v(xdut.ring) from=$&armed_from to=$&rise_at > /dev/null
    if ring_dip lt ring_arm
      if bounds gt 0
        let edges = floor(mean(out_rises and (since ge bound) and (since lt ring_rise)) * (n - 1) + 0.5)
        if (bounds eq 1) or (edges lt least)
          let least = edges
        end
        if (bounds eq 1) or (edges gt greatest)
          let greatest = edges
        end
      end
      let bound = ring_rise
      let armed_from = rise_at
      let bounds = bounds + 1
    end
    let k = k + 1
  end

  if bounds ge 2
    let edges_per_period = least
    print edges_per_period
    let edges_per_period = greatest
    print edges_per_period
  else
    echo tran bench: the buffer input node gave no whole period in the window and edges_per_period was not printed
  end
else
  echo tran bench: too few edges on OUT and no figures printed
end
.endc


**** end user architecture code
**.ends
.end
