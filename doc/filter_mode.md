# DALO with the tail filter at today's and at its best reference current

This file is written by `doc/crossings_table.py --filter-mode` from the three runs of
`make filter-mode`. It simulates the VCO with the tail second-harmonic filter (`dalo_vco_filter`,
and the core with the filter cells for the ISF) with the extracted core and nominal devices. The
limits are those of the rows without the filter, and the status of each row is signoff's over the
columns of its table. Signoff calls each status "on the schematic" because the blocks other than
the core are schematics. The filter mode's frequency, division, headroom, start-up, power and phase
noise at 60 uA are rows of `signoff/dalo.toml` and run in CI.

## Today's reference current, 60 uA, and 10 percent either side

`signoff sim filter_mode/dalo_filter_mode.toml coverage_filter count_filter isf_filter --corner tt
--at iref_bias=54u,60u,66u --samples 0`

| Column | Corner and reference current |
|---|---|
| tt iref_bias=54u | tt, iref 54 uA, 10 percent low |
| tt iref_bias=60u | tt, iref 60 uA, nominal |
| tt iref_bias=66u | tt, iref 66 uA, 10 percent high |

| Row | Limit | Unit | tt iref_bias=54u | tt iref_bias=60u | tt iref_bias=66u | Status |
|---|---|---|---|---|---|---|
| filter_coverage_low: Lowest frequency reached over all bank codes and the tuning range, with the tail filter (transistors) | at most 2.35 | GHz | 2.093 | 2.094 | 2.095 | met on the schematic |
| filter_coverage_high: Highest frequency reached over all bank codes and the tuning range, with the tail filter (transistors) | at least 2.5 | GHz | 2.655 | 2.654 | 2.651 | met on the schematic |
| filter_coverage_gaps: Least overlap of adjacent codes' tuning ranges inside 2.35 to 2.50 GHz, with the tail filter (transistors) | at least 0 | MHz | 155.6 | 156.5 | 156.9 | met on the schematic |
| filter_band_top_division: Tank over prescaler output frequency at code 0 and vtune 0, with the tail filter (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | met on the schematic |
| filter_count_error: \|test-mode count - transient frequency x window / 16\|, k = 4, with the tail filter (transistors plus logic) | at most 1 | counts | 0.4351 | 0.4292 | 0.4344 | met on the schematic |
| filter_isf_ratio: \|Gamma_dc\| / Gamma_rms for current injected at tankp, impulse injection, with the tail filter (transistors) | at most 0.1 |  | 0.2113 | 0.08421 | 0.00205 | missed on the schematic |

## The reference current of the best phase noise, and 10 percent either side

The model's phase noise at 1 MHz with the filter at tt is best at 63 uA of iref (the search
is in `doc/datasheet.md`, section "Tail filter option"). Coverage, count and ISF there and 10
percent either side:

`signoff sim filter_mode/dalo_filter_mode.toml coverage_filter count_filter isf_filter --corner tt
--at iref_bias=57u,63u,69u --samples 0`

| Column | Corner and reference current |
|---|---|
| tt iref_bias=57u | tt, iref 57 uA |
| tt iref_bias=63u | tt, iref 63 uA |
| tt iref_bias=69u | tt, iref 69 uA |

| Row | Limit | Unit | tt iref_bias=57u | tt iref_bias=63u | tt iref_bias=69u | Status |
|---|---|---|---|---|---|---|
| filter_coverage_low: Lowest frequency reached over all bank codes and the tuning range, with the tail filter (transistors) | at most 2.35 | GHz | 2.094 | 2.095 | 2.096 | met on the schematic |
| filter_coverage_high: Highest frequency reached over all bank codes and the tuning range, with the tail filter (transistors) | at least 2.5 | GHz | 2.655 | 2.653 | 2.649 | met on the schematic |
| filter_coverage_gaps: Least overlap of adjacent codes' tuning ranges inside 2.35 to 2.50 GHz, with the tail filter (transistors) | at least 0 | MHz | 156.1 | 156.8 | 156.8 | met on the schematic |
| filter_band_top_division: Tank over prescaler output frequency at code 0 and vtune 0, with the tail filter (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | met on the schematic |
| filter_count_error: \|test-mode count - transient frequency x window / 16\|, k = 4, with the tail filter (transistors plus logic) | at most 1 | counts | 0.4306 | 0.4306 | 0.4406 | met on the schematic |
| filter_isf_ratio: \|Gamma_dc\| / Gamma_rms for current injected at tankp, impulse injection, with the tail filter (transistors) | at most 0.1 |  | 0.1301 | 0.04384 | 0.0457 | missed on the schematic |

## The filter mode's CI rows at the best reference current

The rows that CI runs at 60 uA, run at 63 uA at every corner (mismatch samples left out):

`signoff sim signoff/dalo.toml main_filter startup_filter power_filter model_filter
--corner tt,ss_cold,ff_hot --at iref_bias=63u --samples 0`

| Column | Corner and reference current |
|---|---|
| tt iref_bias=63u | tt, iref 63 uA |
| ss_cold iref_bias=63u | ss_cold, iref 63 uA |
| ff_hot iref_bias=63u | ff_hot, iref 63 uA |

| Row | Limit | Unit | tt iref_bias=63u | ss_cold iref_bias=63u | ff_hot iref_bias=63u | Status |
|---|---|---|---|---|---|---|
| filter_phase_noise: Phase noise at 1 MHz, mid-tune, with the tail filter, ISF estimate from .noise densities (model) | at most -108 | dBc/Hz | -123.1 | -124.7 | -117.5 | met on the schematic |
| filter_main_frequency: Tank frequency at mid-tune and the centre bank code, typical, with the tail filter (transistors) | at least 2.35, at most 2.5 | GHz | 2.457 | 2.403 | 2.451 | met on the schematic |
| filter_main_division: Tank frequency over prescaler output frequency at mid-tune, steady state, with the tail filter (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | met on the schematic |
| filter_tail_headroom: Least V_SD of the tail over the last steady cycles less its V_dsat, with the tail filter (transistors) | at least 0.1 | V | 0.4759 | 0.1246 | 0.8276 | met on the schematic |
| filter_startup_corners: Time to 0.6 Vpp differential, nominal devices, with the tail filter (transistors) | at most 50 | ns | 2.9 | 15.48 | 2.493 | met on the schematic |
| filter_power: Total supply power, 1.8 V, typical, mid-tune, with the tail filter (transistors) | at most 16 | mW | 4.736 | 4.104 | 6.421 | met on the schematic |
