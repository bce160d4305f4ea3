* dalo_core: complementary cross-coupled pair, tail, I-MOS varactors and 3-bit bank
.subckt dalo_core vdd vss tankp tankn vtune bank0 bank1 bank2 iref vbias tail top

* mirror diode, drawn in the tail array with the tail's own 10/1 um fingers
* 6 fingers against the tail's 176 keep the ratio at 88/3, 60 uA in for 1.8 mA out.
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=9.3 as=9.3 pd=3.5 ps=3.5

* tail, long channel for low 1/f noise and high output resistance
* two halves of 88 fingers of 10/1 um, V_dsat near 0.16 V at 1.8 mA
* 1.8 mA keeps the swing just clear of the rails at tt. At 3 mA the nodes hit vss and the
* single-node ISF's DC term was 0.6 of the rms.
* The tank path's resistance in series with the inductor (dalo_feed) cost 5 % of the swing
* and moved the zero of the ISF's DC term from 61 to about 69 uA of iref, so the tail went
* from 160 to 176 fingers to bring it back.
* The kit's bins stop at W = 1010 um, so the tail is split into instances. Its drain (tail)
* and the PMOS pair's sources (top) are separate pins, so that a tail filter can go between.
xtail0 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=1 nf=88 ad=136.4 as=136.4 pd=50.6 ps=50.6
xtail1 tail vbias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=1 nf=88 ad=136.4 as=136.4 pd=50.6 ps=50.6

* PMOS pair, n-well on its own source so the stack sees no body effect
* W=512 against the 100/0.25 NMOS gives gm_n/gm_p = 1.06 at the balance point, and 104
* fingers of 4.9 um keep its rows as tall as the varactor rows drawn beside them.
* Kept as narrow as the tail's headroom at ss_cold allows, because the pair's gate
* capacitance first falls and then rises with the swing, and that bend sets how fast the
* ISF's DC term moves with the tail current.
xmp1 tankp tankn top top sky130_fd_pr__pfet_01v8 w=512 l=0.15 nf=104 ad=74.2 as=74.2 pd=40.0 ps=40.0
xmp2 tankn tankp top top sky130_fd_pr__pfet_01v8 w=512 l=0.15 nf=104 ad=74.2 as=74.2 pd=40.0 ps=40.0

* NMOS pair, low threshold for headroom at 1.6 V
* W=100 at L=0.25 for equal gm. The longer channel moves the zero of the ISF's DC term up
* in tail current, to about 61 uA of iref on the extracted core.
xmn1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=16.4 ps=16.4
xmn2 tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=20 ad=14.5 as=14.5 pd=16.4 ps=16.4

* I-MOS varactors, gate on the tank, n-well on vdd so the device never accumulates
* minimum length for the lowest threshold, since the channel only inverts once vtune is a threshold above the tank
* W=1000, the widest single device of the kit's bins. Its capacitance rises with the swing
* against the PMOS pair's bend. Together with the narrower PMOS pair this cut the change of
* the ISF's DC term between 54 and 66 uA of iref from 0.37 to 0.17 of the rms (schematic,
* read as plain means over the pulses before the isf bench averaged over measured phases).
xvarp vtune tankp vtune vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=145 pd=68.6 ps=68.6
xvarn vtune tankn vtune vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=145 pd=68.6 ps=68.6

* fixed capacitance, about 1.39 pF per node, set from the extracted core's centre frequency
xcfixp tankp vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xcfixn tankn vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2

* binary bank, one unit pair for bit 0, two for bit 1, four for bit 2
xb0u0 vdd vss tankp tankn bank0 bias0 b0u0_platep b0u0_platen dalo_bank_unit
xbias0 vdd vss bias0 dalo_bank_divider

xb1u0 vdd vss tankp tankn bank1 bias1 b1u0_platep b1u0_platen dalo_bank_unit
xb1u1 vdd vss tankp tankn bank1 bias1 b1u1_platep b1u1_platen dalo_bank_unit
xbias1 vdd vss bias1 dalo_bank_divider

xb2u0 vdd vss tankp tankn bank2 bias2 b2u0_platep b2u0_platen dalo_bank_unit
xb2u1 vdd vss tankp tankn bank2 bias2 b2u1_platep b2u1_platen dalo_bank_unit
xb2u2 vdd vss tankp tankn bank2 bias2 b2u2_platep b2u2_platen dalo_bank_unit
xb2u3 vdd vss tankp tankn bank2 bias2 b2u3_platep b2u3_platen dalo_bank_unit
xbias2 vdd vss bias2 dalo_bank_divider
.ends dalo_core

* one bank step: a MIM on each tank node, bottom plates joined by a switch
* The plates are ports so that they keep their names in the extracted core, where benches probe them.
.subckt dalo_bank_unit vdd vss tankp tankn bit bias platep platen

* 100 um2 gives a 0.2 pF step
xcp tankp platep sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn tankn platen sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* series switch, about 14 ohm on, so the step keeps a Q near 50
xsw platep bit platen vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=12.3 ps=12.3

* pull-downs hold both plates at vss when the bit is on
xpdp platep bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn platen bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off plates sit at mid-rail so they swing without forward-biasing a junction
* 100 kohm each, so the eight plates on a node add about 1 percent to the tank loss
xrbp bias platep vss sky130_fd_pr__res_high_po w=0.35 l=105
xrbn bias platen vss sky130_fd_pr__res_high_po w=0.35 l=105
.ends dalo_bank_unit

* mid-rail divider, one for each bit so a bit that is on cannot pull down the others
.subckt dalo_bank_divider vdd vss mid
* about 290 kohm each, 3 uA a bit
xrtop vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=300
xrbot mid vss vss sky130_fd_pr__res_high_po w=0.35 l=300
.ends dalo_bank_divider
