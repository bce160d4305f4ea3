* dalo core: drawn core with its inductor and bias at code 3 and mid-tune, tank frequency
.include ../cells/dalo_core.spice
.include ../cells/dalo_inductor.spice
.include ../cells/dalo_feed.spice
.include ../cells/dalo_bias.spice

vdd vdd 0 {vdd}
vtune tune_src 0 {vdd/2}
rtune tune_src vtune 1k
vbank0 b0_src 0 {vdd}
vbank1 b1_src 0 {vdd}
vbank2 b2_src 0 0
rbank0 b0_src bank0 1k
rbank1 b1_src bank1 1k
rbank2 b2_src bank2 1k

* reference current with the output resistance of a bench mirror
iref iref 0 60u
rref iref 0 1meg

xcore vdd 0 tankp tankn vtune bank0 bank1 bank2 iref vbias tail tail dalo_core
xfeedp tankp landp dalo_feed
xfeedn tankn landn dalo_feed
xinductor landp landn dalo_inductor
xbias vdd 0 iref vbias dalo_bias

.ic v(tankp)={0.7+0.0005} v(tankn)={0.7-0.0005}

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save tankp tankn
tran 2p 30n 0 4p

* 24 cycles after 18 ns
let vd = v(tankp) - v(tankn)
let tank_first = 0
let tank_last = 0
let vd_max = 0
let vd_min = 0
meas tran tank_first when vd=0 rise=1 td=18n
meas tran tank_last when vd=0 rise=25 td=18n
meas tran vd_max max vd from=25n to=30n
meas tran vd_min min vd from=25n to=30n

if (tank_last > tank_first) and (vd_max > vd_min)
  let f_tank_ghz = 24e-9/(tank_last - tank_first)
  let swing_vpp = vd_max - vd_min
  echo "f_tank_ghz = $&f_tank_ghz"
  echo "swing_vpp = $&swing_vpp"
else
  echo "core: no steady oscillation found"
end
.endc
.end
