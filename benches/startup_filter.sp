* dalo startup_filter: whole VCO with the tail filter from a 1 ns supply ramp and a 1 mV differential start
.include ../cells/dalo_vco_filter.spice
.include startup_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco_filter

.include startup_measure.sp
.end
