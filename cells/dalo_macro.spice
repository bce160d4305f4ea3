* dalo_macro: the drawn VCO macro, everything of dalo_vco but the tank inductor
.subckt dalo_macro vdd vss vtune bank0 bank1 bank2 iref div vpeak lp ln

* no tail filter: the tail's drain and the pair's sources are one node
xcore vdd vss lp ln vtune bank0 bank1 bank2 iref vbias tail tail dalo_core
xbias vdd vss iref vbias dalo_bias
xpeak vdd vss lp ln vpeak dalo_peak

* one buffer on each node keeps the tank symmetric
xbufferp vdd vss lp clkp dalo_buffer
xbuffern vdd vss ln clkn dalo_buffer
xprescaler vdd vss clkp div dalo_prescaler

* dummy divider so clkn sees the same load as clkp
xdummy vdd vss clkn dummy_div dalo_prescaler
.ends dalo_macro
