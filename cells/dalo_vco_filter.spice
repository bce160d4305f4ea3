* dalo_vco_filter: the VCO with the tail second-harmonic filter, at schematic level only
.subckt dalo_vco_filter vdd vss vtune bank0 bank1 bank2 iref div vpeak

xmacro vdd vss vtune bank0 bank1 bank2 iref div vpeak tankp tankn dalo_macro_filter

* the tank path as in dalo_vco
xfeedp tankp landp dalo_feed
xfeedn tankn landn dalo_feed
xinductor landp landn dalo_inductor
.ends dalo_vco_filter

* dalo_macro with the filter between the tail's drain and the pairs' common source
.subckt dalo_macro_filter vdd vss vtune bank0 bank1 bank2 iref div vpeak lp ln
xcore vdd vss lp ln vtune bank0 bank1 bank2 iref vbias tail top dalo_core
xtailfilter vdd tail dalo_tail_filter
xtailinductor tail top dalo_tail_inductor
xbias vdd vss iref vbias dalo_bias
xpeak vdd vss lp ln vpeak dalo_peak

* one buffer on each node keeps the tank symmetric
xbufferp vdd vss lp clkp dalo_buffer
xbuffern vdd vss ln clkn dalo_buffer
xprescaler vdd vss clkp div dalo_prescaler

* dummy divider so clkn sees the same load as clkp
xdummy vdd vss clkn dummy_div dalo_prescaler
.ends dalo_macro_filter
