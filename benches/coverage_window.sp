* dalo coverage_window: every bank code at both ends of the tuning window
.include ../cells/dalo_vco.spice
.include vco_bank_sweep_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco

* Tuning ends at the window in which every code's gain stays within 2:1 at every corner
* (make tuning-grid). A loop that tunes only there must still cover the band after bank
* selection.
vtune_low tune_low 0 1.1
vtune_high tune_high 0 1.4

* codes 0 to 4, which reach the band inside the window (make tuning-grid); codes 5 to 7
* stay below 2.35 GHz there at every corner and take no part in band selection
vcodes codes_level 0 5

.include coverage_measure.sp
.end
