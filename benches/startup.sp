* dalo startup: whole VCO from a 1 ns supply ramp and a 1 mV differential start
.include ../cells/dalo_vco.spice

* supply, pins and reference all come up with the same 1 ns ramp
vdd vdd 0 pwl(0 0 1n {vdd})
vtune tune_src 0 pwl(0 0 1n {vdd/2})
rtune tune_src vtune 1k
vbank0 b0_src 0 pwl(0 0 1n {vdd})
vbank1 b1_src 0 pwl(0 0 1n {vdd})
vbank2 b2_src 0 0
rbank0 b0_src bank0 1k
rbank1 b1_src bank1 1k
rbank2 b2_src bank2 1k
iref iref 0 pwl(0 0 1n 60u)
rref iref 0 1meg

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco

* counter clock pin and wire
xloadn div_out div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp div_out div vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwire div 0 3f

.ic v(xvco.tankp)=0.001 v(xvco.tankn)=0

.control
set num_threads=1
save xvco.tankp xvco.tankn bank2 xvco.xcore.b2u0_platep xvco.xcore.b2u0_platen
tran 2p 55n 0 4p uic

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
.end
