* dalo_bias: RC filter between the mirror diode and the tail gate
.subckt dalo_bias vss iref vbias

* 100 kohm into 16 pF and the tail's gate (about 9 pF in saturation) puts the corner near
* 60 kHz at tt (bias bench, 57 kHz drawn). With 25 kohm the resistor's noise near 1 MHz
* moved the tail current and gave 60 % of the 1/f^2 noise at ff_hot.
* The capacitor returns to vss, so a supply ramp leaves the tail gate low and the tail starts hard.
xrfilt iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=108
xcfilt vbias vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
.ends dalo_bias
