* dalo_tail_inductor: lumped L_t between the tail's drain and the pairs' common source, outside the drawn blocks
.subckt dalo_tail_inductor tail top

* 1.5 nH, Q = 10 at 4.9 GHz: R = 2 pi 2f0 L / Q = 4.62 ohm, 7 mV at 1.6 mA
* The .ac at top gives 0.82 pF with the tail moved off it, which wants 1.13 nH at the schematic's
* 2 f0 (5.2 GHz) and 0.17 nH more to cancel C_t. In steady oscillation the pairs are off for
* part of each cycle, and the 2 f0 voltage on top peaks at 1.4 to 1.6 nH (schematic core).
* On the extracted core at tt the peak is broad: 86 mV at 1.3 nH, 85 mV at 1.2 and 1.5 nH.
* 1.2 and 1.3 nH lose prescaler edges at ss_cold (division 16.54 and 16.43), so L_t stays at
* 1.5 nH, within 2 % of the peak, where the division at ss_cold holds (16.006; design notes).
l1 tail mid 1.5n
r1 mid top 4.62
.ends dalo_tail_inductor
