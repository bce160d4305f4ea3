# Filter mode's ISF at −10 % of iref, attempt 1: L_t at 2.0 nH

Row: `filter_isf_ratio` in `filter_mode/dalo_filter_mode.toml` (at most 0.1, tt).

L_t sets the phase of the 2 f0 voltage on top against the tank. With L_t at 2.0 nH (4.62 Ω in
series) the isf_filter bench read Γ_dc/Γ_rms = 0.134 and 0.056 at 54 and 66 µA of iref (tt,
extracted core). The zero of the DC term moved down to about 62 µA, and 54 µA still missed.

Result: missed, 0.134 at 54 µA. Source: `doc/design_notes.md`, section "ISF window of the
filter mode".
