* dalo supply step: whole VCO at code 3 and fixed vtune, frequency after a 20 mV supply step against static pushing
.include ../cells/dalo_vco.spice
.include vco_code3_stimulus.sp

* The VCO's supply pin sits above the stimulus's vdd by two series sources, so that one deck
* runs the step, the static offset and the quiet reference. vtune and the bank bits stay put,
* as a PLL and the bank's register hold them.
vstatic supply_static vdd dc 0
vstep supply supply_static pwl(0 0 30n 0 30.1n 20m)
xvco supply 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco

* a copy of one tail finger at the tail's gate and drain voltages, as in the main bench
eprobe_gate probe_gate 0 xvco.xmacro.vbias 0 1
eprobe_drain probe_drain 0 xvco.xmacro.tail 0 1
xprobe probe_drain probe_gate supply supply sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=1.45 as=1.45 pd=0.58 ps=0.58

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu

* tail gm and gds at the operating point, 176 fingers
op
let gm = 176*@m.xprobe.msky130_fd_pr__pfet_01v8[gm]
let gds = 176*@m.xprobe.msky130_fd_pr__pfet_01v8[gds]
set opplot = $curplot

* figures of every run are kept in a plot of their own at full precision
setplot new
set keep = $curplot
let step_v = 0.02
let tail_gm = {$opplot}.gm
let tail_gds = {$opplot}.gds

save xvco.tankp xvco.tankn supply xvco.xmacro.vbias xvco.xmacro.tail @m.xprobe.msky130_fd_pr__pfet_01v8[id]

* Four runs from the same operating point share one reading window, 20 to 56 ns after the
* step, so that the amplitude's slow settling cancels between them.
* runs: 1 quiet, 2 step, 3 static offset, 4 reference current 10 % high
foreach run 1 2 3 4
  if $run = 1
    alter @vstep[pwl] = [ 0 0 90n 0 ]
  end
  if $run = 2
    alter @vstep[pwl] = [ 0 0 30n 0 30.1n 0.02 ]
  end
  if $run = 3
    alter @vstep[pwl] = [ 0 0 90n 0 ]
    alter vstatic dc = 0.02
  end
  if $run = 4
    alter vstatic dc = 0
    let iref_high = 1.1*@iref[dc]
    alter iref dc = $&iref_high
  end
  tran 2p 90n 0 4p

  let vd = v(xvco.tankp) - v(xvco.tankn)
  let common_wave = (v(xvco.tankp) + v(xvco.tankn))/2
  let tail_wave = 176e3*abs(@m.xprobe.msky130_fd_pr__pfet_01v8[id])
  let vsg_wave = v(supply) - v(xvco.xmacro.vbias)
  let vsd_wave = v(supply) - v(xvco.xmacro.tail)
  meas tran first when vd=0 rise=1 td=50n
  meas tran last when vd=0 rise=81 td=50n
  meas tran tail_avg avg tail_wave from=50n to=86n
  meas tran vsg_avg avg vsg_wave from=50n to=86n
  meas tran vsd_avg avg vsd_wave from=50n to=86n
  meas tran common_avg avg common_wave from=50n to=86n
  let span = 0
  if last > first
    let span = last - first
  end
  set tranplot = $curplot
  setplot $keep
  let span_{$run} = {$tranplot}.span
  let tail_{$run} = {$tranplot}.tail_avg
  let vsg_{$run} = {$tranplot}.vsg_avg
  let vsd_{$run} = {$tranplot}.vsd_avg
  let common_{$run} = {$tranplot}.common_avg
  destroy $tranplot
end

if (span_1 > 0) and (span_2 > 0) and (span_3 > 0) and (span_4 > 0)
  let f_quiet = 80e-6/span_1
  let f_vco_ghz = f_quiet/1000
  let pushing_fast_mhz_per_v = (80e-6/span_2 - f_quiet)/step_v
  let pushing_static_mhz_per_v = (80e-6/span_3 - f_quiet)/step_v

  * the tail's path: its current per volt of supply times the frequency per mA of tail current
  let tail_fast_ma_per_v = (tail_2 - tail_1)/step_v
  let tail_static_ma_per_v = (tail_3 - tail_1)/step_v
  let f_per_tail_mhz_per_ma = (80e-6/span_4 - f_quiet)/(tail_4 - tail_1)
  let tail_path_fast_mhz_per_v = f_per_tail_mhz_per_ma*tail_fast_ma_per_v
  let tail_path_static_mhz_per_v = f_per_tail_mhz_per_ma*tail_static_ma_per_v
  let rest_fast_mhz_per_v = pushing_fast_mhz_per_v - tail_path_fast_mhz_per_v
  let rest_static_mhz_per_v = pushing_static_mhz_per_v - tail_path_static_mhz_per_v

  * the tail's current through its gate and through its drain
  let gate_fast_ma_per_v = 1e3*tail_gm*(vsg_2 - vsg_1)/step_v
  let drain_fast_ma_per_v = 1e3*tail_gds*(vsd_2 - vsd_1)/step_v
  let gate_static_ma_per_v = 1e3*tail_gm*(vsg_3 - vsg_1)/step_v
  let drain_static_ma_per_v = 1e3*tail_gds*(vsd_3 - vsd_1)/step_v
  let vsg_fast_per_v = (vsg_2 - vsg_1)/step_v
  let vsg_static_per_v = (vsg_3 - vsg_1)/step_v
  let common_fast_per_v = (common_2 - common_1)/step_v
  let common_static_per_v = (common_3 - common_1)/step_v

  echo "f_vco_ghz = $&f_vco_ghz"
  echo "pushing_fast_mhz_per_v = $&pushing_fast_mhz_per_v"
  echo "pushing_static_mhz_per_v = $&pushing_static_mhz_per_v"
  echo "tail_ma = $&tail_1"
  echo "f_per_tail_mhz_per_ma = $&f_per_tail_mhz_per_ma"
  echo "tail_fast_ma_per_v = $&tail_fast_ma_per_v"
  echo "tail_static_ma_per_v = $&tail_static_ma_per_v"
  echo "tail_path_fast_mhz_per_v = $&tail_path_fast_mhz_per_v"
  echo "tail_path_static_mhz_per_v = $&tail_path_static_mhz_per_v"
  echo "rest_fast_mhz_per_v = $&rest_fast_mhz_per_v"
  echo "rest_static_mhz_per_v = $&rest_static_mhz_per_v"
  echo "gate_fast_ma_per_v = $&gate_fast_ma_per_v"
  echo "drain_fast_ma_per_v = $&drain_fast_ma_per_v"
  echo "gate_static_ma_per_v = $&gate_static_ma_per_v"
  echo "drain_static_ma_per_v = $&drain_static_ma_per_v"
  echo "vsg_fast_per_v = $&vsg_fast_per_v"
  echo "vsg_static_per_v = $&vsg_static_per_v"
  echo "common_fast_per_v = $&common_fast_per_v"
  echo "common_static_per_v = $&common_static_per_v"
else
  echo "supply_step: a run found no steady oscillation in its window"
end
.endc
.end
