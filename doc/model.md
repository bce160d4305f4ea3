# Phase-noise and frequency model

The model bench (`model` in `signoff/dalo.toml`, run as `python3 -m model.bench`) makes its own simulations at each corner and turns them into the tank frequency, the phase noise at 1 MHz and the 1/f^3 corner. Nothing is read from another bench. Phase noise is an estimate from `.noise` densities with the tank held at points along one cycle, because ngspice has no periodic noise analysis, and the bench prints that caveat with its figures.

## Simulations

Every deck includes the corner's header and the bench's netlist, in which the core is the extracted one.

| Deck | Circuit | What it gives |
|---|---|---|
| `benches/model_wave.sp` | `dalo_vco` with the main bench's pins (`vco_code3.sp`) | Settled waveform from 19 to 30 ns: frequency, mean and fundamental amplitude of each tank node, mean of the tail node |
| `benches/model_cv.sp` | the same, and the core circuit for q_max | C(V) of each node from a 1 V differential drive at the tank frequency, with tankp at V, tankn at 2 V_cm − V and the tail node at its mean, 49 points |
| `benches/model_isf.sp` | `benches/core_code3.sp`: core, inductor, bias, buffers and peak detector, no prescaler | A settled 20 ns run, then two runs of 281 ns at 1 ps with pulses of +1 % and −1 % of q_max, alternating between tankp and tankn, 16 phases at each |
| `benches/model_noise.sp` | the core circuit | At each ISF phase, the tank held by ideal sources and the tail node held for DC through 1 H. `.noise` of the current into tankp, into tankn and of their sum, flicker at 10 kHz, 100 kHz and 1 MHz, white at the tank frequency |

The whole VCO also runs at the ends of the supply sweep (1.6 and 1.98 V, vtune at half the supply) and of the tuning sweep (0 V and vdd). The model gives every point of both sweeps from the C-V at that point, keeping the main point's waveform.

## Equations

Each node's large-signal capacitance is C_eff = (2/π) ∫₀^π C(V_cm + A cos θ) sin² θ dθ, and the frequency follows from ω² = 1/(L C) − (R/L)², with C = C_p C_n / (C_p + C_n). L and R are read from `dalo_inductor` in the bench's netlist.

Each node has its own q_max = C_eff × A. For a generator with transfers h_p and h_n to the two nodes and density S,

    G(θ) = Γ_p(θ) h_p / q_max,p + Γ_n(θ) h_n / q_max,n
    |G|² S = (Γ_p/q_p)² |h_p|² S + (Γ_n/q_n)² |h_n|² S + (Γ_p Γ_n / q_p q_n) (|h_p + h_n|² − |h_p|² − |h_n|²) S

so the contributions at both nodes are added before squaring, and the three `.noise` outputs give all three terms. The 1/f^2 region is L = Σ ⟨|G|² S_white⟩ / (2 Δω²) over the generators, for one-sided densities (Hajimiri and Lee). The 1/f^3 region is L = Σ ⟨G a⟩² / (2 Δω²) with each flicker generator's signed amplitude a at the offset. The corner is where the two meet, with the flicker term interpolated on log scales between its three frequencies.

## Tables in the run folder

| File | Columns |
|---|---|
| `isf.csv` | phase_rad, gamma_p, gamma_n |
| `tank.csv` | node, capacitance_f, amplitude_v |
| `noise.csv` | point, phase_rad, generator, kind, frequency_hz, p, n, sum (one-sided, A²/Hz) |
| `frequency_sweep.csv` | sweep, vdd_v, vtune_v, model_ghz, transient_ghz (blank where the transistors did not run) |

## Results

From `signoff sim signoff/dalo.toml model --corner NAME`, one corner at a time, extracted core. The CPU time is that of the whole command under `/usr/bin/time`, about five minutes a corner, and the bench's limit is 15 minutes.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −108 at most, −115 stretch at tt | −123.2 | −124.7 | −121.0 |
| pn_white_1mhz_dbc (dBc/Hz) | | −123.2 | −124.7 | −121.1 |
| pn_flicker_1mhz_dbc (dBc/Hz) | | −151.5 | −148.3 | −135.8 |
| corner_1f3_khz (kHz) | 200 stretch | 8.5 | 41.5 | 151.7 |
| freq_error_pct (%) | 1 at most | 0.29 | 0.39 | 0.0006 |
| f_transient_ghz, f_model_ghz (GHz) | | 2.4481, 2.4411 | 2.3977, 2.3883 | 2.4427, 2.4427 |
| sweep_error_max_pct (%) | | 0.31 | 0.39 | 0.29 |
| gamma_dc_over_rms_p, _n | | 0.010, 0.008 | 0.062, 0.089 | 0.117, 0.109 |
| gamma_rms_p | | 0.358 | 0.371 | 0.380 |
| CPU time (s) | | 308 | 298 | 299 |

At tt the inductor's loss gives 30 % of the 1/f^2 region, the NMOS pair 35 %, the PMOS pair 23 % and the tail 5 %. The bias diode's flicker leads the 1/f^3 term at 10 and 100 kHz (68 and 73 %), and the NMOS pair at 1 MHz.

## Limits of the estimate

- The white density of each generator is taken at the tank frequency for every band that the ISF folds down.
- A flicker generator's path to the node that takes most of its power is taken to keep its sign over the cycle, which holds for drain currents and for the tail current through the pair.
- The model's sweep points keep the main point's V_cm, amplitude and tail voltage, so the error at the sweep ends shows what that costs.
- The bench expects a settled oscillation by 20 ns and a tank close to the design's. On scratch copies run at ff_hot (`signoff sim signoff/dalo.toml model --corner ff_hot`) it stopped on its own checks for two slips: with the inductor's series resistance at 7.6 Ω (Q of 4) because the tankn pulses no longer landed at the phases of the tankp pulses, and with the bias diode four times wider (a quarter of the tail current) because a crossing moved by more than T/8 between the two pulsed runs. Such a design gives no figure rather than a wrong one. With the diode a quarter of its width (four times the tail current) the bench runs through, and the frequency misses the transistors by 2.7 % at ff_hot and 1.6 % at tt, which the planted fault `bias_diode_per_finger_width` uses.
