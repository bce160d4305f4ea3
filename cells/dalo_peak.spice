* dalo_peak: source-follower peak detector on both tank nodes
.subckt dalo_peak vdd vss tankp tankn vpeak

* followers, small to keep the tank load near 10 fF each
xfp vdd tankp vpeak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn vdd tankn vpeak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor and load, 1 pF with 30 kohm decays in 30 ns, about 70 cycles
xchold vpeak vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrload vpeak vss vss sky130_fd_pr__res_high_po w=0.35 l=32
.ends dalo_peak
