# Phase-noise and frequency model

The model bench (`model` in `signoff/dalo.toml`, run as `python3 -m model.bench`) makes its own simulations at each corner and turns them into the tank frequency, the phase noise at 1 MHz and the 1/f^3 corner. Nothing is read from another bench. Phase noise is an estimate from `.noise` densities with the tank held at points along one cycle, because ngspice has no periodic noise analysis, and the bench prints that caveat with its figures. The same command with `--filter` (bench `model_filter`) runs the VCO with the tail filter, `dalo_vco_filter`.

A second command, `python3 -m model.tones` (benches `tones` and `tones_filter`), checks the frozen-phase part of the estimate against the circuit with small current tones injected into the core's transient.

## Simulations

Every deck includes the corner's header and the bench's netlist, in which the core is the extracted one. In filter mode `core_code3_filter.sp` and `dalo_vco_filter` take the place of `core_code3.sp` and `dalo_vco`.

| Deck | Circuit | What it gives |
|---|---|---|
| `benches/model_wave.sp` | `dalo_vco` with the main bench's pins (`vco_code3.sp`) | Settled waveform from 19 to 30 ns: frequency, mean and fundamental amplitude of each tank node, mean of the tail node |
| `benches/model_cv.sp` | the same, and the core circuit for q_max | C(V) of each node from a 1 V differential drive at the tank frequency, with tankp at V, tankn at 2 V_cm − V and the pairs' common source at the tail's mean, 49 points |
| `benches/model_isf.sp` | `benches/core_code3.sp`: core, inductor, bias, buffers and peak detector, no prescaler | A settled 20 ns run, then two runs of 281 ns at 1 ps with pulses of +1 % and −1 % of q_max, alternating between tankp and tankn, 16 phases at each |
| `benches/model_noise.sp` | the core circuit | At each ISF phase, the tank held by ideal sources and the tail's drain held for DC through 1 H. `.noise` of the current into tankp, into tankn and of their sum at 10 kHz, 100 kHz, 1 MHz, f0, 2 f0 and 3 f0 |
| `benches/model_transfer.sp` | the core circuit, held as for `.noise` | `.ac` transfer of a current into the pairs' common source (and with the filter also the tail's drain) to both held tank nodes at each ISF phase, at the noise deck's six frequencies, and for the tone bench at each tone's frequency |
| `benches/model_tone.sp` | the core circuit | Tone bench: 126 ns at a 2 ps step with one current tone from 20 ns |

The whole VCO also runs at the ends of the supply sweep (1.6 and 1.98 V, vtune at half the supply) and of the tuning sweep (0 V and vdd). The model gives every point of both sweeps from the C-V at that point, keeping the main point's waveform.

## Equations

Each node's large-signal capacitance is C_eff = (2/π) ∫₀^π C(V_cm + A cos θ) sin² θ dθ, and the frequency follows from ω² = 1/(L C) − (R/L)², with C = C_p C_n / (C_p + C_n). L and R are read from `dalo_inductor` in the bench's netlist.

Each node has its own q_max = C_eff × A. For a generator with transfers h_p and h_n to the two nodes and density S,

    G(θ) = Γ_p(θ) h_p / q_max,p + Γ_n(θ) h_n / q_max,n
    |G|² S = (Γ_p/q_p)² |h_p|² S + (Γ_n/q_n)² |h_n|² S + (Γ_p Γ_n / q_p q_n) (|h_p + h_n|² − |h_p|² − |h_n|²) S

so the contributions at both nodes are added before squaring, and the three `.noise` outputs give all three terms. With one density for every band, the 1/f^2 region is L = Σ ⟨|G|² S⟩ / (2 Δω²) over the generators, for one-sided densities (Hajimiri and Lee).

A generator's noise near k f0 ± Δω is moved to Δω by the k-th harmonic of its effective ISF, so each band is weighed with its own density. Writing G = c_0/2 + Σ c_k cos(kθ + θ_k), the 1/f^2 region is

    L(Δω) = Σ over generators of [c_0² S_0 / 2 + c_1² S_1 + c_2² S_2 + c_rest² S_3] / (4 Δω²)

where S_k is the white density near k f0 (S_0 at the 1 MHz offset), G is built from that band's own transfers, and c_rest² = 2 ⟨|G|²⟩ − c_0²/2 − c_1² − c_2² is the ISF's power above 2 f0, weighed at the 3 f0 density. This is the harmonic form of Hajimiri and Lee ("A general theory of phase noise in electrical oscillators"), Σ c_n² (i²/Δf) / (8 q_max² Δω²) with q_max inside G, scaled by 2 so that equal densities give back today's ⟨|G|²⟩ S / (2 Δω²) exactly. The band near DC has one sideband where the others have two, so c_0² carries half the weight of the other harmonics (Hajimiri and Lee weigh them alike).

The harmonics of G depend on how the phase of each transfer turns over the cycle, and `.noise` gives only |h_p|², |h_n|² and |h_p + h_n|². The transfers of a unit current into the tank nodes are known (1 and 0), and `model_transfer.sp` gives those of a current into the pairs' common source. A generator in a branch between two of these nodes or ground (a drain current of either pair or of the tail, the inductor's loss, the bias filter's resistor through the tail's gate) injects h_a − h_b. The model finds the branch whose three powers have the same ratios as the generator's densities at every phase, within 2 %, and takes its complex transfers scaled by the density. Every other generator (body resistors, gate noise, the bank) gets a complex G built from its three powers with h_p real and h_n leading it, and each band above DC then takes the power of both coefficients, at +k and −k. Both ways |G|² is exact, and the branch decides only how it divides among the harmonics. For the current into the pairs' source at 2 f0 this matters: on the extracted core the branch gives 6 times the coefficient that the three powers alone would (see the tone check). The bench prints the estimate without the branches too (`pn_without_branches_1mhz_dbc`).

A generator without density in a band (the bias filter's resistor at f0) contributes nothing there, and a table with white densities at f0 alone reduces to the unfolded model, which the bench also prints (`pn_unfolded_1mhz_dbc`, `corner_unfolded_1f3_khz`).

The 1/f^3 region is L = Σ |⟨G a⟩|² / (2 Δω²), that is c_0²/4 of each flicker generator over 2 Δω², with its branch's transfers at that frequency or else its signed amplitude a at the offset. The corner is where the two regions meet, with the flicker term interpolated on log scales between its three frequencies.

## Filter mode

With the filter, the tail's drain (`tail`) carries C_t to vdd and L_t joins it to the pairs' sources (`top`). Without the filter the two are one net, `tail`. The noise and transfer decks hold `tail` for DC alone through 1 H in both modes, at its level in the settled run, and leave top free. L_t passes the tail current with a drop of a few millivolts, so top sits where it does in oscillation. The filter works through top's impedance at 2 f0 (L_t against top's own capacitance), and an ideal source on top would short exactly that. The 1 H keeps the tail's own noise and C_t in place above a few kHz, so the tail's noise reaches top through L_t as it does in oscillation, and the branches of the filter mode take the transfers of both top and tail.

The C-V decks hold top instead, at the mean of the tail's drain. Top carries no f0 in oscillation, while at a held point with tankp and tankn apart the PMOS pair would drive it at f0. Held on `tail` with top free behind L_t, the filter mode's model frequency missed its transient by 1.5 % at tt, and with top held it misses by 0.8 %.

The settled run must show a steady swing before the pulses. If the swing of single periods spreads by more than 20 % between 16 and 20 ns, the bench stops with "the tank's swing moves by N % from cycle to cycle", because such a tank has no ISF.

## Tables in the run folder

| File | Columns |
|---|---|
| `isf.csv` | phase_rad, gamma_p, gamma_n |
| `tank.csv` | node, capacitance_f, amplitude_v |
| `noise.csv` | point, phase_rad, generator, kind, frequency_hz, p, n, sum (one-sided, A²/Hz). White generators at 1 MHz, f0, 2 f0 and 3 f0, flicker generators at 10 kHz, 100 kHz and 1 MHz |
| `transfers.csv` | point, phase_rad, node, frequency_hz, real_p, imag_p, real_n, imag_n (the current into each held node per ampere into the named node) |
| `frequency_sweep.csv` | sweep, vdd_v, vtune_v, model_ghz, transient_ghz (blank where the transistors did not run) |

## Results

From `signoff sim signoff/dalo.toml model --corner NAME` (and `model_filter`), one corner at a time, with the core extracted from the layout of the split core (tail and top as pins, mirror diode in the tail array) and the other blocks, the filter's included, as schematics. The schematic column comes from the same bench on a copy of the configuration without the core's layout keys. The unfolded figures are the model before folding (f0's white densities for every band), computed by the same run from the same tables. The CPU time is that of the whole command under `/usr/bin/time`, and the bench's limit is 15 minutes.

| Figure | Limit | tt | ss_cold | ff_hot | tt, filter | ss_cold, filter | ff_hot, filter | tt, schematic |
|---|---|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −108 at most, −115 stretch at tt | −123.0 | −123.8 | −116.5 | −122.5 | −121.8 | −115.0 | −120.6 |
| pn_without_branches_1mhz_dbc (dBc/Hz) | | −122.9 | −123.9 | −116.4 | −122.5 | −121.9 | −115.0 | −120.7 |
| pn_unfolded_1mhz_dbc (dBc/Hz) | | −123.1 | −124.7 | −121.0 | −122.3 | −123.6 | −120.0 | −122.5 |
| pn_flicker_1mhz_dbc (dBc/Hz) | | −152.5 | −148.9 | −136.3 | −156.9 | −145.5 | −135.0 | −143.8 |
| corner_1f3_khz (kHz) | 200 stretch | 5.3 | 30.9 | 67.0 | 2.4 | 61.4 | 70.6 | 43.9 |
| corner_unfolded_1f3_khz (kHz) | | 5.4 | 37.3 | 141.4 | 2.3 | 90.9 | 154.6 | 66.1 |
| white_share_dc, _f0, _2f0, _3f0 | | 0.02, 0.62, 0.30, 0.06 | 0.18, 0.48, 0.26, 0.08 | 0.67, 0.23, 0.09, 0.01 | 0.01, 0.69, 0.24, 0.06 | 0.40, 0.40, 0.15, 0.05 | 0.74, 0.20, 0.05, 0.01 | 0.36, 0.38, 0.21, 0.04 |
| freq_error_pct (%) | 1 at most | 0.26 | 0.36 | 0.02 | 0.76 | 0.91 | 0.34 | 0.36 |
| f_transient_ghz, f_model_ghz (GHz) | | 2.4476, 2.4412 | 2.3970, 2.3883 | 2.4425, 2.4429 | 2.4568, 2.4381 | 2.4026, 2.3808 | 2.4535, 2.4451 | 2.6209, 2.6115 |
| gamma_dc_over_rms_p, _n | | 0.017, 0.014 | 0.060, 0.087 | 0.110, 0.102 | 0.088, 0.087 | 0.198, 0.195 | 0.127, 0.121 | 0.067, 0.070 |
| CPU time (s) | | 336 | 278 | 310 | 329 | 345 | 354 | 262 |

On the extracted core the folded estimate is 0.11 dB above the unfolded one. The NMOS and PMOS pairs take their 2 f0 densities through the ISF's second harmonic, which moves little, and the tail's share falls from 5.6 to 2.7 % because its density at 2 f0 is lower than at f0. The inductor's loss gives 30 % of the 1/f^2 region, the NMOS pair 35 % and the PMOS pair 26 %.

At ss_cold the folded estimate is 0.9 dB above the unfolded one, at ff_hot 4.5 dB and on the schematic core at tt 1.9 dB, and in each case the difference is the band near DC. The bias filter's resistor (25 kΩ into 16 pF and the tail's gate, a corner near 130 kHz) still passes its thermal noise at 1 MHz, which the unfolded model never saw because it read every density at f0, where the filter removes it. It reaches the tail current and is weighed with c_0 of the tail's path, like flicker. Where the ISF's DC term is larger, so is its share: 2 % of the 1/f^2 region at tt (Γ_dc/Γ_rms of 0.017), 16 % at ss_cold, 60 % at ff_hot (0.11) and 33 % on the schematic core (0.07), and with the filter 36 % at ss_cold and 66 % at ff_hot. Without the bias resistor and the mirror diode, the schematic's folded figure is within 0.1 dB of the unfolded one. The 1/f^3 corner falls with the larger white term. A lower corner of the bias filter, or a larger capacitor, would take this term out, and the tone check below suggests that the model understates the tail's low-frequency path.

With the tail filter the folded estimate is 0.2 dB below the unfolded one at tt. The tail's own noise, which folds only from 2 f0, falls from 2.7 % of the 1/f^2 region to 0.4 %, and L_t's series resistance adds 2.3 %. The filter mode still comes out 0.5 dB worse than the mode without it, because its swing is lower (0.333 V a node against 0.360 V, see the design notes on the filter).

Before the core was split, the README gave −123.2 dBc/Hz and 8.5 kHz at tt on the extracted core with the unfolded model. The figures above are from the new layout.

## Tone check

The frozen-phase decks hold the tank at each phase, so a node with memory between the tank and a generator (the pairs' sources, `top`, and with the filter the L_t resonance there) is seen through transfers that the running oscillator may not have. The tone bench (`tones`, and `tones_filter` with the filter) checks those transfers against the circuit. It runs the core's settled transient, the C-V and the pulsed ISF runs exactly as the model bench does, holds the tank at the same phases and takes the `.ac` transfer of a current into the node to both held tank nodes. Then it runs the core twice for each of these tones, for 126 ns at a 2 ps step, with the tone starting at 20 ns and with its sign reversed in the second run:

| Tone | Node | Path it stands for |
|---|---|---|
| f0 + 20 MHz | tankp | every generator at the tank |
| 2 f0 + 20 MHz | top | the tail's and the pairs' noise near 2 f0 |
| 20 MHz | top | flicker and low-frequency noise of the tail current |

The phase modulation is read from every zero crossing of tankp − tankn between 26 and 126 ns (two periods of the offset), against the nearest crossing of the run with the reversed tone. Half that difference is the part of the response that follows the tone's sign, so the integration error, common to both runs, cancels, and so do the tone's even-order effects (a shift of the frequency and a term at twice the offset), which a run without a tone would leave in. A constant, a slope and a sine and cosine at the offset are fitted, and the sine's amplitude is the measured peak deviation. The model predicts I |⟨G(θ) e^(jkθ)⟩| / Δω for a tone of peak current I at k f0 + Δω, with G built from the ISF and the complex transfers. The bench aims each tone at 20 mrad of predicted deviation, at most 50 µA into tankp and 200 µA into top, and prints the current, both deviations, their difference in dB, the fit's residual and the difference of the tank's swing between the two runs. `tone_error_db`, the largest difference of the three, is held to 1 dB at tt by `model_tone_error_db` and `filter_model_tone_error_db`.

Results at tt from `signoff sim signoff/dalo.toml tones --corner tt` and `tones_filter`, with the core extracted, and from the schematic copy of the configuration. The schematic rows were made by the first version of the bench, which read each tone against a run without a tone. On the extracted core that version gave the same differences within 0.02 dB, with a residual up to 12 times larger for the 20 MHz tone.

| Tone | Circuit | Current (µA) | Model (mrad) | Circuit (mrad) | Difference (dB) | Fit residual (mrad) |
|---|---|---|---|---|---|---|
| f0 + 20 MHz | extracted | 15.1 | 20.0 | 19.67 | −0.14 | 0.16 |
| 2 f0 + 20 MHz | extracted | 63.6 | 20.0 | 17.66 | −1.08 | 0.21 |
| 20 MHz | extracted | 200 (cap) | 16.7 | 41.1 | +7.81 | 0.42 |
| f0 + 20 MHz | extracted, filter | 13.5 | 20.0 | 19.69 | −0.14 | 0.29 |
| 2 f0 + 20 MHz | extracted, filter | 18.8 | 20.0 | 19.32 | −0.30 | 0.51 |
| 20 MHz | extracted, filter | 200 (cap) | 11.7 | 6.48 | −5.10 | 0.64 |
| f0 + 20 MHz | schematic | 14.1 | 20.0 | 19.58 | −0.18 | 0.14 |
| 2 f0 + 20 MHz | schematic | 39.9 | 20.0 | 16.39 | −1.73 | 0.15 |
| 20 MHz | schematic | 41.9 | 20.0 | 22.86 | +1.16 | 0.37 |

The same runs with half the current (`python3 -m model.tones --scale=0.5`, through a copy of the configuration outside CI, first version of the bench) give the same differences, so every tone is in its linear range and well above the error that the reference leaves. At half current the fit's residual is 0.06 to 0.12 mrad against a 10 mrad sideband, and the swing moves by less than 0.01 % (0.07 % for the capped 20 MHz tone).

| Tone | Extracted, full | Extracted, half | Schematic, full | Schematic, half |
|---|---|---|---|---|
| f0 + 20 MHz (dB) | −0.15 | −0.15 | −0.18 | −0.19 |
| 2 f0 + 20 MHz (dB) | −1.08 | −1.08 | −1.73 | −1.73 |
| 20 MHz (dB) | +7.83 | +8.02 | +1.16 | +1.14 |

The predictions use the same complex transfers that the noise model gives every generator it places in a branch at top (the tail and the PMOS pair's drain currents). Built from the three `.noise` powers alone, as the first cut of the folding did, the 2 f0 prediction on the extracted core would be 3.3 mrad instead of 20.0. The tone at the tank agrees within 0.2 dB in both modes, so the ISF and q_max are right. With the filter the 2 f0 tone into top agrees within 0.3 dB as well, so the frozen-phase transfers describe L_t's resonance on top well enough. Without the filter the model overstates the 2 f0 path by 1.1 dB (1.7 dB on the schematic core). A denser set of held phases (64 instead of 16, with Γ interpolated) moved the schematic's predictions by less than 0.05 dB, so the sampling is not the cause. The pairs' sources swing with the tank, and their capacitance against the pairs' conductance gives a time constant of about a quarter of a 2 f0 period, which the held transfers ignore. The 20 MHz tone into top misses by 7.8 dB without the filter and 5.1 dB with it, in opposite directions. The model's path nearly cancels there (G's DC term is 0.016 and 0.011 in units of 1/q_max, and the bench reached its 200 µA cap), so a small absolute error becomes a large one in dB. It is not the envelope's lag at 20 MHz: at 5 MHz (`--offset=5e6 --tones=dc`, run outside CI) the differences are +8.0 and −8.3 dB. A likely part of it is a path that the ISF of the tank nodes does not contain. The pairs' capacitance depends on the common source's voltage (the C-V with top held 20 mV higher moves the model frequency by −142 MHz/V at tt), so a low-frequency current into top also modulates the frequency directly. With top's impedance from the held `.ac` (about 50 Ω from the mean admittance) that path gives a deviation of the same order as the measured one, but not a match. This is the path of the tail's flicker and of the bias resistor's noise, so the 1/f^3 corner and the band near DC carry that uncertainty, and without the filter the model likely understates both. `model_tone_error_db` and `filter_model_tone_error_db` therefore miss at tt in this state.

The tone bench takes 395 CPU-seconds at tt with the extracted core in each mode (the ISF runs are about 160 s of that), and its limit is 15 minutes.

## Limits of the estimate

- The density near DC is read at the 1 MHz offset and kept at every offset. The bias filter's resistor is filtered above about 130 kHz, so at lower offsets its share of the white term grows.
- A generator that sits in no branch between the tank, the pairs' source and ground has no phase for its transfers, so its harmonics above DC take the power of both sidebands.
- Transfers are frozen at each phase. The tone check shows what that costs for the node between the pairs.
- A flicker generator outside the branches is taken to keep the sign of its path to the node that takes most of its power, over the cycle.
- The model's sweep points keep the main point's V_cm, amplitude and tail voltage, so the error at the sweep ends shows what that costs.
- The bench expects a settled oscillation by 20 ns and a tank close to the design's. On scratch copies run at ff_hot (`signoff sim signoff/dalo.toml model --corner ff_hot`) it stopped on its own checks for two slips: with the inductor's series resistance at 7.6 Ω (Q of 4) because the tankn pulses no longer landed at the phases of the tankp pulses, and with the bias diode four times wider (a quarter of the tail current) because a crossing moved by more than T/8 between the two pulsed runs. Such a design gives no figure rather than a wrong one. With the diode a quarter of its width (four times the tail current) the bench runs through, and the frequency misses the transistors by 2.7 % at ff_hot and 1.6 % at tt, which the planted fault `bias_diode_per_finger_width` uses.
