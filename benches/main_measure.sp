* probes and measurements of the main bench, for either top cell
* The deck copies bit 2's off plates onto platep and platen, whose names differ by extraction.

* a copy of one tail finger, held at the tail's gate and drain voltages
* Device names do not survive extraction, so the tail's own V_dsat cannot be read. The
* copy loads nothing, because its terminals follow the core's nodes through buffers.
eprobe_gate probe_gate 0 xvco.xmacro.vbias 0 1
eprobe_drain probe_drain 0 xvco.xmacro.tail 0 1
xprobe probe_drain probe_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=1.45 as=1.45 pd=0.58 ps=0.58

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu

op

* V_dsat of one tail finger at the tail's own terminal voltages
let vdsat_tail = @m.xprobe.msky130_fd_pr__pfet_01v8[vdsat]
echo "vdsat_tail_v = $&vdsat_tail"

save vdd xvco.tankp xvco.tankn xvco.xmacro.tail div vpeak bank2 platep platen
save @m.xprobe.msky130_fd_pr__pfet_01v8[id]
tran 2p 66n 0 4p

let vd = v(xvco.tankp) - v(xvco.tankn)
let half = vecmax(v(vdd))/2
* tank over 64 cycles and divider over 4 periods, both after 20 ns
* The divider's first period after 20 ns is left out. Its delay is still settling there,
* and at ss_cold with the tail filter that period came out 44 ps long.
* The run goes on to 66 ns so that the fifth period after that ends at the slow corner.
meas tran tank_first when vd=0 rise=1 td=20n
meas tran tank_last when vd=0 rise=65 td=20n
meas tran div_first when v(div)=half rise=2 td=20n
meas tran div_last when v(div)=half rise=6 td=20n
meas tran vd_max max vd from=50n to=60n
meas tran vd_min min vd from=50n to=60n
meas tran vpeak_avg avg v(vpeak) from=50n to=60n

* tail headroom over the last steady cycles
let vsd_tail_wave = v(vdd) - v(xvco.xmacro.tail)
meas tran vsd_tail_min min vsd_tail_wave from=50n to=60n
meas tran top_avg avg v(xvco.xmacro.tail) from=50n to=60n

* core power, from the probe finger times the tail's 176 fingers, and the diode's iref
let probe_id = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[id])
meas tran probe_id_avg avg probe_id from=50n to=60n
let tail_ma = 176e3*probe_id_avg
let core_mw = (tail_ma + 1e3*@iref[dc])*vecmax(v(vdd))

* off plates of bit 2 and their switch gate-drain voltage
let plate_gd = v(platep) - v(bank2)
meas tran plate_max max v(platep) from=10n to=60n
meas tran plate_min min v(platep) from=10n to=60n
meas tran gate_drain_max max plate_gd from=10n to=60n

if (tank_last > tank_first) and (div_last > div_first)
  let t_tank = (tank_last - tank_first)/64
  let t_div = (div_last - div_first)/4
  let f_vco_ghz = 1e-9/t_tank
  let divide_ratio = t_div/t_tank
  let swing_vpp = vd_max - vd_min
  echo "f_vco_ghz = $&f_vco_ghz"
  echo "divide_ratio = $&divide_ratio"
  echo "swing_vpp = $&swing_vpp"
  echo "vpeak_v = $&vpeak_avg"
  let tail_margin_v = vsd_tail_min - op1.vdsat_tail
  echo "vsd_tail_min_v = $&vsd_tail_min"
  echo "top_avg_v = $&top_avg"
  echo "tail_margin_v = $&tail_margin_v"
  echo "tail_ma = $&tail_ma"
  echo "core_mw = $&core_mw"
  echo "plate_max_v = $&plate_max"
  echo "plate_min_v = $&plate_min"
  echo "gate_drain_max_v = $&gate_drain_max"
else
  echo "main: no steady oscillation or division found"
end
.endc
