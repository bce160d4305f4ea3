* dalo_bias: RC filter between the mirror diode and the tail gate
.subckt dalo_bias vss iref vbias

* 25 kohm into 16 pF and the tail gate (about 32 pF) puts the corner near 200 kHz
* The capacitor returns to vss and is several times the tail's gate capacitance, so a
* supply ramp leaves the tail gate low and the tail starts hard.
xrfilt iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=27
xcfilt vbias vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
.ends dalo_bias
