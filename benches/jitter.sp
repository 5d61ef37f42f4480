** jitter bench of wake_osc, written by xschem from xschem/jitter_tb.sch via xschem/bench.sh
**.subckt jitter_tb
Vsupply VDD 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 OUT wake_osc
cload OUT 0 10f m=1
**** begin user architecture code


.param vdd=1.2
.param ramp=100u
.csparam ramp={ramp}
.option gmin=1e-18

* Gear integration, as in the tran bench.
.option method=gear

* noise sources
* trrandom draws from the generator that .option seed sets, so a run repeats.
* trnoise does not: ngspice fills its pool at start-up from the process id.
* Held samples of rms a every noise_step have a one-sided density of
* 2 a^2 noise_step at low frequency.
* <jitter sources>
* written by python -m vernal_tick.jitter.sources from .noise of each device at
* tt, 27 C, 1.2 V, density over 20 Hz to 1000 Hz:
* starved NMOS 3.8279e-31 A^2/Hz at VDS 0.962 V, ID 2.4555e-11 A
* switching NMOS 3.2467e-24 A^2/Hz at VDS 0.000 V, ID 5.3908e-21 A
.param noise_step=0.0005
.param noise_starved=1.9565e-14
.param noise_switch=5.6980e-11
.param noise_vdd=1.2
* </jitter sources>
.csparam noise_vdd={noise_vdd}
.csparam supply_set={vdd}

* Each source is a trrandom voltage read as amperes by a current source across
* its device: the starved NMOS and the switching NMOS of every stage. A source
* is on while its stage input is above VDD/2, when the switch conducts, because
* a fixed current across an open switch would drive the foot node without bound.
vnoise_s1 noise_s1 0 dc 0 trrandom(2 {noise_step} 0 {noise_starved} 0)
vnoise_s2 noise_s2 0 dc 0 trrandom(2 {noise_step} 0 {noise_starved} 0)
vnoise_s3 noise_s3 0 dc 0 trrandom(2 {noise_step} 0 {noise_starved} 0)
vnoise_s4 noise_s4 0 dc 0 trrandom(2 {noise_step} 0 {noise_starved} 0)
vnoise_s5 noise_s5 0 dc 0 trrandom(2 {noise_step} 0 {noise_starved} 0)
vnoise_w1 noise_w1 0 dc 0 trrandom(2 {noise_step} 0 {noise_switch} 0)
vnoise_w2 noise_w2 0 dc 0 trrandom(2 {noise_step} 0 {noise_switch} 0)
vnoise_w3 noise_w3 0 dc 0 trrandom(2 {noise_step} 0 {noise_switch} 0)
vnoise_w4 noise_w4 0 dc 0 trrandom(2 {noise_step} 0 {noise_switch} 0)
vnoise_w5 noise_w5 0 dc 0 trrandom(2 {noise_step} 0 {noise_switch} 0)
bnoise_s1 xdut.xring_n1 xdut.xring_x1_foot i=v(noise_s1)*(0.5+0.5*tanh((v(xdut.ring)-0.5*v(VDD))/0.02))
bnoise_s2 xdut.xring_n2 xdut.xring_x2_foot i=v(noise_s2)*(0.5+0.5*tanh((v(xdut.xring_n1)-0.5*v(VDD))/0.02))
bnoise_s3 xdut.xring_n3 xdut.xring_x3_foot i=v(noise_s3)*(0.5+0.5*tanh((v(xdut.xring_n2)-0.5*v(VDD))/0.02))
bnoise_s4 xdut.xring_n4 xdut.xring_x4_foot i=v(noise_s4)*(0.5+0.5*tanh((v(xdut.xring_n3)-0.5*v(VDD))/0.02))
bnoise_s5 xdut.ring xdut.xring_x5_foot i=v(noise_s5)*(0.5+0.5*tanh((v(xdut.xring_n4)-0.5*v(VDD))/0.02))
bnoise_w1 xdut.xring_x1_foot 0 i=v(noise_w1)*(0.5+0.5*tanh((v(xdut.ring)-0.5*v(VDD))/0.02))
bnoise_w2 xdut.xring_x2_foot 0 i=v(noise_w2)*(0.5+0.5*tanh((v(xdut.xring_n1)-0.5*v(VDD))/0.02))
bnoise_w3 xdut.xring_x3_foot 0 i=v(noise_w3)*(0.5+0.5*tanh((v(xdut.xring_n2)-0.5*v(VDD))/0.02))
bnoise_w4 xdut.xring_x4_foot 0 i=v(noise_w4)*(0.5+0.5*tanh((v(xdut.xring_n3)-0.5*v(VDD))/0.02))
bnoise_w5 xdut.xring_x5_foot 0 i=v(noise_w5)*(0.5+0.5*tanh((v(xdut.xring_n4)-0.5*v(VDD))/0.02))

.control
set num_threads=1

* counted periods and the first counted rise
* Rise 1 is the first rise of OUT after it was under 10 % of VDD, since OUT
* follows VDD up the ramp.
let periods      = 100
let first_rise   = 2
let wanted       = first_rise + periods

* run length and step cap
* A cap of 1/1000 of the period left a jitter of 24 ppm with every source at
* zero, and 1/2000 left 10 ppm, against about 80 ppm with the sources on.
let steps        = 2000
let probe_first  = 150u
let probe_span   = 9.6m
let probe_growth = 4
let probe_tries  = 7
let extend_tries = 6

let estimate     = 0
let start_rise   = 0
let tries        = 0
let extensions   = 0
let done         = 0
let sized        = 1

* The amplitudes hold at the supply they were sized at alone. A batch run
* that runs no analysis exits 1, so an operating point stands in.
if abs(supply_set - noise_vdd) gt 1e-6
  let sized = 0
  op
end

* probe for the period
* As in the tran bench: each probe runs from zero to span past the end of
* the ramp and grows until it holds three rises of OUT after start-up.
let span = probe_first
if span lt ramp
  let span = ramp
end
while (const.sized gt 0) and (const.estimate eq 0) and (const.tries lt probe_tries)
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
  destroy all
  let span = span * probe_growth
  if span lt probe_span
    let span = probe_span
  end
end

* counted run
* The step is capped at 1/steps of the estimated period, and the run stops
* half a period after the last counted rise is due and resumes where it
* falls short.
if estimate gt 0
  let target = start_rise + (wanted - 0.5) * estimate
  let step_cap = estimate / steps
  let limit = 4 * target
  stop when time > $&target
  tran $&step_cap $&limit 0 $&step_cap uic
end
while (const.estimate gt 0) and (const.done eq 0) and (const.extensions le extend_tries)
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
  if (found gt 0) and (rises ge wanted)
    let const.done = 1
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
* The period is the time between rises of OUT through VDD/2, and the jitter
* is the sample standard deviation of the counted periods over their mean.
if done gt 0
  let rise_at = vector(periods + 1)
  let k = 0
  while k le periods
    let count = first_rise + k
    meas tran rise_k when v(out)=$&half rise=$&count td=$&low_from > /dev/null
    let rise_at[k] = rise_k
    let k = k + 1
  end
  let lengths = rise_at[1, periods] - rise_at[0, periods - 1]
  let mean_length = mean(lengths)
  let deviation = lengths - mean_length
  let sigma = sqrt(mean(deviation * deviation) * periods / (periods - 1))
  let period_jitter_ppm = 1e6 * sigma / mean_length
  let jitter_periods = periods
  let jitter_freq_hz = 1 / mean_length
  print period_jitter_ppm
  print jitter_periods
  print jitter_freq_hz
else
  if sized gt 0
    echo jitter bench: too few periods on OUT and no figures printed
  else
    echo jitter bench: the sources are sized at another supply and no figures printed
  end
end
.endc


**** end user architecture code
**.ends
.end
