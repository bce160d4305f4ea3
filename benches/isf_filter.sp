* dalo isf_filter: impulse sensitivity of tankp with the tail filter, 32 charge pulses in one settled run
* The core carries its own buffers and peak detector, but no prescaler.
.include core_code3_filter.sp

.include isf_measure.sp
.end
