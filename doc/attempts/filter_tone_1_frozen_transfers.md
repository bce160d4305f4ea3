# Filter mode's tone check, attempt 1: frozen transfers at the tone's frequency

Row: `filter_model_tone_error_db` in `signoff/dalo.toml` (at most 1 dB, tt).

The first predictions took each tone through the transfers of the held tank frozen at the
tone's own frequency, with the complex transfers of the branch that each generator sits in.
The three tones read −0.14, −0.30 and −5.10 dB with the filter (f0 + 20 MHz into tankp,
2 f0 + 20 MHz and 20 MHz into top), against −0.14, −1.08 and +7.81 dB without it (`tones` and
`tones_filter` at tt, extracted core). Reading each tone against its reversed twin and a tone at
5 MHz, half the current and 64 held phases instead of 16 showed that neither the simulator's
error nor the envelope's lag explained the 20 MHz tone.

Result: missed, 5.10 dB. Source: `doc/model.md`, section "Model against injected tones".
