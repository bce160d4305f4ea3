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
| main_frequency: Tank frequency at mid-tune and the centre bank code, typical (transistors) | at least 2.35, at most 2.5 | GHz | 2.368 | 2.47 | 2.512 | 2.308 | 2.543 | missed on the schematic |
| main_division: Tank frequency over prescaler output frequency at mid-tune, steady state, every corner (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | 16 | 16 | met on the schematic |
| startup_corners: Time to 0.6 Vpp differential, nominal devices, every corner (transistors) | at most 50 | ns | 4.9 | 4.101 | 2.451 | 2.471 | 20.24 | met on the schematic |
| buffer_startup: Buffer output toggling between 10 and 90 percent of the supply after a 1 ns supply ramp (transistors) | at most 20 | ns | 0.969 | 0.9561 | 0.9228 | 0.9376 | 0.9338 | met |
| buffer_stability: Phase margin of the buffer's resistive self-bias loop (transistors) | at least 45 | deg | 75.12 | 87.05 | 89.49 | 91.47 | 59.62 | met |
| coverage_low: Lowest frequency reached over all bank codes and the tuning range (extracted core) | at most 2.35 | GHz | 2.042 | 2.161 | 2.165 | 2.021 | 2.218 | met on the schematic |
| coverage_high: Highest frequency reached over all bank codes and the tuning range (extracted core) | at least 2.5 | GHz | 2.565 | 2.662 | 2.702 | 2.548 | 2.71 | met on the schematic |
| coverage_gaps: Least overlap of adjacent codes' tuning ranges inside 2.35 to 2.50 GHz; negative is a gap (extracted core) | at least 0 | MHz | 135.8 | 152.1 | 157.9 | 152.4 | 115.5 | met on the schematic |
| count_error: \|test-mode count - transient frequency x window / 16\|, 16-cycle window of a 100 MHz reference (transistors plus logic) | at most 1 | counts | 0.3216 | 0.7026 | 0.1237 | 0.921 | 0.4335 | met on the schematic |
| tail_headroom: Least V_SD of the tail over the last steady cycles less its V_dsat (review C1) (transistors) | at least 0.1 | V | 0.2924 | 0.4685 | 0.7096 | 0.8298 | 0.2056 | met on the schematic |
| bank_plate_peak: Highest voltage on an off bank plate, steady state, code 3 (review R9) (transistors) | at most 1.98 | V | 0.9455 | 0.9249 | 1.151 | 1.097 | 1.042 | met on the schematic |
| bank_gate_drain: Highest gate-drain voltage of an off bank switch, steady state, code 3 (review R9) (transistors) | at most 1.98 | V | 0.9466 | 0.9259 | 1.152 | 1.098 | 1.044 | met on the schematic |
| bank_plate_peak_startup: Highest voltage on an off bank plate during start-up (review R9) (transistors) | at most 1.98 | V | 1.112 | 1.001 | 1.501 | 1.575 | 0.7004 | met on the schematic |
| bank_plate_low: Lowest bank plate voltage over every code and both tuning ends, so no plate junction conducts (review B1) (transistors) | at least -0.25 | V | -0.03893 | -0.02672 | -0.02735 | -0.02586 | -0.03789 | met on the schematic |
| band_top_division: Tank over prescaler output frequency at code 0 and vtune 0, the top of the band (review R8) (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | 16 | 16 | met on the schematic |
| prescaler_top: Prescaler division at 2.9 GHz, 2.85 GHz at 1.6 V and 3.1 GHz at 1.98 V (review R8) (transistors) | at least 15.99, at most 16.01 |  | 16 | 16 | 16 | 16 | 16 | met |
| buffer_idle: Prescaler output edges with no tank signal after a supply ramp (review R10) (transistors) | at most 0 |  | 0 | 0 | 0 | 0 | 0 | met |
| dead_tank_done: Counter reports a result with iref at 0 and the tank dead (review R10) (transistors plus logic) | at least 1 |  | 1 | 1 | 1 | 1 | 1 | met on the schematic |
| dead_tank_count: Count reported without error with iref at 0 and the tank dead (review R10) (transistors plus logic) | at most 0 |  | 0 | 0 | 0 | 0 | 0 | met on the schematic |
| dead_tank_pass: Pass bit with iref at 0 and the tank dead (review R10) (transistors plus logic) | at most 0 |  | 0 | 0 | 0 | 0 | 0 | met on the schematic |
