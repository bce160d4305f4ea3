* pins of the whole VCO ramped up in 1 ns with div loaded, shared by both top cells
vdd vdd 0 pwl(0 0 1n {vdd})
vtune tune_src 0 pwl(0 0 1n {vdd/2})
rtune tune_src vtune 1k
vbank0 b0_src 0 pwl(0 0 1n {vdd})
vbank1 b1_src 0 pwl(0 0 1n {vdd})
vbank2 b2_src 0 0
rbank0 b0_src bank0 1k
rbank1 b1_src bank1 1k
rbank2 b2_src bank2 1k
* reference current, ramped with the supply; signoff sim --at iref_bias=... moves it
.param iref_bias=60u
iref iref 0 pwl(0 0 1n {iref_bias})
rref iref 0 1meg

* counter clock pin and wire
xloadn div_out div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp div_out div vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwire div 0 3f

.ic v(xvco.tankp)=0.001 v(xvco.tankn)=0
