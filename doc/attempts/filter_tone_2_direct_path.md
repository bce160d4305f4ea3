# Filter mode's tone check, attempt 2: the common source's direct path

Row: `filter_model_tone_error_db` in `signoff/dalo.toml` (at most 1 dB, tt).

The second attempt added the direct path of the common source's voltage to the DC term of the
ISF, 2π K_top z_top, with K_top from the C-V at top ±20 mV (−150.1 MHz/V with the filter) and
z_top from the held `.ac` at 20 MHz. The term came out about 9 times the tank's path and in the
same direction, and the 20 MHz tone into top read −32.4 dB with the filter (−11.6 dB without).
The path was counted twice: a moving capacitance already passes d(C v)/dt into the tank's
currents, and the mean of the frozen impedances (102 Ω) is not the pairs' mean conductance
(53 Ω) that a steady current on top sees.

Result: missed, 32.4 dB. Source: `doc/design_notes.md`, section "Tones into the common source
read through frozen transfers".
