* dalo_vco: top level of the VCO macro
.subckt dalo_vco vdd vss vtune bank0 bank1 bank2 iref div vpeak

* no tail filter: the tail's drain and the pair's sources are one node
xcore vdd vss tankp tankn vtune bank0 bank1 bank2 iref vbias tail tail dalo_core
xinductor tankp tankn dalo_inductor
xbias vdd vss iref vbias dalo_bias
xpeak vdd vss tankp tankn vpeak dalo_peak

* one buffer on each node keeps the tank symmetric
xbufferp vdd vss tankp clkp dalo_buffer
xbuffern vdd vss tankn clkn dalo_buffer
xprescaler vdd vss clkp div dalo_prescaler

* dummy divider so clkn sees the same load as clkp
xdummy vdd vss clkn dummy_div dalo_prescaler
.ends dalo_vco
