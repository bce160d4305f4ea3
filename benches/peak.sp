* dalo_peak: detector output at a 1.45 Vpp differential tank tone, and its load on each tank node

.param ftone=2.45g
.param atone=0.3625
.param rtank=150

* Supply and parameters read back by the control block
vsupply vdd 0 {vdd}
vpftone pftone 0 {ftone/1g}
vprtank prtank 0 {rtank}

* Tank nodes
* Opposite phases around vdd/2, each through the tank's source impedance of 150 ohm.
vcm cm 0 {vdd/2}
vtonep tonep cm sin(0 {atone} {ftone})
vtonen tonen cm sin(0 {-atone} {ftone})
rtankp tonep tankp {rtank}
rtankn tonen tankn {rtank}

xpeak vdd 0 tankp tankn vpeak dalo_peak

* Estimated wire to the vpeak pin
cwire vpeak 0 5f

.control
set num_threads=1
save vdd vpeak tankp tankn tonep tonen pftone prtank

* The hold capacitor charges within a few periods and droops with 30 ns, so 80 ns settles it.
tran 1p 80n 0 4p
let period = 1e-9/v(pftone)[0]
let late = 80e-9 - 12*period
let early = late - 12*period

* vpeak over the last 12 periods, and its drift from the 12 before
let vpeak_late = -1
let vpeak_early = -1
meas tran vpeak_late avg v(vpeak) from=$&late to=80n
meas tran vpeak_early avg v(vpeak) from=$&early to=$&late
let vsup = v(vdd)[0]
if vpeak_late > 0 and vpeak_late < vsup
  let drift_mv = 1000*abs(vpeak_late - vpeak_early)
  if drift_mv < 2
    let vpeak_v = vpeak_late
    echo "vpeak_v = $&vpeak_v"
  else
    echo "vpeak_v: not settled, $&drift_mv mV between the last two windows"
  end
else
  echo "vpeak_v: no detector output between 0 and vdd"
end

* load on each tank node, from the fundamental of the current through its source impedance
let omega = 2*pi/period
let start = 80e-9 - 49*period
let sine = sin(omega*time)
let cosine = cos(omega*time)
let loads = vector(2)
let node = 0
while node < 2
  if node = 0
    let tank = v(tankp)
    let current = (v(tonep) - v(tankp))/v(prtank)[0]
  else
    let tank = v(tankn)
    let current = (v(tonen) - v(tankn))/v(prtank)[0]
  end
  let in_sin = tank*sine
  let in_cos = tank*cosine
  let current_sin = current*sine
  let current_cos = current*cosine
  let v_sin = 0
  let v_cos = 0
  let i_sin = 0
  let i_cos = 0
  meas tran v_sin integ in_sin from=$&start to=80n
  meas tran v_cos integ in_cos from=$&start to=80n
  meas tran i_sin integ current_sin from=$&start to=80n
  meas tran i_cos integ current_cos from=$&start to=80n
  let loads[node] = -1
  if abs(v_sin) + abs(v_cos) > 0
    let admittance = (i_sin + j(i_cos))/(v_sin + j(v_cos))
    let loads[node] = imag(admittance)/omega*1e15
  end
  let node = node + 1
end
let tankp_input_ff = loads[0]
let tankn_input_ff = loads[1]
if tankp_input_ff > 0
  echo "tankp_input_ff = $&tankp_input_ff"
else
  echo "tankp_input_ff: no capacitive load read"
end
if tankn_input_ff > 0
  echo "tankn_input_ff = $&tankn_input_ff"
else
  echo "tankn_input_ff: no capacitive load read"
end
rusage time
.endc
.end
