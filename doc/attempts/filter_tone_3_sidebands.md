# Filter mode's tone check, attempt 3: top's sidebands solved together

Row: `filter_model_tone_error_db` in `signoff/dalo.toml` (at most 1 dB, tt).

The third attempt, which the model keeps, solves the voltages on top at every sideband up to
3 f0 ± 20 MHz together (`sideband_row` in `model/phase_noise.py`), with the harmonics of top's
held admittance and of its transfers read at the output's frequency. Without the filter the
three tones agree within 0.73 dB. With the filter the 20 MHz tone into top read −6.63 dB with the
bias filter's resistor at 25 kΩ, −10.51 dB at 100 kΩ with the core alone extracted, and 1.43 dB
with every drawn block extracted (CI run of b958a83). Once the model read tankn's ISF at the
tankp phases, where the transfers are held, it read 2.38 dB. There the path nearly cancels (a tenth of
the mode's response without the filter), and at the 200 µA cap the tone is no longer linear.

Result: missed, 2.38 dB today (1.43 dB with tankn read at its own phases). Source: `doc/model.md`, section "Model against injected tones".
The tail filter gains nothing at this core's current and is no longer developed (DALO design
review, E5).
