* dalo_buffer: AC-coupled self-biased inverter and skewed output inverter
.subckt dalo_buffer vdd vss in out
* The core brings both ends of the feedback path out so that the buffer bench can open
* the self-bias loop there. Here they are joined.
xcore vdd vss in out drain drain dalo_buffer_core
.ends dalo_buffer

.subckt dalo_buffer_core vdd vss in out drain feedback

* Coupling and self-bias
* 100 fF against about 40 fF at the gate keeps 0.7 of the tank swing; bottom plate (c1) on the tank
xcouple gate in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 51 kOhm keeps the loop's unity gain far below the tone
xfeedback feedback gate vss sky130_fd_pr__res_high_po w=0.35 l=50

* First inverter
* lvt n at half the p width sets the self-bias point low (0.79 V at tt), under the output stage's trip point
xn1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Both inverters are twice to 2.5 times their first sizes, because at ss_cold the skew holds the
* output high two thirds of the cycle and the drawn divider needs every picosecond of the low
* phase (at 1.5 times it divided by 4 at the top of the band).
* p wide enough to swing the output stage's gate 10 to 90 percent in about 80 ps
xp1 drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Output inverter
* Its trip point sits above the self-bias point, so with no tank signal out rests at vdd.
* n twice the scaled width, which lowers the trip point so that the output is high for 60 % of
* the cycle at ss_cold rather than 68 %; l=0.2 for gain at the idle point
xn2 out drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt p at its least length, wide enough to hold out high at idle
xp2 out drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends dalo_buffer_core
