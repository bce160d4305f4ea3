* dalo count_filter: whole VCO with the tail filter into the test-mode counter (Verilator through d_cosim), k = 4
.include ../cells/dalo_vco_filter.spice
.include vco_code3_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco_filter

.include count_measure.sp
.end
