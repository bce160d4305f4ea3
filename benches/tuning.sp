* dalo tuning: frequency of one bank code on a 0.1 V grid of vtune, for the datasheet
.include ../cells/dalo_vco.spice

* bank code from the parameter, bit 0 first
.param code=3
vbank0 b0_src 0 {vdd*(code - 2*floor(code/2))}
vbank1 b1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbank2 b2_src 0 {vdd*floor(code/4)}
rbank0 b0_src bank0 1k
rbank1 b1_src bank1 1k
rbank2 b2_src bank2 1k
vcode code_level 0 {code}
rcode code_level 0 1meg

* vtune in 0.1 V steps of 15 ns, held at vdd above it
* The 1 kohm source and the varactors' channel settle within 2 ns, so each step is read
* over its last 5.5 ns, which holds ten periods down to 2.0 GHz.
vtune tune_src 0 pwl(0 0 20n 0 20.5n {min(0.1, vdd)} 35n {min(0.1, vdd)} 35.5n {min(0.2, vdd)}
+ 50n {min(0.2, vdd)} 50.5n {min(0.3, vdd)} 65n {min(0.3, vdd)} 65.5n {min(0.4, vdd)}
+ 80n {min(0.4, vdd)} 80.5n {min(0.5, vdd)} 95n {min(0.5, vdd)} 95.5n {min(0.6, vdd)}
+ 110n {min(0.6, vdd)} 110.5n {min(0.7, vdd)} 125n {min(0.7, vdd)} 125.5n {min(0.8, vdd)}
+ 140n {min(0.8, vdd)} 140.5n {min(0.9, vdd)} 155n {min(0.9, vdd)} 155.5n {min(1.0, vdd)}
+ 170n {min(1.0, vdd)} 170.5n {min(1.1, vdd)} 185n {min(1.1, vdd)} 185.5n {min(1.2, vdd)}
+ 200n {min(1.2, vdd)} 200.5n {min(1.3, vdd)} 215n {min(1.3, vdd)} 215.5n {min(1.4, vdd)}
+ 230n {min(1.4, vdd)} 230.5n {min(1.5, vdd)} 245n {min(1.5, vdd)} 245.5n {min(1.6, vdd)}
+ 260n {min(1.6, vdd)} 260.5n {min(1.7, vdd)} 275n {min(1.7, vdd)} 275.5n {min(1.8, vdd)}
+ 290n {min(1.8, vdd)} 290.5n {min(1.9, vdd)} 305n {min(1.9, vdd)} 305.5n {min(2.0, vdd)}
+ 320n {min(2.0, vdd)})
rtune tune_src vtune 1k

vdd vdd 0 {vdd}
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
save vdd vtune code_level xvco.tankp xvco.tankn

* supply and code are made in the constants plot, so that destroy all keeps them
let supply = 0
let code = 0
op
let supply = v(vdd)
let code = v(code_level)
destroy all

* steps up to the supply, 20 ns for the first and 15 ns for each after
let steps = floor(supply*10 + 1e-6)
let stop = 20n + steps*15n
tran 2p $&stop 0 4p

let vd = v(xvco.tankp) - v(xvco.tankn)
let failures = 0
let step = 0
while step <= steps
  let t_look = 20n + step*15n - 5.5n
  let tank_first = 0
  let tank_last = 0
  meas tran tank_first when vd=0 rise=1 td=$&t_look
  meas tran tank_last when vd=0 rise=11 td=$&t_look
  meas tran tune_level avg v(vtune) from=$&t_look to=$&tank_last
  if (tank_last > tank_first) and (tank_last < t_look + 5.5n)
    let frequency = 10/(tank_last - tank_first)/1e9
    echo "f_code{$&code}_tune{$&step}_ghz = $&frequency"
    echo "vtune_code{$&code}_tune{$&step}_v = $&tune_level"
  else
    let failures = failures + 1
  end
  let step = step + 1
end
echo "vtune_steps = $&steps"
if failures > 0
  echo "tuning: $&failures steps gave no frequency"
end
.endc
.end
