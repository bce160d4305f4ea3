* dalo_core, extracted by Magic
.subckt dalo_core vdd vss tankp tankn vtune bank0 bank1 bank2 iref vbias tail top
X0 tankp tankn top top sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 top tankn tankp top sky130_fd_pr__pfet_01v8 ad=10 pd=20 as=30 ps=40 w=5 l=0.15
X2 top vbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=400 l=1
X3 vdd vbias top vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=400 l=1
X4 top vbias vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=400 l=1
X5 vdd vbias top vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=400 l=1
X6 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=1 as=0.5 ps=1 w=4 l=0.15
X9 vdd iref iref vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=1
X10 iref iref vdd vdd sky130_fd_pr__pfet_01v8 ad=3 pd=4 as=1 ps=2 w=10 l=1
X7 bias0 mid vss sky130_fd_pr__res_high_po_0p35 l=35
X8 tankp plate sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 tankp tankn 4.4e-14
.ends dalo_core
