# Filter mode's ISF at −10 % of iref, attempt 2: L_t at 1.2 nH

Row: `filter_isf_ratio` in `filter_mode/dalo_filter_mode.toml` (at most 0.1, tt).

With L_t at 1.2 nH the DC term read 0.039 and 0.033 at 54 and 66 µA with 4.62 Ω, nearly still
against the current. With 3.69 Ω for a Q of 10, though, `main_filter` at ss_cold read a division
of 16.54 (the prescaler lost edges) and 0.098 V of tail headroom, both missed, and the model read
−122.3 dBc/Hz at tt against −122.9 with 1.5 nH.

Result: the ISF row met, but the division and headroom rows missed at ss_cold, so it was not
kept. Source: `doc/design_notes.md`, section "ISF window of the filter mode".
