* dalo_bias: tail mirror diode and its RC filter
.subckt dalo_bias vdd vss iref vbias

* diode, 3/80 of the tail at the same length, 60 uA in for 1.6 mA out
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=52.5 l=1 nf=4 ad=7.61 as=7.61 pd=28.2 ps=28.2

* filter, 25 kohm into 16 pF and the tail gate (about 28 pF) puts the corner near 230 kHz
* The capacitor returns to vss and is four times the tail's gate capacitance, so a supply
* ramp leaves the tail gate low and the tail starts hard.
xrfilt iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=27
xcfilt vbias vss sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
.ends dalo_bias
