* dalo_feed: the tank path's resistance on one side, from the inductor's landing into the core
* layout/dalo_macro.py prints it from the drawn squares, weighted by where the tank's capacitance
* sits. Its value at the high sheet resistances of the kit's Magic tech file holds at every
* corner, so that ss_cold sees the high value and the other corners a bound.
.subckt dalo_feed core landing
r1 core landing 0.182
.ends dalo_feed
