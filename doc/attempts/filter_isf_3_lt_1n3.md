# Filter mode's ISF at −10 % of iref, attempt 3: L_t at 1.3 nH

Row: `filter_isf_ratio` in `filter_mode/dalo_filter_mode.toml` (at most 0.1, tt).

With L_t at 1.3 nH (4.0 Ω) the DC term read 0.123 and 0.031 at 54 and 66 µA, and `main_filter`
divided by 16.43 at ss_cold. L_t stays at 1.5 nH, where the row reads 0.211 at 54 µA
(`make filter-mode`, core alone extracted). With the filter the term stays within 0.1 from about
59 to 71 µA, a span of 1.21:1 against the 1.22:1 of ±10 %, so no reference current meets both
ends.

Result: missed, 0.123 at 54 µA; best kept figure 0.211. Source: `doc/design_notes.md`, section
"ISF window of the filter mode". The tail filter is no longer developed (DALO design review, E5).
