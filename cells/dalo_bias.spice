* dalo_bias: RC filter between the mirror diode and the tail gate, with a power-on kick
.subckt dalo_bias vdd vss iref vbias

* 100 kohm into 16 pF and the tail's gate (about 10 pF in saturation) puts the corner near
* 58 kHz at tt (bias bench). With 25 kohm the resistor's noise near 1 MHz moved the tail
* current and gave 60 % of the 1/f^2 noise at ff_hot.
* The capacitor returns to vdd, so that above the corner the tail's gate follows the supply
* and a supply step leaves the tail's current alone (to vss it read 80 against 47 MHz/V).
xrfilt iref vbias vss sky130_fd_pr__res_high_po w=0.35 l=108
xcfilt vbias vdd sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4

* power-on kick
* With the capacitor on vdd a supply ramp would carry the tail's gate up and hold the tail off
* for the filter's 2.5 us. A ramp lifts kick through 4 pF instead, and the kick device holds
* the gate at vss so that the tail starts hard. 500 kohm lets kick fall back in about 2 us
* and makes ramps up to a few us fire it. Slower ramps leave the gate close to the mirror.
* 200/0.15 um sinks the 40 mA that 25 pF at 1.6 V/ns needs.
xcramp kick vdd sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xrramp kick vss vss sky130_fd_pr__res_high_po w=0.35 l=540
xkick vbias kick vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=29 pd=22 ps=22
.ends dalo_bias
