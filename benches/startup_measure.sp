* start-up time, tail and bank plate voltages of the startup bench, for either top cell

* a copy of one tail finger at the tail's gate and drain voltages, as in the main bench
* In a mismatch run the copy draws its own sample, a few percent of the tail's current.
eprobe_gate probe_gate 0 xvco.xmacro.vbias 0 1
eprobe_drain probe_drain 0 xvco.xmacro.tail 0 1
xprobe probe_drain probe_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=1.45 as=1.45 pd=0.58 ps=0.58
.csparam sample_run={MC_MM_SWITCH}

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save xvco.tankp xvco.tankn bank2 xvco.xmacro.xcore.b2u0_platep xvco.xmacro.xcore.b2u0_platen
save vdd xvco.xmacro.tail xvco.xmacro.vbias @m.xprobe.msky130_fd_pr__pfet_01v8[id]
* A ceiling of 8 ps is 50 points a period at 2.45 GHz. Against 4 ps it moved t_start by
* 0.013 ns at ss_cold and 0.002 ns at tt and took 41 % less CPU (doc/design_notes.md).
* A mismatch sample is read for its start-up time alone, which no sample has taken past 10 ns,
* so it stops at 25 ns. A sample that has not started by then gives no value and fails its row.
if sample_run > 0
  set stop = 25n
  set marks = ( 5 10 )
else
  set stop = 55n
  set marks = ( 5 10 20 40 )
end
tran 2p $stop 0 8p uic

* 0.6 Vpp differential once both polarities have reached 0.3 V
let vd = v(xvco.tankp) - v(xvco.tankn)
meas tran t_pos when vd=0.3 rise=1
meas tran t_neg when vd=-0.3 fall=1
let plate_gd = v(xvco.xmacro.xcore.b2u0_platep) - v(bank2)
meas tran plate_max max v(xvco.xmacro.xcore.b2u0_platep)
meas tran plate_min min v(xvco.xmacro.xcore.b2u0_platep)
meas tran gate_drain_max max plate_gd

* tail current (176 fingers), its V_SD and its V_SG over 1 ns around 5, 10, 20 and 40 ns,
* a sample's around 5 and 10 ns
let tail_ma_wave = 176e3*abs(@m.xprobe.msky130_fd_pr__pfet_01v8[id])
let tail_vsd_wave = v(vdd) - v(xvco.xmacro.tail)
let tail_vsg_wave = v(vdd) - v(xvco.xmacro.vbias)
foreach at $marks
  let from = ($at - 0.5)*1e-9
  let to = ($at + 0.5)*1e-9
  meas tran tail_ma_{$at}ns avg tail_ma_wave from=$&from to=$&to
  meas tran tail_vsd_{$at}ns avg tail_vsd_wave from=$&from to=$&to
  meas tran tail_vsg_{$at}ns avg tail_vsg_wave from=$&from to=$&to
end

if (t_pos > 0) and (t_neg > 0)
  let t_start_ns = 1e9*t_pos
  if t_neg > t_pos
    let t_start_ns = 1e9*t_neg
  end
  echo "t_start_ns = $&t_start_ns"
else
  echo "startup: 0.6 Vpp differential not reached in $stop"
end
echo "plate_max_v = $&plate_max"
echo "plate_min_v = $&plate_min"
echo "gate_drain_max_v = $&gate_drain_max"
foreach at $marks
  let value = tail_ma_{$at}ns
  echo "tail_ma_{$at}ns = $&value"
  let value = tail_vsd_{$at}ns
  echo "tail_vsd_{$at}ns_v = $&value"
  let value = tail_vsg_{$at}ns
  echo "tail_vsg_{$at}ns_v = $&value"
end
.endc
