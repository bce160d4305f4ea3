* whole VCO with its pins driven and div loaded, bank and vtune at 0 until a sweep alters them
.include vco_bank_sweep_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco
