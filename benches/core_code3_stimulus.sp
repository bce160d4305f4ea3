* pins of the drawn core at code 3 and mid-tune, with its inductor, bias, buffers and peak detector, shared by both modes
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

* blocks around the core
xfeedp tankp landp dalo_feed
xfeedn tankn landn dalo_feed
xinductor landp landn dalo_inductor
xbias vdd 0 iref vbias dalo_bias
xpeak vdd 0 tankp tankn vpeak dalo_peak
xbufferp vdd 0 tankp clkp dalo_buffer
xbuffern vdd 0 tankn clkn dalo_buffer
