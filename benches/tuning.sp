* dalo tuning: frequency of every bank code at five tuning voltages, for the datasheet
.include ../cells/dalo_vco.spice

.include vco_bank_sweep.sp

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
