* dalo_inductor
.subckt dalo_inductor tankp tankn
l1 tankp mid 2n
r1 mid tankn 3.047
.ends dalo_inductor
