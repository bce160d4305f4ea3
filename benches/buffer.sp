* dalo_buffer: start-up from the tank tone, idle divider, self-bias loop gain, supply current
* signoff supplies dalo_buffer with its core from cells/dalo_buffer.spice. Including that file
* here as well would define dalo_buffer_core twice.
.include ../cells/dalo_prescaler.spice

.param ftone=2.45g
.param atone=0.68
.param rtank=150

* Supplies
* The buffers and dividers ramp from 0 in 1 ns, each buffer on its own source so its
* current is read alone. The loop-gain copy sits on a steady supply for its operating point.
vtone_buffer vdd_tone 0 pwl(0 0 1n {vdd})
vtone_divider vdd_tone_div 0 pwl(0 0 1n {vdd})
vidle_buffer vdd_idle 0 pwl(0 0 1n {vdd})
vidle_divider vdd_idle_div 0 pwl(0 0 1n {vdd})
vloop vdd_loop 0 {vdd}

* Parameters read back by the control block
vpvdd pvdd 0 {vdd}
vpftone pftone 0 {ftone/1g}
vprtank prtank 0 {rtank}

* Tank node
* Common mode follows the supply at vdd/2, and the tank source impedance is 150 ohm.
vcm_tone cm_tone 0 pwl(0 0 1n {vdd/2})
vtank tank_tone cm_tone sin(0 {atone} {ftone})
rtank_tone tank_tone in_tone {rtank}
vcm_idle cm_idle 0 pwl(0 0 1n {vdd/2})
rtank_idle cm_idle in_idle {rtank}
vcm_loop cm_loop 0 {vdd/2}
rtank_loop cm_loop in_loop {rtank}

* Buffers with their dividers
xtone vdd_tone 0 in_tone out_tone dalo_buffer
xtone_div vdd_tone_div 0 out_tone div_tone dalo_prescaler
xidle vdd_idle 0 in_idle out_idle dalo_buffer
xidle_div vdd_idle_div 0 out_idle div_idle dalo_prescaler

* Estimated wire from the buffer to the divider clock pin
cwire_tone out_tone 0 2f
cwire_idle out_idle 0 2f

* Loop-gain copy
* The buffer core with the loop opened between the first inverter's drain and the
* feedback resistor, where a voltage and a current are injected in turn (Tian's method).
* Both sources are zero at DC, so the operating point is that of the closed loop.
xloop vdd_loop 0 in_loop out_loop drain_loop feedback_loop dalo_buffer_core
vinject feedback_loop drain_loop dc 0 ac 0
iinject 0 drain_loop dc 0 ac 0
xloop_div vdd_loop 0 out_loop div_loop dalo_prescaler
cwire_loop out_loop 0 2f

.control
set num_threads=1

* Self-bias loop gain
alter vinject acmag=1
ac dec 40 1meg 100g
let vdrain_v = v(drain_loop)
let vfeedback_v = v(feedback_loop)
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1meg 100g
let gain_v = -ac1.vdrain_v/ac1.vfeedback_v
let ifeedback = i(vinject)
let gain_i = -(ifeedback+1)/ifeedback
let loop = (gain_v*gain_i-1)/(gain_v+gain_i+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop_dc_db = loop_db[0]
echo "loop_gain_dc_db = $&loop_dc_db"
if loop_dc_db > 0
  let f_unity = -1
  meas ac f_unity when loop_db=0 fall=1
  if f_unity > 0
    let deg_unity = 1000
    meas ac deg_unity find loop_deg at=f_unity
    if deg_unity < 1000
      let phase_margin_deg = 180 + deg_unity
      let f_unity_mhz = f_unity/1e6
      echo "loop_unity_mhz = $&f_unity_mhz"
      echo "phase_margin_deg = $&phase_margin_deg"
    else
      echo "phase_margin_deg: no phase read at the unity-gain frequency"
    end
  else
    echo "phase_margin_deg: loop gain does not fall through unity below 100 GHz"
  end
else
  echo "phase_margin_deg: loop gain below unity at DC"
end

* Start-up and idle transient
save out_tone div_tone out_idle div_idle tank_tone in_tone vtone_buffer#branch pvdd pftone prtank
tran 1p 40n 0 4p
let vsup = v(pvdd)[0]
let period = 1e-9/v(pftone)[0]
let high = 0.9*vsup
let low = 0.1*vsup
let half = 0.5*vsup

* start-up: first of five consecutive full swings, each a rise through 90 percent and a
* fall through 10 percent, and rises no more than 1.5 periods apart
let searched = 0
let first = -1
let previous = -1
let swings = 0
let broken = 0
while swings < 5
  let rise = -1
  meas tran rise when v(out_tone)=$&high rise=1 td=$&searched
  if rise < 0
    let broken = 1
    break
  end
  if swings > 0 and rise - previous > 1.5*period
    let swings = 0
  end
  if swings = 0
    let first = rise
  end
  let fall = -1
  meas tran fall when v(out_tone)=$&low fall=1 td=$&rise
  if fall < 0
    let broken = 1
    break
  end
  if fall - rise > period
    let swings = 0
  else
    let swings = swings + 1
  end
  let previous = rise
  let searched = fall
end
if broken = 0
  let t_start_ns = first*1e9
  echo "t_start_ns = $&t_start_ns"
else
  echo "t_start_ns: fewer than five consecutive full swings in 40 ns"
end

* idle: rising edges of the divider output once the ramp has settled
* Edges are counted on the waveform itself, because a counting loop of .meas would end
* on a failed measure.
let above = v(div_idle) gt half
let late = time ge 10e-9
let points = length(above)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let edges = mean(rising*late[1,points-1])*(points-1)
echo "idle_div_edges = $&edges"
let idle_out_v = v(out_idle)[length(v(out_idle))-1]
echo "idle_out_v = $&idle_out_v"

* division of the buffered tone, from rising edges of the divider output after 10 ns
* The divider's first edges come from its power-up state, not from the clock.
let edge_first = -1
let edge_last = -1
meas tran edge_first when v(div_tone)=half rise=1 td=10n
meas tran edge_last when v(div_tone)=half rise=4 td=10n
if edge_first > 0 and edge_last > edge_first
  let divide_ratio = (edge_last - edge_first)/period/3
  echo "divide_ratio = $&divide_ratio"
else
  echo "divide_ratio: fewer than four divider edges with the tone after 10 ns"
end

* duty cycle at the divider clock over the same window as the current
let clock_high = v(out_tone) gt half
let duty = -1
meas tran duty avg clock_high from=20n to=40n
if duty > 0
  let duty_pct = 100*duty
  echo "duty_pct = $&duty_pct"
else
  echo "duty_pct: no duty cycle read"
end

* input capacitance and parallel resistance at the tone, from the fundamental of the
* current through the tank impedance over the same window
let omega = 2*pi/period
let current_in = (v(tank_tone) - v(in_tone))/v(prtank)[0]
let in_sin = v(in_tone)*sin(omega*time)
let in_cos = v(in_tone)*cos(omega*time)
let current_sin = current_in*sin(omega*time)
let current_cos = current_in*cos(omega*time)
let v_sin = 0
let v_cos = 0
let i_sin = 0
let i_cos = 0
meas tran v_sin integ in_sin from=20n to=40n
meas tran v_cos integ in_cos from=20n to=40n
meas tran i_sin integ current_sin from=20n to=40n
meas tran i_cos integ current_cos from=20n to=40n
if v_sin > 0 and i_cos > 0
  let admittance = (i_sin + j(i_cos))/(v_sin + j(v_cos))
  let input_ff = imag(admittance)/omega*1e15
  let input_kohm = 1/real(admittance)/1e3
  echo "input_ff = $&input_ff"
  echo "input_kohm = $&input_kohm"
else
  echo "input_ff: no input current read"
end

* buffer supply current with the tone, over exactly 49 tone periods
let current = 0
meas tran current avg vtone_buffer#branch from=20n to=40n
let supply_ma = -1000*current
if supply_ma > 0
  echo "supply_ma = $&supply_ma"
else
  echo "supply_ma: no current read"
end
rusage time
.endc
.end
