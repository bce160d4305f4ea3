* pins of the whole VCO at code 3 and mid-tune with div loaded, shared by both top cells
vdd vdd 0 {vdd}
* mid-tune unless --at sets vtune in volts
.param vtune={vdd/2}
vtune tune_src 0 {vtune}
rtune tune_src vtune 1k
* code 3 unless --at sets code, its bits on bank0 to bank2
.param code=3
vbank0 b0_src 0 {vdd*(code - 2*floor(code/2))}
vbank1 b1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbank2 b2_src 0 {vdd*floor(code/4)}
rbank0 b0_src bank0 1k
rbank1 b1_src bank1 1k
rbank2 b2_src bank2 1k

* reference current with the output resistance of a bench mirror
.param iref_bias=60u
iref iref 0 {iref_bias}
rref iref 0 1meg

* counter clock pin and wire
xloadn div_out div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp div_out div vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cwire div 0 3f

.ic v(xvco.tankp)={0.7+0.0005} v(xvco.tankn)={0.7-0.0005}
