* dalo_inductor: lumped tank inductor, outside the drawn core
.subckt dalo_inductor tankp tankn
* 2.0 nH differential, Q = 10 at 2.425 GHz: R = 2 pi f L / Q = 3.047 ohm
l1 tankp mid 2n
r1 mid tankn 3.047
.ends dalo_inductor
