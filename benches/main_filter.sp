* dalo main_filter: whole VCO with the tail filter at code 3 and mid-tune, frequency, division, swing and tail headroom
.include ../cells/dalo_vco_filter.spice
.include vco_code3_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco_filter

.include main_plates.sp
.include main_measure.sp
.end
