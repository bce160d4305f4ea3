* drawn core with its inductor, bias, buffers and peak detector at code 3 and mid-tune, no prescaler
* Shared by the isf bench and the model's ISF, C-V and noise decks, which add their own sources to the tank.
.include core_code3_stimulus.sp

xcore vdd 0 tankp tankn vtune bank0 bank1 bank2 iref vbias tail tail dalo_core
