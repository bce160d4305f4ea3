# Phase-noise and frequency model

The model bench (`model` in `signoff/dalo.toml`, run as `python3 -m model.bench`) makes its own simulations at each corner and turns them into the tank frequency, the phase noise at 1 MHz and the 1/f^3 corner. Nothing is read from another bench. Phase noise is an estimate from `.noise` densities with the tank held at points along one cycle, because ngspice has no periodic noise analysis, and the bench prints that caveat with its figures. The same command with `--filter` (bench `model_filter`) runs the VCO with the tail filter, `dalo_vco_filter`.

A second command, `python3 -m model.tones` (benches `tones` and `tones_filter`), checks the estimate's transfers against the circuit with small current tones injected into the core's transient.

## Simulations

Every deck includes the corner's header and the bench's netlist, in which the core is the extracted one. The bench runs at code 3 and mid-tune unless `signoff sim ... --at vtune=1.25` (volts, 0 to vdd) or `--at code=1` sets another point, and every deck below takes that point. In filter mode `core_code3_filter.sp` and `dalo_vco_filter` take the place of `core_code3.sp` and `dalo_vco`.

| Deck | Circuit | What it gives |
|---|---|---|
| `benches/model_wave.sp` | `dalo_vco` with the main bench's pins (`vco_code3.sp`) | Settled waveform from 19 to 30 ns: frequency, mean and fundamental amplitude of each tank node, mean of the tail node |
| `benches/model_cv.sp` | the same, and the core circuit for q_max | C(V) of each node from a 1 V differential drive at the tank frequency, with tankp at V, tankn at 2 V_cm − V and the pairs' common source at the tail's mean, 49 points |
| `benches/model_isf.sp` | `benches/core_code3.sp`: core, inductor, bias, buffers and peak detector, no prescaler | A quiet run to 40 ns, whose last 8 ns give the period and the waveform, then two runs of 281 ns at a 2 ps ceiling with pulses of +1 % and −1 % of q_max from 20 ns, alternating between tankp and tankn, 16 phases at each |
| `benches/model_noise.sp` | the core circuit | At each ISF phase, the tank held by ideal sources and the tail's drain held for DC through 1 H. `.noise` of the current into tankp, into tankn and of their sum at 10 kHz, 100 kHz, 1 MHz, f0, 2 f0 and 3 f0 |
| `benches/model_transfer.sp` | the core circuit, held as for `.noise` | `.ac` transfer of a current into the pairs' common source (and with the filter also the tail's drain) to both held tank nodes, and the voltage it leaves on the common source, at each ISF phase, at the noise deck's six frequencies, and for the tone bench at 20 MHz and at n f0 ± 20 MHz up to 3 f0 |
| `benches/model_tone.sp` | the core circuit | Tone bench: 126 ns at a 2 ps step with one current tone from 20 ns |

Supply pushing is a datasheet run outside CI (`model/pushing.py`, `make datasheet-runs`). It holds vtune at 1.1, 1.25 and 1.4 V, the tuning window's ends and centre, runs the whole VCO at 1.6, 1.8 and 1.98 V and gives the model's frequency at each supply from the C-V there, keeping the waveform at the corner's own supply. It writes `pushing.csv` (vtune_v, vdd_v, model_ghz, transient_ghz, swing_vpp).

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

The pairs' common source (top) holds its voltage over a cycle, because its capacitance is close to a short at 2 f0, while the pairs' capacitances move with the phase. Transfers frozen at each phase see neither, so a generator whose branch ends at top (or, with the filter, at the tail's drain) is taken through top's sidebands. A current into top at n f0 + Δf, for |n| up to 3, leaves voltages V_n on top at every sideband, solved together from Y V = I, where Y[m, n] is the harmonic m − n of top's held admittance 1/z_top. The currents into the held tank nodes are A V, with A[m, n] the harmonic m − n of h/z_top, and the ISF weighs the tank's sideband m with its harmonic at −m. Y and A are read at the output's frequency m f0 + Δf. A capacitance that moves with the phase passes d(C v)/dt, and its C′v part is how a steady voltage on top shifts the frequency (the pairs' capacitance follows top, by −142 MHz/V in the C-V at tt). Transfers read at the input's frequency drop that part, so at 20 MHz they see almost none of it. A current into the tail's drain reaches top in the ratio of the voltage it leaves there to top's own z_top. The generator's density moves with the phase, so its sideband n carries the harmonic n − k of √S. With a memoryless top this gives back the frozen G exactly. It applies to the bands near DC, f0 and 2 f0 and to flicker, and the ISF's power above 2 f0 keeps the frozen transfers. The bench also prints the estimate with frozen transfers at top (`pn_frozen_top_1mhz_dbc`, `corner_frozen_top_1f3_khz`).

A generator without density in a band (the bias filter's resistor at f0) contributes nothing there, and a table with white densities at f0 alone reduces to the unfolded model, which the bench also prints (`pn_unfolded_1mhz_dbc`, `corner_unfolded_1f3_khz`).

The 1/f^3 region is L = Σ |⟨G a⟩|² / (2 Δω²), that is c_0²/4 of each flicker generator over 2 Δω², with its branch's transfers at that frequency or else its signed amplitude a at the offset. The corner is where the two regions meet, with the flicker term interpolated on log scales between its three frequencies.

## Filter mode

With the filter, the tail's drain (`tail`) carries C_t to vdd and L_t joins it to the pairs' sources (`top`). Without the filter the two are one net, `tail`. The noise and transfer decks hold `tail` for DC alone through 1 H in both modes, at its level in the settled run, and leave top free. L_t passes the tail current with a drop of a few millivolts, so top sits where it does in oscillation. The filter works through top's impedance at 2 f0 (L_t against top's own capacitance), and an ideal source on top would short exactly that. The 1 H keeps the tail's own noise and C_t in place above a few kHz, so the tail's noise reaches top through L_t as it does in oscillation, and the branches of the filter mode take the transfers of both top and tail.

The C-V decks hold top instead, at the mean of the tail's drain. Top carries no f0 in oscillation, while at a held point with tankp and tankn apart the PMOS pair would drive it at f0. Held on `tail` with top free behind L_t, the filter mode's model frequency missed its transient by 1.5 % at tt, and with top held it misses by 0.8 %.

The settled run must show a steady swing before the pulses. If the swing of single periods spreads by more than 20 % over the last 4 ns of the quiet run, the bench stops with "the tank's swing moves by N % from cycle to cycle", because such a tank has no ISF.

Each node's pulses are 38 periods apart, so the period that places them must be right to about 0.01 %, or the phases bunch into part of the cycle. In the tuning window the period still lengthens by about 0.03 % after 20 ns, so it is read at the end of the quiet run, which goes on to 40 ns while the pulses start at 20 ns. The phase of each pulse is read from the rising crossing before it, and tankn's response is taken at the tankp phases by interpolation around the cycle. Where a node's pulses leave more than two steps of the cycle empty, the bench stops and says how large the gap is and how far the period over the pulses lies from the one that placed them (design notes, "ISF pulses that left part of the cycle empty in the tuning window").

## Tables in the run folder

| File | Columns |
|---|---|
| `isf.csv` | phase_rad, gamma_p, gamma_n |
| `tank.csv` | node, capacitance_f, amplitude_v |
| `noise.csv` | point, phase_rad, generator, kind, frequency_hz, p, n, sum (one-sided, A²/Hz). White generators at 1 MHz, f0, 2 f0 and 3 f0, flicker generators at 10 kHz, 100 kHz and 1 MHz |
| `transfers.csv` | point, phase_rad, node, frequency_hz, real_p, imag_p, real_n, imag_n, real_top, imag_top (the current into each held node and the voltage on the pairs' common source, per ampere into the named node, `top` or `tail`) |

## Results

From the model and model_filter benches of the CI run (`.ci/run` on a clean clone of commit a229d74, `signoff run signoff/dalo.toml`), with every drawn block extracted and the core's fingers keeping their body networks, the bias filter's resistor at 100 kΩ and C_t at three MIM units. The unfolded figures are the model before folding (f0's white densities for every band), and the frozen ones take top's generators through frozen transfers; both are computed by the same run from the same tables. The CPU time is the span of each run folder inside the CI run, with up to 7 runs on 8 cores, and the bench's limit is 15 minutes.

| Figure | Limit | tt | ss_cold | ff_hot | tt, filter | ss_cold, filter | ff_hot, filter |
|---|---|---|---|---|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −108 at most, −115 stretch at tt | −123.1 | −125.8 | −119.2 | −123.4 | −125.4 | −117.7 |
| pn_without_branches_1mhz_dbc (dBc/Hz) | | −123.5 | −125.8 | −119.3 | −123.2 | −125.2 | −117.6 |
| pn_unfolded_1mhz_dbc (dBc/Hz) | | −124.1 | −126.0 | −121.6 | −123.3 | −125.0 | −120.3 |
| pn_flicker_1mhz_dbc (dBc/Hz) | | −144.8 | −147.7 | −138.1 | −146.1 | −145.3 | −136.6 |
| corner_1f3_khz (kHz) | 200 stretch | 44.3 | 17.9 | 75.5 | 33.5 | 17.7 | 88.3 |
| corner_unfolded_1f3_khz (kHz) | | 37.6 | 13.2 | 101.9 | 24.7 | 7.9 | 118.1 |
| white_share_dc, _f0, _2f0, _3f0 | | 0.20, 0.51, 0.24, 0.05 | 0.03, 0.58, 0.31, 0.09 | 0.49, 0.36, 0.14, 0.01 | 0.13, 0.59, 0.22, 0.07 | 0.01, 0.63, 0.25, 0.11 | 0.67, 0.25, 0.07, 0.01 |
| freq_error_pct (%) | 1 at most, without the filter | 0.29 | 0.39 | 0.01 | 1.08 | 1.26 | 0.51 |
| f_transient_ghz, f_model_ghz (GHz) | | 2.4330, 2.4258 | 2.3849, 2.3757 | 2.4263, 2.4265 | 2.4499, 2.4234 | 2.3992, 2.3691 | 2.4412, 2.4288 |
| gamma_dc_over_rms_p, _n | | 0.084, 0.083 | 0.078, 0.072 | 0.149, 0.148 | 0.021, 0.021 | 0.046, 0.052 | 0.205, 0.202 |
| CPU time (s) | | 119 | 121 | 122 | 133 | 122 | 123 |

The largest generators of the 1/f^2 region at tt are the inductor's loss (24 %) and the pairs' devices (10 to 15 % each). At ff_hot, where the ISF's DC term is 0.15 of the rms, three segments of the bias filter's resistor give 14 % each through the band near DC, and 19 % each with the filter; at ss_cold the resistor is not among the five largest. The filter mode is 0.3 dB better than the mode without it at tt, 0.4 dB worse at ss_cold and 1.6 dB worse at ff_hot, where its ISF's DC term is larger. With the filter the model's frequency misses the transient by 1.08 and 1.26 % at tt and ss_cold, which no row holds.

The two sections below describe earlier runs, made before the core's extraction kept every finger's body network.

### Earlier runs

Before the sideband transfers at top and the 100 kΩ bias resistor, with C_t at three MIM units, `signoff sim signoff/dalo.toml model --corner NAME` (and `model_filter`) read the table below, one corner at a time. The schematic column came from the same bench on a copy of the configuration without the core's layout keys, and the CPU time was that of the whole command under `/usr/bin/time`. The paragraphs after it describe those runs.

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

### With the sideband transfers at top

The table above predates the sideband transfers. At tt they were re-run (`signoff sim signoff/dalo.toml model --corner tt` and `model_filter`), with the tail filter's C_t at three MIM units and the bias filter's resistor at 100 kΩ. The frozen figures come from the same runs. The other corners have not been re-run.

| Figure | tt | tt, filter |
|---|---|---|
| pn_1mhz_dbc (dBc/Hz) | −122.9 | −122.9 |
| pn_frozen_top_1mhz_dbc (dBc/Hz) | −123.1 | −122.6 |
| pn_flicker_1mhz_dbc (dBc/Hz) | −146.2 | −146.4 |
| corner_1f3_khz (kHz) | 16.6 | 7.4 |
| corner_frozen_top_1f3_khz (kHz) | 6.3 | 2.5 |
| white_share_dc, _f0, _2f0, _3f0 | 0.04, 0.62, 0.28, 0.06 | 0.01, 0.69, 0.23, 0.06 |
| freq_error_pct (%) | 0.26 | 0.76 |
| CPU time (s) | 179 | 175 |

The sidebands raise the tail's low-frequency path through top, which the 20 MHz tone confirms without the filter, so the 1/f^3 corner rises 2.6 to 2.9 times and the flicker term at 1 MHz by 6 to 10 dB. The 1/f^2 region moves by 0.2 dB without the filter and by 0.3 dB with it.

Before the core was split, the README gave −123.2 dBc/Hz and 8.5 kHz at tt on the extracted core with the unfolded model. The figures above are from the new layout.

## Tone check

The frozen-phase decks hold the tank at each phase, so a node with memory between the tank and a generator (the pairs' sources, `top`, and with the filter the L_t resonance there) is seen through transfers that the running oscillator may not have. The tone bench (`tones`, and `tones_filter` with the filter) checks those transfers against the circuit. It runs the core's settled transient, the C-V and the pulsed ISF runs exactly as the model bench does, holds the tank at the same phases and takes the `.ac` transfer of a current into the node to both held tank nodes and to top's voltage, at top at every sideband up to 3 f0 ± 20 MHz. Then it runs the core twice for each of these tones, for 126 ns at a 2 ps step, with the tone starting at 20 ns and with its sign reversed in the second run:

| Tone | Node | Path it stands for |
|---|---|---|
| f0 + 20 MHz | tankp | every generator at the tank |
| 2 f0 + 20 MHz | top | the tail's and the pairs' noise near 2 f0 |
| 20 MHz | top | flicker and low-frequency noise of the tail current |

The phase modulation is read from every zero crossing of tankp − tankn between 26 and 126 ns (two periods of the offset), against the nearest crossing of the run with the reversed tone. Half that difference is the part of the response that follows the tone's sign, so the integration error, common to both runs, cancels, and so do the tone's even-order effects (a shift of the frequency and a term at twice the offset), which a run without a tone would leave in. A constant, a slope and a sine and cosine at the offset are fitted, and the sine's amplitude is the measured peak deviation. The model predicts I |c| / Δω for a tone of peak current I at k f0 + Δω, with c = ⟨G(θ) e^(jkθ)⟩ at tankp and c from top's sidebands at top. The bench aims each tone at 20 mrad of predicted deviation, at most 50 µA into tankp and 200 µA into top, and prints the current, both deviations, their difference in dB, the fit's residual and the difference of the tank's swing between the two runs. `tone_error_db`, the largest difference of the three, is held to 1 dB at tt by `model_tone_error_db` and `filter_model_tone_error_db`.

The prediction at top comes from top's sidebands, exactly as for the noise of a generator there, and the bench also prints the frozen prediction (`tone_NAME_frozen_mrad`). Results at tt from the tones and tones_filter benches of the CI run (commit a229d74), with every drawn block extracted, C_t at three MIM units and the bias filter's resistor at 100 kΩ:

| Tone | Mode | Current (µA) | Model (mrad) | Frozen (mrad) | Circuit (mrad) | Difference (dB) | Fit residual (mrad) | Swing difference (%) |
|---|---|---|---|---|---|---|---|---|
| f0 + 20 MHz | without filter | 17.1 | 20.0 | 20.0 | 19.94 | −0.02 | 0.71 | 0.002 |
| 2 f0 + 20 MHz | without filter | 81.1 | 20.0 | 23.1 | 20.02 | +0.01 | 1.49 | −0.001 |
| 20 MHz | without filter | 42.1 | 20.0 | 16.0 | 20.41 | +0.17 | 0.03 | 0.02 |
| f0 + 20 MHz | filter | 15.5 | 20.0 | 20.0 | 20.21 | +0.09 | 0.74 | 0.001 |
| 2 f0 + 20 MHz | filter | 20.8 | 20.0 | 21.0 | 22.25 | +0.93 | 1.64 | 0.002 |
| 20 MHz | filter | 54.6 | 20.0 | 18.4 | 18.79 | −0.54 | 0.05 | 0.04 |

`tone_error_db` is 0.17 dB without the filter and 0.93 dB with it, so `model_tone_error_db` and `filter_model_tone_error_db` are both met at tt. Each sideband stands 13 to 700 times above its fit's residual, and a tone moves the swing by at most 0.04 %. While each group of the core's fingers reached the tank through one body network, the 20 MHz tone into top missed by up to 2.3 dB without the filter and 10.5 dB with it, and the row with the filter was marked out of reach after the three attempts below (`doc/attempts/`); with the body networks kept, both rows hold (design notes, "Figures that moved once the fingers kept their body networks").

The check took three attempts. The first predictions used the frozen transfers at the tone's frequency, with the complex transfers of the branch (built from the three `.noise` powers alone, the 2 f0 prediction would have been 3.3 mrad instead of 20.0). They read −0.14, −1.08 and +7.81 dB without the filter and −0.14, −0.30 and −5.10 dB with it. Reading each tone against its reversed twin and a tone at 5 MHz (+8.0 and −8.3 dB) showed that neither the simulator's error nor the envelope's lag explained the 20 MHz tone. Half the current gave the same differences within 0.2 dB, and denser held phases (64 instead of 16) moved the predictions by less than 0.05 dB.

The third attempt added the direct path of the common source's voltage to G's DC term, 2π K_top z_top, with K_top from the C-V at top ±20 mV (−142.5 MHz/V at tt, −150.1 MHz/V with the filter) and z_top from the held `.ac` at 20 MHz. It came out about 9 times the tank's path and in the same direction, and the 20 MHz tone read −11.6 dB without the filter and −32.4 dB with it (from runs with that term, aimed at 20 mrad with 24.7 and 31.3 µA). The mean of the frozen impedances (102 Ω) is dominated by the phases where both pairs nearly turn off (up to 330 Ω), while top's capacitance holds it near the mean conductance (53 Ω). And the path is already in the tank's currents once the moving capacitance passes d(C v)/dt, so the term counted it twice. The sideband transfers in the equations above replaced it, and they also removed the 2 f0 tone's −1.1 dB, which the frozen transfers at the input's frequency had caused as well.

With the merged fingers' extra loss, the filter's 20 MHz path nearly cancelled: its response was about a tenth of the mode's without the filter and no longer linear at the 200 µA cap (1.9e9 rad/s per ampere at 31.3 µA, 4.1e9 at 200 µA, against 8.7e9 from the sideband model). With the body networks kept, the bench aims that tone with 54.6 µA and the model agrees within 0.54 dB.

The tone bench took 267 and 270 s at tt in the two modes in the CI run, and its limit is 15 minutes.

## Limits of the estimate

- The density near DC is read at the 1 MHz offset and kept at every offset. The bias filter's resistor is filtered above about 130 kHz, so at lower offsets its share of the white term grows.
- A generator that sits in no branch between the tank, the pairs' source and ground has no phase for its transfers, so its harmonics above DC take the power of both sidebands.
- Transfers are frozen at each phase, except through top's sidebands, which count up to 3 f0 and take top's frequency sensitivity from the held admittances alone. The tone check shows what is left.
- A flicker generator outside the branches is taken to keep the sign of its path to the node that takes most of its power, over the cycle.
- The pushing run's points keep the waveform of the corner's own supply, so its error at the supply ends shows what that costs (0.03 to 0.37 %, `make datasheet-runs`, extracted core).
- The bench expects a settled oscillation by 20 ns and a tank close to the design's. On scratch copies run at ff_hot (`signoff sim signoff/dalo.toml model --corner ff_hot`) it stopped on its own checks for two slips: with the inductor's series resistance at 7.6 Ω (Q of 4) because the tankn pulses no longer landed at the phases of the tankp pulses, and with the bias diode four times wider (a quarter of the tail current) because a crossing moved by more than T/8 between the two pulsed runs. Such a design gives no figure rather than a wrong one. With the diode a quarter of its width (four times the tail current) the bench runs through, and the frequency misses the transistors by 2.7 % at ff_hot and 1.6 % at tt, which the planted fault `bias_diode_per_finger_width` uses.
