* dalo_tail_filter: C_t from the tail's drain to vdd
.subckt dalo_tail_filter vdd tail

* three MIM units of 30 x 30 um, the largest that the kit's generator draws, 5.45 pF (6.1 pF at cap high)
* From about 40 pF up, the tail node holds its charge longer than the tank's envelope takes
* to settle, and the VCO squegs (with 87 pF the envelope collapses and recovers about every
* 50 ns at ss_cold, and the divider loses edges). 5.45 pF already shunts the tail's noise at
* 2 f0 (6 ohm against 46 ohm of L_t), and its series resonance with L_t, 1.76 GHz, stays
* below f0.
* Only the L_t C_t resonance is damped (16.6 ohm of sqrt(L_t/C_t) against 47 ohm of 1/(2 gm)), not the envelope.
* Top plates on tail, bottom plates on the quiet vdd.
xc0 tail vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 tail vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 tail vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends dalo_tail_filter
