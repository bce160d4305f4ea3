* drawn core with the tail filter, its inductor, bias, buffers and peak detector at code 3 and mid-tune, no prescaler
* Shared like core_code3.sp, with the tail's drain (tail) and the pairs' common source (top) apart.
.include core_code3_stimulus.sp

xcore vdd 0 tankp tankn vtune bank0 bank1 bank2 iref vbias tail top dalo_core
xtailfilter vdd tail dalo_tail_filter
xtailinductor tail top dalo_tail_inductor
