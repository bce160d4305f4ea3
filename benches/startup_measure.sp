* start-up time and bank plate voltages of the startup bench, for either top cell

.control
set num_threads=1
save xvco.tankp xvco.tankn bank2 xvco.xcore.b2u0_platep xvco.xcore.b2u0_platen
* A ceiling of 8 ps is 50 points a period at 2.45 GHz. Against 4 ps it moved t_start by
* 0.013 ns at ss_cold and 0.002 ns at tt and took 41 % less CPU (doc/design_notes.md).
tran 2p 55n 0 8p uic

* 0.6 Vpp differential once both polarities have reached 0.3 V
let vd = v(xvco.tankp) - v(xvco.tankn)
meas tran t_pos when vd=0.3 rise=1
meas tran t_neg when vd=-0.3 fall=1
let plate_gd = v(xvco.xcore.b2u0_platep) - v(bank2)
meas tran plate_max max v(xvco.xcore.b2u0_platep)
meas tran plate_min min v(xvco.xcore.b2u0_platep)
meas tran gate_drain_max max plate_gd

if (t_pos > 0) and (t_neg > 0)
  let t_start_ns = 1e9*t_pos
  if t_neg > t_pos
    let t_start_ns = 1e9*t_neg
  end
  echo "t_start_ns = $&t_start_ns"
else
  echo "startup: 0.6 Vpp differential not reached in 55 ns"
end
echo "plate_max_v = $&plate_max"
echo "plate_min_v = $&plate_min"
echo "gate_drain_max_v = $&gate_drain_max"
.endc
