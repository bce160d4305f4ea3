* dalo macro: the drawn macro on its own extraction with its inductor, at code 3 and mid-tune
.include ../cells/dalo_inductor.spice
.include ../cells/dalo_feed.spice
.include ../cells/dalo_vco.spice
.include vco_code3_stimulus.sp

xvco vdd 0 vtune bank0 bank1 bank2 iref div vpeak dalo_vco

* bit 2's plates by their names in the macro's flat extraction
eplatep platep 0 xvco.xmacro.xcore_b2u0_platep 0 1
eplaten platen 0 xvco.xmacro.xcore_b2u0_platen 0 1

.include main_measure.sp
.end
