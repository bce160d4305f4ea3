* dalo_buffer: AC-coupled self-biased inverter and skewed output inverter
.subckt dalo_buffer vdd vss in out
* The core brings both ends of the feedback path out so that the buffer bench can open
* the self-bias loop there. Here they are joined.
xcore vdd vss in out drain drain dalo_buffer_core
.ends dalo_buffer

.subckt dalo_buffer_core vdd vss in out drain feedback

* Coupling and self-bias
* 100 fF against about 15 fF at the gate keeps 0.87 of the tank swing; bottom plate (c1) on the tank
xcouple gate in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 51 kOhm puts the loop's unity gain near 240 MHz, far below the tone, with 0.1 pF to charge
xfeedback feedback gate vss sky130_fd_pr__res_high_po w=0.35 l=50

* First inverter
* lvt n at half the p width sets the self-bias point low (0.79 V at tt), under the output stage's trip point
xn1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p wide enough to swing the output stage's gate 10 to 90 percent in about 80 ps
xp1 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Output inverter
* Its trip point sits about 0.24 V above the self-bias point, so with no tank signal out rests
* at vdd. With the lvt n in the first inverter and the lvt p here, the skew stays between
* 0.21 and 0.27 V over the corners.
* n pulls the divider clock (about 10 fF) down in about 30 ps; l=0.2 for gain at the idle point
xn2 out drain vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt p at its least length, wide enough to hold out within 0.1 V of vdd at idle
xp2 out drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends dalo_buffer_core
