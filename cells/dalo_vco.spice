* dalo_vco: top level of the VCO macro
.subckt dalo_vco vdd vss vtune bank0 bank1 bank2 iref div vpeak

xcore vdd vss tankp tankn vtune bank0 bank1 bank2 vbias dalo_core
xinductor tankp tankn dalo_inductor
xbias vdd vss iref vbias dalo_bias
xpeak vdd vss tankp tankn vpeak dalo_peak

* one buffer on each node keeps the tank symmetric
xbufferp vdd vss tankp clkp dalo_buffer
xbuffern vdd vss tankn clkn dalo_buffer
xprescaler vdd vss clkp div dalo_prescaler

* dummy divider so clkn sees the same load as clkp
xdummy vdd vss clkn dummy_div dalo_prescaler

* estimated tank wiring, 0.25 pF a node until the core is drawn
xwirep tankp vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xwiren tankn vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
.ends dalo_vco
