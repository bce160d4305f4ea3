* dalo main: whole VCO at code 3 and mid-tune, frequency, division, swing and tail headroom
.include ../cells/dalo_vco.spice
.include vco_code3_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco

.include main_plates.sp
.include main_measure.sp
.end
