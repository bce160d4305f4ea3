* dalo power_filter: supply power of the whole VCO with the tail filter at code 3 and mid-tune
.include ../cells/dalo_vco_filter.spice
.include vco_code3_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco_filter

.include power_measure.sp
.end
