* dalo_vco: the VCO macro with its tank inductor
.include dalo_macro.spice
.subckt dalo_vco vdd vss vtune bank0 bank1 bank2 iref div vpeak

xmacro vdd vss vtune bank0 bank1 bank2 iref div vpeak tankp tankn dalo_macro

* the tank path from the inductor's landing on lp and ln into the core
xfeedp tankp landp dalo_feed
xfeedn tankn landn dalo_feed
xinductor landp landn dalo_inductor
.ends dalo_vco
