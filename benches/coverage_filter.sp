* dalo coverage_filter: whole VCO with the tail filter, every bank code at both ends of the tuning range
.include ../cells/dalo_vco_filter.spice
.include vco_bank_sweep_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco_filter

* tuning ends at the rails
vtune_low tune_low 0 0
vtune_high tune_high 0 {vdd}

* every code, 0 to 7
vcodes codes_level 0 8

.include coverage_measure.sp
.end
