* dalo tuning: frequency of every bank code at five tuning voltages, for the datasheet
.include ../cells/dalo_vco.spice

vdd vdd 0 {vdd}
vtune tune_src 0 0
rtune tune_src vtune 1k
vbank0 b0_src 0 0
vbank1 b1_src 0 0
vbank2 b2_src 0 0
rbank0 b0_src bank0 1k
rbank1 b1_src bank1 1k
rbank2 b2_src bank2 1k
iref iref 0 60u
rref iref 0 1meg

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco

* counter clock pin and wire
xloadn div_out div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp div_out div vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwire div 0 3f

.ic v(xvco.tankp)={0.7+0.0005} v(xvco.tankn)={0.7-0.0005}

.control
set num_threads=1
save vdd xvco.tankp xvco.tankn

* supply is made in the constants plot, so that destroy all keeps it
let supply = 0
let failures = 0
op
let supply = v(vdd)
destroy all

let code = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code/2) % 2
  let bit2 = floor(code/4)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  alter vbank0 dc = $&level0
  alter vbank1 dc = $&level1
  alter vbank2 dc = $&level2
  let step = 0
  while step < 5
    let level_tune = step*supply/4
    alter vtune dc = $&level_tune
    tran 2p 28n 0 4p

    * 20 periods from 15 ns, as in the coverage bench
    let vd = v(xvco.tankp) - v(xvco.tankn)
    meas tran tank_first when vd=0 rise=1 td=15n
    meas tran tank_last when vd=0 rise=21 td=15n
    if tank_last > tank_first
      let frequency = 20/(tank_last - tank_first)/1e9
      echo "f_code{$&code}_tune{$&step}_ghz = $&frequency"
    else
      let failures = failures + 1
    end
    destroy all
    let step = step + 1
  end
  let code = code + 1
end
echo "vtune_step_v = $&supply"
if failures > 0
  echo "tuning: $&failures runs gave no frequency"
end
.endc
.end
