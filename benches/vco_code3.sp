* whole VCO at code 3 and mid-tune, with its pins driven and div loaded, shared by balance, peak_curve and the model
.include vco_code3_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco
