* dalo isf: impulse sensitivity of tankp, 32 charge pulses in one settled run
* The core carries its own buffers and peak detector, but no prescaler.
.include core_code3.sp

.include isf_measure.sp
.end
