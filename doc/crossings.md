# DALO at the crossings

This file is written by `doc/crossings_table.py` from the run of `make crossings`, which is
`signoff sim crossings/dalo_crossings.toml main startup buffer prescaler coverage count
--corner ss_hot,ff_low_hot,ff_cold,ff_cap_high,ss_cap_low --samples 0`. It simulates the whole VCO with every drawn block extracted at
five crossings of process, supply and temperature beyond the three corners of sign-off, with
nominal devices. The limits and the status of each row are signoff's. Mismatch is not run here.
Signoff calls a status "on the schematic" where a bench holds the lumped inductor, which has no
layout. The specification holds main_frequency at typical alone, so its status here only
says where the centre code lands; the coverage rows judge the band at every crossing.

| Crossing | Process, supply, temperature, passives |
|---|---|
| ss_hot | ss, 1.6 V, 85 C, res and cap high |
| ff_low_hot | ff, 1.6 V, 85 C, res and cap low |
| ff_cold | ff, 1.98 V, -20 C, res and cap low |
| ff_cap_high | ff, 1.98 V, 85 C, res and cap high |
| ss_cap_low | ss, 1.6 V, -20 C, res and cap low |

| Row | Limit | Unit | ss_hot | ff_low_hot | ff_cold | ff_cap_high | ss_cap_low | Status |
|---|---|---|---|---|---|---|---|---|
| main_frequency: Tank frequency at mid-tune and the centre bank code, typical (transistors) | at least 2.35, at most 2.5 | GHz | 2.361 | 2.455 | 2.501 | 2.3 | 2.531 | missed on the schematic |
| main_division: Tank frequency over prescaler output frequency at mid-tune, steady state, every corner (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | 16 | 16 | met on the schematic |
| startup_corners: Time to 0.6 Vpp differential, nominal devices, every corner (transistors) | at most 50 | ns | 4.452 | 3.146 | 2.024 | 2.569 | 7.419 | met on the schematic |
| buffer_startup: Buffer output toggling between 10 and 90 percent of the supply after a 1 ns supply ramp (transistors) | at most 20 | ns | 0.969 | 0.9561 | 0.9228 | 0.9376 | 0.9338 | met |
| buffer_stability: Phase margin of the buffer's resistive self-bias loop (transistors) | at least 45 | deg | 75.12 | 87.05 | 89.49 | 91.47 | 59.62 | met |
| coverage_low: Lowest frequency reached over all bank codes and the tuning range (extracted core) | at most 2.35 | GHz | 2.039 | 2.157 | 2.162 | 2.017 | 2.218 | met on the schematic |
| coverage_high: Highest frequency reached over all bank codes and the tuning range (extracted core) | at least 2.5 | GHz | 2.552 | 2.637 | 2.684 | 2.531 | 2.687 | met on the schematic |
| coverage_gaps: Least overlap of adjacent codes' tuning ranges inside 2.35 to 2.50 GHz; negative is a gap (extracted core) | at least 0 | MHz | 132.8 | 145.9 | 156.4 | 146.6 | 110 | met on the schematic |
| count_error: \|test-mode count - transient frequency x window / 16\|, 16-cycle window of a 100 MHz reference (transistors plus logic) | at most 1 | counts | 0.387 | 0.5582 | 0.01765 | 0.0002262 | 0.3162 | met on the schematic |
| tail_headroom: Least V_SD of the tail over the last steady cycles less its V_dsat (review C1) (transistors) | at least 0.1 | V | 0.3029 | 0.4621 | 0.718 | 0.8249 | 0.206 | met on the schematic |
| bank_plate_peak: Highest voltage on an off bank plate, steady state, code 3 (review R9) (transistors) | at most 1.98 | V | 0.9762 | 0.957 | 1.201 | 1.119 | 1.109 | met on the schematic |
| bank_gate_drain: Highest gate-drain voltage of an off bank switch, steady state, code 3 (review R9) (transistors) | at most 1.98 | V | 0.9771 | 0.9577 | 1.2 | 1.119 | 1.108 | met on the schematic |
| bank_plate_peak_startup: Highest voltage on an off bank plate during start-up (review R9) (transistors) | at most 1.98 | V | 1.298 | 1.294 | 1.667 | 1.678 | 1.279 | met on the schematic |
| bank_plate_low: Lowest bank plate voltage over every code and both tuning ends, so no plate junction conducts (review B1) (transistors) | at least -0.25 | V | -0.04481 | -0.03018 | -0.03085 | -0.02907 | -0.04127 | met on the schematic |
| band_top_division: Tank over prescaler output frequency at code 0 and vtune 0, the top of the band (review R8) (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | 16 | 16 | met on the schematic |
| prescaler_top: Prescaler division at 2.9 GHz, 2.85 GHz at 1.6 V and 3.1 GHz at 1.98 V (review R8) (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | 16 | 16 | met |
| buffer_idle: Prescaler output edges with no tank signal after a supply ramp (review R10) (transistors) | at most 0 |  | 0 | 0 | 0 | 0 | 0 | met |
| dead_tank_done: Counter reports a result with iref at 0 and the tank dead (review R10) (transistors plus logic) | at least 1 |  | 1 | 1 | 1 | 1 | 1 | met on the schematic |
| dead_tank_count: Count reported without error with iref at 0 and the tank dead (review R10) (transistors plus logic) | at most 0 |  | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| dead_tank_pass: Pass bit with iref at 0 and the tank dead (review R10) (transistors plus logic) | at most 0 |  | 0 | 0 | 0 | 0 | 0 | met on the schematic |
