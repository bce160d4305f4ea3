* dalo_prescaler: TSPC divide-by-16 for the counter clock
.subckt dalo_prescaler vdd vss clk div

* Stage 1 at the input rate
* Every stage is 2 to 2.5 times its schematic-only size, because the drawn divider puts
* about 10 fF of wiring on each q and 5 fF on each a and b. At the old sizes the drawn
* first stage divided by 4 at ss_cold, even at 2.0 GHz.
* p stack wide enough to raise a within the clock-low phase at 3.1 GHz, ss_cold, with wiring
xp1_1 s1_1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xp2_1 a1 clk s1_1 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* one lvt device without a clocked series device, so half the p stack
xn3_1 a1 q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* precharges b, the gates of p7 and n9, within the clock-low phase
xp4_1 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
* lvt evaluate stack pulls b down early in the clock-high phase
xn5_1 b1 a1 s2_1 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
xn6_1 s2_1 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
* drives stage 2's clock, its own feedback and the keeper gates, about 30 fF with wiring
xp7_1 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
* lvt pull-down stack matched to p7
xn8_1 q1 clk s3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn9_1 s3_1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Keepers
* Starved keepers hold a, b and q at a rail whenever they would float, so a
* clock stuck at either rail cannot leave q mid-rail, where it would turn the
* next stage into a ring oscillator. Each is a minimum device behind its own
* long starver (0.42/4 p, 0.42/8 n, a few microamps), and no two keepers share
* a starver, since that node would join their outputs.
* q high, only while the clock is low
xkqs_1 kqs_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqc_1 kqc_1 clk kqs_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp_1 q1 a1 kqc_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q low
xkqn_1 q1 a1 kqn_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqt_1 kqn_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* b high
xkbs_1 kbs_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp_1 b1 q1 kbs_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* b low, only while the clock is high (through n6)
xkbn_1 b1 q1 kbn_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbt_1 kbn_1 vdd s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a low, only while the clock is high (through n6)
xkan_1 a1 b1 kan_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkat_1 kan_1 vdd s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2 at half rate
* midsize p stack, since q1 rises more slowly than clk
xp1_2 s1_2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xp2_2 a2 q1 s1_2 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* smallest device, a has half the p stack's load to discharge
xn3_2 a2 q2 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
* precharge of b at half rate
xp4_2 b2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* evaluate stack sized for 1.55 GHz at ss_cold with wiring, half the 3.1 GHz input
xn5_2 b2 a2 s2_2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xn6_2 s2_2 q1 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* drives stage 3's clock and its own feedback
xp7_2 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
* pull-down stack of q
xn8_2 q2 q1 s3_2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xn9_2 s3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* keepers as in stage 1
xkqs_2 kqs_2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqc_2 kqc_2 q1 kqs_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp_2 q2 a2 kqc_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqn_2 q2 a2 kqn_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqt_2 kqn_2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbs_2 kbs_2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp_2 b2 q2 kbs_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn_2 b2 q2 kbn_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbt_2 kbn_2 vdd s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkan_2 a2 b2 kan_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkat_2 kan_2 vdd s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 3 at quarter rate
* twice the smallest stack, since q2 and q3 each carry about 10 fF of wiring
xp1_3 s1_3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xp2_3 a3 q2 s1_3 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xn3_3 a3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4_3 b3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5_3 b3 a3 s2_3 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xn6_3 s2_3 q2 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* drives stage 4's clock and its own feedback
xp7_3 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn8_3 q3 q2 s3_3 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xn9_3 s3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* keepers as in stage 1
xkqs_3 kqs_3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqc_3 kqc_3 q2 kqs_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp_3 q3 a3 kqc_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqn_3 q3 a3 kqn_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqt_3 kqn_3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbs_3 kbs_3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp_3 b3 q3 kbs_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn_3 b3 q3 kbn_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbt_3 kbn_3 vdd s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkan_3 a3 b3 kan_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkat_3 kan_3 vdd s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 4 at eighth rate
* same devices as stage 3
xp1_4 s1_4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xp2_4 a4 q3 s1_4 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xn3_4 a4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4_4 b4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5_4 b4 a4 s2_4 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xn6_4 s2_4 q3 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* drives the output inverter and its own feedback
xp7_4 q4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn8_4 q4 q3 s3_4 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xn9_4 s3_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
* keepers as in stage 1
xkqs_4 kqs_4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqc_4 kqc_4 q3 kqs_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqp_4 q4 a4 kqc_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqn_4 q4 a4 kqn_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkqt_4 kqn_4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbs_4 kbs_4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp_4 b4 q4 kbs_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn_4 b4 q4 kbn_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbt_4 kbn_4 vdd s2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkan_4 a4 b4 kan_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkat_4 kan_4 vdd s2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output inverter
* 2:1 p to n for equal edges into a flip-flop clock pin and wire, about 5 fF
xout_n div q4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_p div q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends dalo_prescaler
