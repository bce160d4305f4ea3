* charge pulses and the ISF read from them, for either mode

.param period=0.41n
.param ipulse=0
.param shift=0
.param spacing={period*floor(8n/period + 0.5) + period/32}

* 1 runs the bench's own checks too (half pulses, a zero pulse), 0 the +1 % and -1 % pulses alone
.param isf_checks=1
vchecks checks_level 0 {isf_checks}

* charge pulses, each 3 ps of charge time, advancing T/32 in phase from one to the next
iinj 0 tankp pulse(0 {ipulse} {20n + shift} 1p 1p 2p {spacing} 32)

.ic v(tankp)={0.7+0.0005} v(tankn)={0.7-0.0005}

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save tankp tankn
let checks = @vchecks[dc]
let period_value = 0
let q_max = 0
let fraction = 0*vector(6)
let crossing = 0*vector(198)
let anchor = 0*vector(33)
let pulse_phase = 0*vector(32)

* period and node charge from a settled run
* The pulses start at 20 ns, but the period is read from 30 ns on, because in the tuning
* window it still lengthens by about 0.03 % after 20 ns, and 19 periods a step turn that
* into a fifth of the cycle without a pulse.
* A 2 ps ceiling moved the ratio by 0.0003 at tt against 1 ps and halved the bench's time.
tran 1p 40n 0 2p
let vd = v(tankp) - v(tankn)
meas tran first when vd=0 rise=1 td=30n
meas tran last when vd=0 rise=21 td=30n
meas tran high max v(tankp) from=30n to=40n
meas tran low min v(tankp) from=30n to=40n
let period_measured = (last - first)/20
let inductance_node = 1n
let capacitance_node = period_measured^2/(4*pi^2*inductance_node)
let amplitude_node = (high - low)/2
let q_max = capacitance_node*amplitude_node
let period_value = period_measured
alterparam period = $&period_value
destroy all

* runs: reference, +1 %, -1 %, +0.5 %, -0.5 % and a zero pulse whose edges move by T/4
let fraction[1] = 0.01
let fraction[2] = -0.01
let fraction[3] = 0.005
let fraction[4] = -0.005
let first_pulse = 20n
let spacing_value = period_value*floor(8n/period_value + 0.5) + period_value/32
* The checks take three of the six runs. Where a row reads only the ratio (the +-10 %
* reference currents), they are left out to save about 5 CPU-minutes a current.
let runs = 3
if checks > 0.5
  let runs = 6
end
* each run stops a few periods after the last crossing that the last reading takes
let stop_value = first_pulse + 32*spacing_value + 2n
let run = 0
while run < runs
  let current_value = fraction[run]*q_max/3p
  alterparam ipulse = $&current_value
  let shift_value = 0
  if run = 5
    let shift_value = period_value/4
  end
  alterparam shift = $&shift_value
  reset
  * The pulse runs take a 3 ps ceiling. Against 2 ps it moved the ratio by 0.001 at tt, within
  * the 0.0013 that the zero pulse reads.
  tran 1p $&stop_value 0 3p
  let vd = v(tankp) - v(tankn)

  * phase after each pulse, and once before the first, from four rising and four falling
  * crossings 5.5 ns after the pulse
  * Their mean is used because one crossing read alone moves by about 10 fs when the time
  * grid shifts around it. Every run searches from a quarter period ahead of the
  * reference's first rising crossing, so no crossing lies near a search start and none can
  * slip by a period.
  * Each crossing is read as a delay from a start rounded to 1 ps, because meas keeps seven
  * digits, which is 100 fs for an absolute time beyond 100 ns. The start then passes
  * through the substitution unchanged.
  let k = 0
  while k < 33
    if run = 0
      let t_look = first_pulse + (k - 1)*spacing_value + 5.5n
      meas tran rising_time when vd=0 rise=1 td=$&t_look
      let anchor[k] = rising_time
    end

    * Each pulse's phase is read from the reference's rising crossing before its centre,
    * because the tail bias is still settling and the period shortens over the run, so the
    * pulses do not land at even steps of T/32.
    if (run = 0) and (k < 32)
      let centre = first_pulse + k*spacing_value + 2p
      let t_before = floor((centre - period_value)*1e12)*1e-12
      meas tran before_delay trig at=$&t_before targ vd val=0 rise=1 td=$&t_before
      let fraction_of_period = (centre - t_before - before_delay)/period_value
      let pulse_phase[k] = 2*pi*(fraction_of_period - floor(fraction_of_period))
    end

    let t_start = floor((anchor[k] - period_value/4)*1e12)*1e-12
    let total = 0
    let edge = 1
    while edge < 5
      meas tran rising_delay trig at=$&t_start targ vd val=0 rise=$&edge td=$&t_start
      meas tran falling_delay trig at=$&t_start targ vd val=0 fall=$&edge td=$&t_start
      let total = total + 2*t_start + rising_delay + falling_delay
      let edge = edge + 1
    end
    let crossing[run*33 + k] = total/8
    let k = k + 1
  end
  destroy all
  let run = run + 1
end

* phase step of each pulse against the reference, in radians
let two_pi = 2*pi
let gamma_one = 0*vector(32)
let gamma_half = 0*vector(32)
let gamma_zero = 0*vector(32)
let k = 0
while k < 32
  let ref_before = crossing[k]
  let ref_after = crossing[k + 1]
  let step_plus = (crossing[33 + k + 1] - ref_after) - (crossing[33 + k] - ref_before)
  let step_minus = (crossing[66 + k + 1] - ref_after) - (crossing[66 + k] - ref_before)
  let step_plus_half = (crossing[99 + k + 1] - ref_after) - (crossing[99 + k] - ref_before)
  let step_minus_half = (crossing[132 + k + 1] - ref_after) - (crossing[132 + k] - ref_before)
  let step_zero = (crossing[165 + k + 1] - ref_after) - (crossing[165 + k] - ref_before)
  * a later crossing is a phase lag, so the sign is turned round
  let gamma_one[k] = -two_pi/period_value*(step_plus - step_minus)/2/0.01
  let gamma_half[k] = -two_pi/period_value*(step_plus_half - step_minus_half)/2/0.005
  let gamma_zero[k] = -two_pi/period_value*step_zero/0.01
  let k = k + 1
end

* trapezoid weights on the circle, from the gaps to the nearest phase on either side
* The phases span a little more than a period, so the last pulses fall between the first.
let weight = 0*vector(32)
let phase_span = 0
let k = 0
while k < 32
  let ahead = pulse_phase - pulse_phase[k]
  let ahead = ahead - two_pi*floor(ahead/two_pi)
  let ahead[k] = two_pi
  let gap_after = vecmin(ahead)
  let ahead[k] = 0
  let gap_before = two_pi - vecmax(ahead)
  let weight[k] = (gap_after + gap_before)/2
  if k < 31
    let advance = pulse_phase[k + 1] - pulse_phase[k]
    let phase_span = phase_span + advance - two_pi*floor(advance/two_pi)
  end
  let k = k + 1
end

let dc_one = mean(weight*gamma_one)*32/two_pi
let rms_one = sqrt(mean(weight*gamma_one^2)*32/two_pi)
let dc_half = mean(weight*gamma_half)*32/two_pi
let rms_half = sqrt(mean(weight*gamma_half^2)*32/two_pi)
let gamma_dc_over_rms = abs(dc_one)/rms_one
let ratio_half_pulse = abs(dc_half)/(rms_half + 1e-30)
let gamma_zero_max = vecmax(abs(gamma_zero))
let ratio_difference = abs(gamma_dc_over_rms - ratio_half_pulse)
let q_max_pc = q_max*1e12
let period_ps = period_value*1e12

if (rms_one > 0.05) and ((rms_half > 0.05) or (checks < 0.5))
  echo "period_ps = $&period_ps"
  echo "q_max_pc = $&q_max_pc"
  echo "phase_span_rad = $&phase_span"
  echo "gamma_rms = $&rms_one"
  echo "gamma_dc = $&dc_one"
  echo "gamma_dc_over_rms = $&gamma_dc_over_rms"
  if checks > 0.5
    echo "gamma_dc_over_rms_half_pulse = $&ratio_half_pulse"
    echo "gamma_zero_pulse_max = $&gamma_zero_max"
    echo "gamma_ratio_difference = $&ratio_difference"
  end
else
  echo "isf: phase steps too small to read, gamma_rms $&rms_one half $&rms_half"
end
.endc
