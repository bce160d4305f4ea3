# DALO datasheet

DALO is a 2.4 GHz differential LC VCO for the clock PLL of a 2.5 Gb/s optical-link transceiver, built as a hard macro in SKY130. It comes in two modes, with and without a tail second-harmonic filter. Each figure on this page is marked as schematic, extracted or model and names the run that made it. "CI run" is `.ci/run` on a clean clone of commit a229d74 with an empty HOME (`signoff run` on every configuration inside `make check`), in which every drawn leaf is extracted, the core with each group of parallel fingers as one instance multiplied by m, which keeps every finger's body network.

## How it works

The oscillator is a complementary cross-coupled pair. An nfet_01v8_lvt pair (100/0.25 µm) sits below the tank and a pfet_01v8 pair (512/0.15 µm) above it, and one long-channel PMOS tail feeds the PMOS pair's sources from vdd. The tail is 176 fingers of 10/1 µm in two halves. Its mirror diode is 6 fingers of the same 10/1 µm, drawn in the tail's own rows, so the 60 µA taken from the iref pin is mirrored by 88/3 and the core runs at 1.82 mA at tt (2.11 mA at ss_cold, 1.84 mA at ff_hot, CI run, extracted). A filter of 100 kΩ (res_high_po) and 16 pF sits between the diode and the tail gate in `dalo_bias`. With the tail's gate beside its capacitor the corner is near 58 kHz (`bias` bench, 57.8 kHz on the schematic and 55.2 kHz drawn at tt), so the resistor's noise no longer moves the tail current at 1 MHz. The capacitor returns to vdd, so that above the corner the tail's gate follows the supply and a supply step leaves the tail's current alone (section "Supply pushing"). A power-on kick, a 200/0.15 µm NMOS whose gate a 4 pF and 500 kΩ pulse lifts on a supply ramp, holds the tail's gate at vss after the ramp so that the tail starts hard (section "Power-up").

The two pairs are sized for equal gm at the balance point (gm_n/gm_p = 1.04 at tt). With equal gm the rising and falling halves of the tank waveform are alike and the DC term of the impulse sensitivity function (ISF) stays small. This is the design's defining choice, and it is why little of the devices' flicker noise is converted into phase noise. The tail's own low-frequency noise is not balanced in this way, and it sets the close-in noise at tt and ff_hot. The balance holds at mid-tune and not across the tuning window where a PLL holds vtune (section "In the tuning window").

The tank is a lumped 2 nH differential inductor with a Q of 10 (3.05 Ω in series), which lands on the macro's `lp` and `ln` pins outside the drawn blocks. The feed from those pins along the core's trunks adds 0.182 Ω a side in every deck (section "Hard macro"). Each tank node carries about 4.2 pF at mid-tune: the pairs, a fixed MIM capacitor, an I-MOS varactor (pfet_01v8, 1000/0.15 µm, gate on the tank, source and drain on vtune, n-well on vdd) and a 3-bit binary MIM bank. A bank bit joins two MIM units through an NMOS series switch. An off bit's plates are held near vdd/2 through res_high_po dividers, so no junction is forward biased and no switch sees more than the supply.

Both tank nodes drive an identical self-biased inverter buffer, so the tank stays symmetric. The tankp buffer clocks a TSPC divide-by-16 prescaler whose output is the div pin, and the tankn buffer drives a dummy prescaler. A pair of NMOS source followers into a 1 pF hold capacitor gives vpeak, which rises with the swing.

For production test, div clocks the counter `dalo_counter`. A start edge opens a gate of 2^k cycles of the 100 MHz tester reference (k from 4 to 12), the prescaler edges inside it are counted and latched, and pass compares the count with the band limits on pins. At 2.433 GHz and k = 4 the exact count is 2.433 GHz / 16 × 160 ns = 24.33. A dead prescaler gives count 0, pass 0 and error 1 after a time-out of 64 reference cycles.

The core (both pairs, the tail with its mirror diode, the varactors and the bank) is drawn with klayout.db: the pairs interdigitated ABBA with dummies, the diode's fingers in common centroid with the tail's, with dummies at the row ends and one vdd strap shared with the tail, the varactors and the bank mirrored about the core's axis, and tankp and tankn routed as mirror images on met4. It covers 150.8 × 241.2 µm (36,371 µm²), passes the kit's KLayout deck and Magic's DRC, and matches its schematic in netgen (`signoff run signoff/dalo_core.toml`, CI run). Magic finds 447 fF of wiring on tankp, 443 fF on tankn, 434 fF on the tail's drain (403 fF before the tail grew to 176 fingers) and 396 fF on the pairs' common source.

![Drawn core](layout.png)

## Drawn blocks

Every block of the macro but the two lumped inductors is drawn, each by its own short klayout.db script in `layout/` with the drawing helpers of `layout/draw.py`. Each passes the kit's KLayout deck and Magic's DRC, matches its schematic in netgen, and has a configuration of kind analog in `signoff/` with a row on the block alone. Every whole-VCO figure on this page that is marked extracted simulates all of them extracted (Magic, capacitance only), with only the inductors and the tank path's resistance as models. The macro that places them is in the next section.

| Block | Size (µm) | Area (µm²) | Wiring (fF) | Row on the block alone | Drawn, tt |
|---|---|---|---|---|---|
| `dalo_core` | 150.8 × 241.2 | 36,371 | 2,784 | Tank frequency with its inductor and feed, code 3 | 2.443 GHz |
| `dalo_bias` | 138.9 × 99.6 | 13,834 | 1,078 | Filter corner within 10 % of the schematic's | 55.2 kHz (57.8) |
| `dalo_buffer` (two) | 18.0 × 26.4 | 475 | 41 | Start-up, loop phase margin, idle divider edges | 0.95 ns, 84 deg, 0 |
| `dalo_peak` | 22.8 × 30.9 | 704 | 55 | vpeak at 1.45 Vpp within 2 % of the schematic's | 0.419 V (0.417) |
| `dalo_prescaler` (two) | 55.1 × 24.4 | 1,343 | 159 | Division by 16 at 3.1 GHz | 16 at every corner |
| `dalo_tail_filter` (option) | 92.8 × 30.4 | 2,821 | 288 | C_t at 2 f0 within 10 % of the schematic's | 5.70 pF (5.45) |

The macro's leaves without the filter option add up to 54,545 µm², of which the bias cell's power-on kick (its 4 pF, resistor and NMOS) takes about 5,000. The buffers' first inverter sits next to the coupling MIM, whose bottom plate is the tank input, and each buffer adds about 34 fF to its tank node at tt (bias point, through the MIM). The detector's followers are a matched pair with tankp and tankn mirror images about the block's axis, 1 fF of wiring on each. The divider is one row of strips in signal order with its first stage beside the clock input and each keeper's starver drawn on from the keeper's own diffusion. Magic counts each MIM's met4 top plate over its met3 bottom plate as wiring as well, 4 to 5 % of the MIM, which is most of the bias filter's and C_t's wiring.

![Drawn leaf blocks at one scale: bias filter, tail filter capacitor, buffer, peak detector and prescaler](blocks.png)

## Hard macro

`dalo_macro` is everything of `dalo_vco` but the tank inductor: the core, the bias filter, both buffers, the peak detector and the prescaler with its dummy, placed and wired by one short klayout.db script (`layout/dalo_macro.py`) with straight wires between the leaves' pin boxes. `dalo_vco` is `dalo_macro` with `dalo_inductor` across `lp` and `ln` and the tank path's resistance (`dalo_feed`) in series on each side. The macro covers 163.0 × 408.3 µm (66,550 µm²), against 54,545 µm² of leaves and the plan's 55,000 µm². It passes the kit's KLayout deck and Magic's DRC, matches `cells/dalo_macro.spice` in netgen, and Magic writes its LEF abstract (`make layout`, `build/layout/dalo_macro.lef`, CLASS BLOCK, with the interior as obstruction).

The core sits at the top, with the pairs' end of its tank trunks under the top edge where the inductor lands. Below it, the buffers sit under the ends of the trunks as mirror images, the detector on the axis between them, and the two prescalers stand upright in the corners, each inside a substrate tap ring of its own, so that the clock wires from the buffers stay short and the dividers stay away from the tank. The bias filter fills the bottom. vdd and vss run down both sides on met5 and join the core's vdd rail at the top and its vss strap at the bottom, and every leaf's supply pins reach them on short stubs. vbias rises from the filter's plate in a lane of its own, 10 µm from the tankp feed, and iref reaches the mirror diode's line under the feed on a 0.4 µm met4 wire.

![Drawn macro: core at the top, buffers, detector and prescalers in their tap rings below it, bias filter at the bottom](macro.png)

| Pin | Layer | Edge | Position from the lower-left corner (µm) |
|---|---|---|---|
| lp, ln | met5 | top | x 43.0 to 67.5 and 95.5 to 120.0, from y 358.5 to the edge, mirror images |
| vdd | met5 | bottom | x 158.1 to 161.1, strap up the right side (and a twin on the left) |
| vss | met5 | bottom | x 153.5 to 156.5, strap up the right side (and a twin on the left) |
| vtune | met4 | right | y 360.5 to 362.0 |
| bank0, bank1, bank2 | met4 | right | y 193.7 to 194.3, 192.5 to 193.1 and 191.3 to 191.9 |
| vpeak | met4 | right | y 139.9 to 140.7 |
| iref | met4 | left | x 0 to 0.8, from y 3.6 to 375.1 |
| div | met2 | left | y 102.0 to 102.6 |

### Tank feed

About 23 mA peak of tank current flows from `lp` and `ln` into the core. The feed is met5, 24.5 µm wide, from the top edge over the tail array to the trunks' pairs' end, and a met5 strap follows each trunk as far as the fixed MIM (6.5 µm along the PMOS pair's rows, clear of the varactors' tracks, and 22.5 µm beside the NMOS pair and over the fixed MIM). The script prints the tank path's resistance a side from the drawn squares, each weighted by the square of the share of the tank's capacitance beyond it (the pairs and varactor from the plan's budget, the MIMs from their drawn area at code 3):

| Sheet values of the kit's Magic tech file | met4, met5 (mΩ/□) | Tank path a side |
|---|---|---|
| low | 38, 21 | 0.110 Ω |
| nominal | 47, 29 | 0.147 Ω |
| high | 56, 36 | 0.181 Ω |

The budget is 0.15 Ω a side. The nominal figure meets it and the high one does not (`signoff/pending`). Every deck with the inductor carries 0.182 Ω a side at every corner (`cells/dalo_feed.spice`), the high value at ss_cold and a bound elsewhere, and the model adds both to the inductor's 3.05 Ω. A wider feed would lower it, but each µm over the tail array adds about 1.3 fF to its node (design notes, "Tank path's resistance against the wiring on the tank nodes").

This resistance costs about 5 % of the swing. The tail's 176 fingers were chosen to hold the zero of the ISF's DC term at 60 µA once it was in every deck (design notes, "ISF zero moved by the tank path's resistance"), on a core whose merged fingers still loaded the tank. With every finger's body network kept the zero sits near 54 µA (section "Results").

The top level adds 49.9 fF of wiring to lp and 48.0 fF to ln (the macro's extraction, less the leaves' own on those nets: the core's 447.2 and 442.6 fF, each buffer's 6.7 fF and the detector's 1.0 fF), against a budget of 50 fF a node.

On the macro's own extraction (`signoff/dalo_macro.toml`, row `macro_frequency` at tt) the main bench reads these figures beside the same bench on the leaves' extractions in `signoff/dalo.toml` (CI run, code 3, mid-tune, tt):

| Figure | Leaves extracted | Macro extracted | Difference |
|---|---|---|---|
| Frequency, code 3 | 2.433 GHz | 2.419 GHz | −13.8 MHz (−0.57 %) |
| Division ratio | 16.000 | 16.000 | 0 |
| Differential swing, steady | 1.611 Vpp | 1.596 Vpp | −0.015 Vpp (−0.9 %) |
| vpeak, steady | 0.161 V | 0.159 V | −2 mV |
| Tail V_SD less V_dsat over the steady cycles | 0.522 V | 0.520 V | −2 mV |
| Tail current, from its probe finger | 1.825 mA | 1.825 mA | 0 |
| Core power (tail current × vdd, and iref) | 3.392 mW | 3.392 mW | 0 |

The top level's wiring lowers the frequency by about half a percent, which the bank's overlap of adjacent codes covers many times over.

## Choosing the mode

The core brings the tail's drain (`tail`) and the PMOS pair's common source (`top`) out as separate pins, and the integrator picks the mode by the top cell:

| Top cell | Between tail and top | Use |
|---|---|---|
| `dalo_vco` (`cells/dalo_vco.spice`) | joined: the circuit without the filter | The signed-off design. Every locked row runs it |
| `dalo_vco_filter` (`cells/dalo_vco_filter.spice`) | `dalo_tail_inductor` (L_t = 1.5 nH, Q = 10, lumped, outside the drawn blocks like the tank inductor) from tail to top, and `dalo_tail_filter` (C_t, 5.45 pF of MIM) from tail to vdd | The tail second-harmonic filter option |

Both top cells have the same pins. L_t resonates at 2 f0 with the capacitance left on top (0.82 pF from an `.ac` at top, then tuned by the 2 f0 voltage on top in steady oscillation). C_t belongs to the option and is never in the core. The option gains 0.3 dB of phase noise at 1 MHz at tt and loses 0.4 and 1.6 dB at ss_cold and ff_hot, at mid-tune and this core's current (section "Tail filter option"), so `dalo_vco` is the recommended mode.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V, 1.8 V typical |
| vtune | in | Fine tuning, 0 V to vdd. A higher vtune gives a lower frequency |
| bank2, bank1, bank0 | in | Coarse band, binary. A 1 adds capacitance, so code 0 is the top of the range |
| iref | in | Reference current, 60 µA drawn out of the pin |
| div | out | Tank frequency divided by 16, rail to rail |
| vpeak | out | Peak detector output, rises with the tank swing |
| lp, ln | tank | The hard macro's tank pins, where the 2 nH differential inductor lands (section "Hard macro") |

The tester counter `dalo_counter` is delivered as RTL and sits outside the macro.

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | Tester reference, 100 MHz |
| rst_n | in | 1 | Asynchronous reset, active low |
| start | in | 1 | A rising edge starts a measurement |
| div_clk | in | 1 | The macro's div pin |
| window_log2 | in | 4 | k, a window of 2^k reference cycles, legal from 4 to 12 |
| band_lo, band_hi | in | 13 each | Inclusive pass limits |
| count | out | 13 | Prescaler edges in the window |
| pass | out | 1 | band_lo ≤ count ≤ band_hi |
| done | out | 1 | A result is latched |
| error | out | 1 | k outside 4 to 12, or no prescaler clock |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.6 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| iref | | 60 | | µA |
| vtune | 0 | | vdd | V |
| vtune for a PLL (tuning window) | 1.1 | | 1.4 | V |
| Reference clock of the counter | | 100 | | MHz |

Sign-off runs three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Five more crossings of process, supply and temperature are run outside CI (`make crossings`, recorded in `doc/crossings.md`).

## Results

Every figure below comes from the CI run unless its run says otherwise, for `dalo_vco` (no filter) at 60 µA of iref and vtune = vdd/2 (mid-tune). "Extracted" means the whole VCO simulated with Magic's extraction of every drawn block (core, bias filter, buffers, peak detector and prescalers) and the two inductors as models. "Schematic" means no block is extracted. "Model" means the Python model fed by simulations of the extracted blocks at that corner.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Frequency, code 3, mid-tune | 2.35 to 2.50 GHz at tt | 2.433 GHz | 2.385 GHz | 2.426 GHz | extracted | main |
| Division ratio of div | 15.99 to 16.01 | 16.000 | 16.000 | 16.000 | extracted | main |
| Differential swing, code 3, steady | | 1.61 Vpp | 1.83 Vpp | 1.51 Vpp | extracted | main |
| vpeak, code 3, steady | | 0.161 V | 0.167 V | 0.182 V | extracted | main |
| Tail current, from its probe finger | | 1.82 mA | 2.11 mA | 1.84 mA | extracted | main |
| Core power (tail current × vdd, and iref) | | 3.39 mW | 3.48 mW | 3.76 mW | extracted | main |
| Phase noise at 1 MHz, mid-tune | -108 dBc/Hz at most (-115 stretch at tt) | -123.1 dBc/Hz | -125.8 dBc/Hz | -119.2 dBc/Hz | model | model |
| 1/f³ corner, mid-tune | 200 kHz at most (stretch), missed at tt and ff_hot (the model carries the tail's low-frequency noise through top's held transfers and reads it low close in) | 44.3 kHz, the model's | 17.9 kHz, the model's | 75.5 kHz, the model's | model | model |
| Phase noise at 1 MHz, vtune 1.25 V | -108 dBc/Hz at most | -123.2 dBc/Hz | -125.8 dBc/Hz | -122.1 dBc/Hz | model | model at vtune 1.25 V |
| 1/f³ corner, vtune 1.25 V | 200 kHz at most, missed at tt and ff_hot (stretch; the model carries the tail's low-frequency noise through top's held transfers and reads it low close in) | 50.1 kHz, the model's | 29.0 kHz, the model's | 31.2 kHz, the model's | model | model at vtune 1.25 V |
| Γ_dc/Γ_rms at tankp, vtune 1.25 V | 0.1 at most (stretch) | 0.274 (missed) | 0.127 (missed) | 0.091 | model | model at vtune 1.25 V |
| FoM with core power, and with total power, mid-tune | | 185.5 and 182.2 dB | | | model and extracted | model, main, power |
| Model frequency against the transient, code 3, mid-tune | 1 % at most | 0.29 % | 0.39 % | 0.01 % | model and extracted | model |
| Largest difference of tone sidebands, model against transient, mid-tune | 1 dB at most, tt | 0.17 dB | | | model and extracted | tones |
| Γ_dc/Γ_rms at tankp, iref 54, 60 and 66 µA, mid-tune | 0.1 at most, tt | 0.003, 0.086, 0.202 (missed at 66 µA, pending) | | | extracted | isf |
| Start-up to 0.6 Vpp after a 1 ns supply ramp | 50 ns at most | 2.74 ns | 8.27 ns | 2.26 ns | extracted | startup |
| Tail current at 5 and 10 ns of start-up | | 8.19 and 8.54 mA | 1.09 and 5.59 mA | 11.3 and 11.7 mA | extracted | startup |
| Start-up, 30 mismatch samples at each of -20 and 85 C | 50 ns at most | | 10.49 ns worst | | extracted | startup |
| Start-up, 300 mismatch samples at each of -20 and 85 C | 50 ns at most | | 11.08 ns worst (seed 149, -20 C) | | extracted | `make montecarlo` on commit a229d74, outside CI (`doc/montecarlo.md`) |
| Tail V_SD less V_dsat over the steady cycles | 0.1 V at least | 0.52 V | 0.19 V | 0.84 V | extracted | main |
| Supply power, mid-tune | 16 mW at most, tt | 7.28 mW | | | extracted | power |
| Fast and static supply pushing, vtune 1.25 V | fast within 10 MHz/V (stretch), tt | +46.5 MHz/V fast | +52.8 and +56.9 MHz/V | +28.6 and +31.0 MHz/V | extracted | supply_step (tt), `make supply-steps` on commit a229d74 (ss_cold and ff_hot) |
| Test-mode count error, k = 4 | 1 count at most | 0.33 | 0.15 | 0.73 | extracted and RTL | count |
| Dead tank (iref at 0): done, count without error, pass | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | extracted and RTL | count at iref 0 |
| Buffer start-up, loop phase margin | 20 ns, 45 deg | 0.95 ns, 84.0 deg | 0.93 ns, 64.4 deg | 0.94 ns, 89.5 deg | extracted | buffer |
| Highest off-plate voltage, steady and start-up | 1.98 V at most | | | 1.15 and 1.64 V | extracted | main, startup |
| gm_n/gm_p at the balance point | 0.85 to 1.15 | 1.04 | 1.09 | 1.146 | schematic | balance (`signoff run signoff/dalo_balance.toml` at tt in the CI run; ss_cold and ff_hot from `signoff sim` of the same bench with the tail at 160 fingers, not run again) |
| Core alone with its inductor and feed, code 3 | 2.35 to 2.50 GHz at tt | 2.443 GHz | | | extracted | `signoff run signoff/dalo_core.toml` |
| Macro alone with its inductor and feed, code 3 | 2.35 to 2.50 GHz at tt | 2.419 GHz | | | the macro extracted | `signoff run signoff/dalo_macro.toml` |
| Area of the macro, and of its drawn leaves | | 66,550 and 54,545 µm² | | | layout | section "Hard macro" |
| Logic bench failures (1586 checks) | 0 at most | 0 | | | RTL in Icarus | logic |
| Output bits unknown after reset | 0 at most | 0 | | | RTL in Icarus | reset |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns at least | +0.351 and +0.100 ns | | | OpenROAD, routed | flow |
| Routing violations | 0 at most | 0 | | | OpenROAD, routed | flow |

The curves in the sections below (tuning, window, supply pushing over the whole supply range, power-up and peak detector) come from runs made before the core's extraction kept every finger's body network, as each section names, and were not run again. Those runs saw each group of the core's fingers load the tank through one body network, with about 11 % less swing than the CI run's.

FoM = −L(1 MHz) + 20 log(f0 / 1 MHz) − 10 log(P / 1 mW). Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes the ISF from impulse injection into a settled transient and the noise densities from `.noise` with the tank held at 16 points along one cycle, folds each generator's densities near 0, f0, 2 f0 and 3 f0 with the harmonics of its effective ISF, and is checked against small current tones injected into the core's transient. `doc/model.md` gives the method and the check.

## Tail filter option

`dalo_vco_filter` puts L_t between the tail's drain and the pairs' common source and C_t from the tail's drain to vdd, so that the tail's noise near 2 f0 is shunted and the pairs' common source sees a high impedance at 2 f0. The filter mode's rows with the limits of their counterparts run in CI at 60 µA. Its coverage, count and ISF run outside CI (`make filter-mode`, recorded in `doc/filter_mode.md`).

Figures at mid-tune and 60 µA, beside the mode without the filter (CI run, every drawn block extracted):

| Figure | Without filter | Filter |
|---|---|---|
| Phase noise at 1 MHz, tt, ss_cold, ff_hot (model) | -123.1, -125.8, -119.2 dBc/Hz | -123.4, -125.4, -117.7 dBc/Hz |
| 1/f³ corner, tt, ss_cold, ff_hot (model; the model carries the tail's low-frequency noise through top's held transfers and reads it low close in) | 44.3, 17.9, 75.5 kHz | 33.5, 17.7, 88.3 kHz |
| Frequency, code 3, tt | 2.433 GHz | 2.450 GHz |
| Differential swing, tt | 1.61 Vpp | 1.51 Vpp |
| Tail current, tt | 1.82 mA | 1.81 mA |
| Core power, tt | 3.39 mW | 3.37 mW |
| Total supply power, tt | 7.28 mW | 7.31 mW |
| FoM with core power, tt | 185.5 dB | 185.9 dB |
| Γ_dc/Γ_rms at tankp (model), tt, ss_cold, ff_hot | 0.084, 0.078, 0.149 | 0.021, 0.046, 0.205 |
| Tail V_SD less V_dsat, tt and ss_cold | 0.52 and 0.19 V | 0.49 and 0.13 V |
| Start-up at ss_cold, nominal and worst mismatch sample at -20 and 85 C (30 samples each without the filter, 10 with it) | 8.27 and 10.49 ns | 8.97 and 9.20 ns |
| Model frequency against the transient, tt and ss_cold | 0.29 and 0.39 % | 1.08 and 1.26 % |

The filter gains 0.3 dB at tt and loses 0.4 and 1.6 dB at ss_cold and ff_hot, with the same FoM within half a dB. This core is current-limited, so its pairs hardly enter triode and there is no triode loading for the filter to remove. At tt 51 % of the 1/f² noise comes in near f0, and the largest generators are the inductor's loss (24 %) and the pair devices (10 to 15 % each), which the filter does not touch; the tail and its bias are not among the five largest at tt and ss_cold (model bench, CI run). And the 2 f0 voltage that the filter lets grow on `top` modulates the PMOS pair's drive: the swing falls by 6 % (1.61 to 1.51 Vpp). At ff_hot, where the ISF's DC term is 0.15 of the rms, three segments of the bias filter's resistor give 14 % of the 1/f² region each through the band near DC, and 19 % each with the filter, whose DC term is larger. With the filter the model's frequency misses the transient by just over 1 % at tt and ss_cold, which no row holds (the filter mode's rows take the frequency from the transient).

The best current was found with `signoff sim signoff/dalo.toml model_filter --corner tt --at iref_bias=...` on commit df0ca90, with the core alone extracted and each group of its fingers on one body network, and was not run again (model, mid-tune):

| iref (µA) | 48 | 56 | 60 | 63 | 66 | 69 | 72 | 84 |
|---|---|---|---|---|---|---|---|---|
| Phase noise at 1 MHz (dBc/Hz) | -119.9 | -122.2 | -122.9 | -123.1 | -123.0 | -122.6 | -121.8 | -118.2 |
| 1/f³ corner (kHz; the model carries the tail's low-frequency noise through top's held transfers and reads it low close in) | 34.1 | 10.7 | 7.4 | 19.0 | 33.8 | 50.9 | 67.7 | 102.3 |

Two points of the filter mode are open, and `signoff/pending` lists them:

- C_t is 5.45 pF, not 20 pF or more. Held straight on the tail's drain, a C_t from about 40 pF up keeps that node where it was for longer than the tank's envelope takes to settle, and the two relax against each other: with 87 pF the envelope collapses and recovers about every 50 ns at ss_cold and the divider loses edges (design notes, "Figures that moved once the fingers kept their body networks"). 21.8 pF holds the filter mode's main rows, but the option is not developed further and C_t stays at three MIM units.
- With the filter the ISF's DC term at mid-tune reads 0.096, 0.020 and 0.177 of the rms at 54, 60 and 66 µA (isf_filter at tt, every drawn block extracted, `signoff sim` on commit a89f1f5), so the +10 % point misses. Before the fingers kept their body networks the −10 % point missed instead (0.211 at 54 µA, core alone extracted), and three values of L_t were tried against it (design notes, "ISF window of the filter mode"). The row is marked out of reach.

The filter mode's division at ss_cold reads 16.000 at 60 µA (CI run, every block extracted). With L_t at 1.2 or 1.3 nH it had read 16.54 and 16.43 (core alone extracted), the prescaler losing edges as the envelope moves.

## Frequency coverage

A PLL selects the coarse band once, at power-up, and then tunes with vtune alone. The table gives each code's range from vtune = vdd (low end) to vtune = 0 (high end), from the `coverage` bench of the CI run (every drawn block extracted). The VCO covers 2.096 to 2.619 GHz at tt, 2.076 to 2.569 GHz at ss_cold and 2.149 to 2.645 GHz at ff_hot.

| Code | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) |
|---|---|---|---|
| 0 | 2.378 to 2.619 | 2.395 to 2.569 | 2.395 to 2.645 |
| 1 | 2.332 to 2.561 | 2.339 to 2.506 | 2.356 to 2.594 |
| 2 | 2.287 to 2.505 | 2.287 to 2.446 | 2.318 to 2.545 |
| 3 | 2.245 to 2.452 | 2.239 to 2.389 | 2.281 to 2.499 |
| 4 | 2.205 to 2.401 | 2.194 to 2.335 | 2.246 to 2.455 |
| 5 | 2.167 to 2.353 | 2.152 to 2.284 | 2.213 to 2.413 |
| 6 | 2.130 to 2.307 | 2.113 to 2.236 | 2.180 to 2.372 |
| 7 | 2.096 to 2.264 | 2.076 to 2.191 | 2.149 to 2.334 |

Over the whole of vtune, code 1 reaches the 2.35 to 2.50 GHz band at tt and ss_cold and code 2 at ff_hot, and adjacent codes overlap by at least 148.2, 101.5 and 159.6 MHz. A PLL should keep vtune inside the tuning window below, though, and there each code spans 66 to 97 MHz (`coverage_window`, CI run):

| Code | tt, vtune 1.1 to 1.4 V (GHz) | ss_cold (GHz) | ff_hot (GHz) |
|---|---|---|---|
| 0 | 2.457 to 2.554 | 2.457 to 2.536 | 2.440 to 2.526 |
| 1 | 2.406 to 2.499 | 2.399 to 2.476 | 2.398 to 2.480 |
| 2 | 2.357 to 2.447 | 2.345 to 2.418 | 2.358 to 2.437 |
| 3 | 2.312 to 2.398 | 2.294 to 2.364 | 2.320 to 2.396 |
| 4 | 2.269 to 2.352 | 2.247 to 2.313 | 2.283 to 2.357 |

Inside the window the band is covered by codes 0 to 3 at tt and ff_hot and 0 to 2 at ss_cold, with at least 40.3, 18.4 and 37.2 MHz of overlap between adjacent codes that reach it. The project row asks for 20 MHz, so ss_cold misses it (`signoff/pending`). The band selection must therefore pick among three or four codes for the target frequency, which the test mode's counter can do at power-up. After a fast supply ramp the power-on kick runs the tail above its steady current, so the frequency reads low until the bias has settled. Band selection and production counts wait for several of the filter's 2.5 µs time constants after the kick's 2 µs.

## Tuning gain

The I-MOS varactor's C-V step lies where vtune is a threshold above the tank's common mode, so the tuning curve is an S: below about 0.8 V the gain is under 50 MHz/V, and it peaks near 1.15 to 1.45 V depending on the corner. `make tuning-grid` (outside CI, run on commit df0ca90 with the core alone extracted and each group of its fingers on one body network, not run again) runs every code at every corner on a 0.1 V grid of vtune and finds the widest window in which the gain of each code that reaches the band stays within 2:1 over the three corners: **1.1 to 1.4 V**, with a worst ratio of 1.79 (code 4). Inside it:

| Code | tt (MHz/V) | ss_cold (MHz/V) | ff_hot (MHz/V) |
|---|---|---|---|
| 0 | 335 to 365 | 243 to 348 | 258 to 351 |
| 1 | 317 to 351 | 224 to 334 | 246 to 338 |
| 2 | 298 to 338 | 207 to 318 | 234 to 323 |
| 3 | 284 to 322 | 190 to 305 | 225 to 310 |
| 4 | 267 to 309 | 172 to 292 | 215 to 300 |

For the charge pump and loop filter this means:

- Within one code the gain spans at most 1.79:1 over the window and the corners (code 4), and over codes 0 to 4 it spans 172 to 365 MHz/V, 2.1:1, or +46 % and −31 % about 250 MHz/V. The loop's bandwidth follows the gain unless the charge-pump current compensates it, so a pump current set per code (or measured at power-up with the counter at two vtune values) keeps the spread to the 1.79:1 of one code.
- The window's top, 1.4 V, leaves 0.2 V for the charge pump's up source at a 1.6 V supply, and its bottom, 1.1 V, leaves 1.1 V for the down source. A pump with a cascoded PMOS source needs its outputs held inside the window, so the loop's lock range is the window's 90 MHz a code, not the whole vtune range.
- Outside the window the gain falls to a few MHz/V below 0.8 V. A loop that leaves the window in a transient sees its gain collapse, so the band selection should land the target near the window's centre.

![Frequency against vtune for every code at tt, and the gain of every code at three corners with the window shaded (extracted core, make tuning-grid)](tuning.png)

## In the tuning window

Every headline figure in "Results" is taken at mid-tune (vtune = vdd/2, 0.9 V at tt) unless it names another vtune, and a PLL holds vtune between 1.1 and 1.4 V. There the ISF's DC term is no longer balanced. Its path is the tank's common mode: noise current that reaches a tank node at low frequency lifts the common mode by about 26 Ω per ampere (code 3, tt), the varactors see that lift as a change of vtune and pull the frequency by the local gain, and the change of swing that comes with it pulls the frequency through the bend of the tank's C-V across the swing. At mid-tune the two pulls cancel, and across the window the second turns round and adds to the first (design notes, "DC term of the ISF that follows the tank's common mode"). At tt the DC term therefore grows from 0.084 of the rms at mid-tune to 0.274 at 1.25 V (model, CI run). The phase noise at 1 MHz stays more than 14 dB inside its limit at 1.25 V at every corner.

| Figure | Limit | vtune | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|
| Phase noise at 1 MHz | −108 dBc/Hz at most | 1.1 V | −122.8 dBc/Hz | −124.9 dBc/Hz | −120.6 dBc/Hz | model, `make window` (older record) |
| | | 1.25 V | −123.2 dBc/Hz | −125.8 dBc/Hz | −122.1 dBc/Hz | model, CI run |
| | | 1.4 V | −120.9 dBc/Hz | −124.0 dBc/Hz | −122.3 dBc/Hz | model, `make window` (older record) |
| 1/f³ corner (the model carries the tail's low-frequency noise through top's held transfers and reads it low close in) | 200 kHz at most | 1.1 V | 33.8 kHz | 24.3 kHz | 55.7 kHz | model, `make window` (older record) |
| | | 1.25 V | 50.1 kHz | 29.0 kHz | 31.2 kHz | model, CI run |
| | | 1.4 V | 72.5 kHz | 62.6 kHz | 20.5 kHz | model, `make window` (older record) |
| Γ_dc/Γ_rms at tankp | 0.1 at most, stretch | 1.1 V | 0.073 | 0.004 | 0.013 | model, `make window` (older record) |
| | | 1.25 V | 0.274 | 0.127 | 0.091 | model, CI run |
| | | 1.4 V | 0.401 | 0.310 | 0.043 | model, `make window` (older record) |

The rows at 1.25 V come from the CI run, on every drawn block's extraction with every finger's body network kept. The rows at 1.1 and 1.4 V, the plot and `doc/window.md` (which also gives the isf bench's own checks at each point) come from `make window` on the sources of commit 1ec32c9, before the hard macro and with each group of the core's fingers on one body network, and were not run again. The DC term misses its stretch row at 1.25 V at tt and ss_cold, and in the older record at 1.4 V at tt and ss_cold. At ff_hot the balance moves down into the window, so the DC term is largest at mid-tune there (0.149 at 0.9 V against 0.091 at 1.25 V, CI run). Three attempts on the core did not bring the term under 0.1 in the window with the rows at mid-tune met (design notes, "Three attempts on the balance in the window").

![Phase noise at 1 MHz, 1/f³ corner, DC term of the ISF and gain against vtune at three corners, code 3 (model, every block extracted, make window on commit 1ec32c9)](window.png)

The path at tt, codes 1 and 3, from `make window-path` (run before the hard macro, not run again): the DC term from pulses and from a steady current into tankp, and the varactors' share of it, beside the local gain, the frequency's pull by the tank's common mode and by its swing.

![DC term of the ISF against vtune and its path at tt (model, extracted blocks, make window-path)](window_path.png)

## Supply pushing

A PLL holds vtune where the loop puts it, so pushing is taken with vtune fixed in volts at the window's ends and centre, code 3. The `supply_step` bench runs the whole VCO (every block extracted), steps its supply by 20 mV and reads the frequency over 80 periods from 20 ns after the step against a quiet run. That is the fast pushing, which a PLL sees for supply noise above its loop bandwidth. Static pushing comes from a run 20 mV higher from the start, with the bias filter settled. `make supply-steps` runs every corner (`doc/supply_step.md`, commit a229d74), and CI runs 1.25 V at tt against a stretch aim of 10 MHz/V.

| vtune | tt, fast / static (MHz/V) | ss_cold | ff_hot |
|---|---|---|---|
| 1.1 V | 36.9 / 40.1 | 38.0 / 50.9 | 29.5 / 33.8 |
| 1.25 V | 46.5 / 46.8 | 52.8 / 56.9 | 28.6 / 31.0 |
| 1.4 V | 48.3 / 45.2 | 66.0 / 49.1 | 19.7 / 21.9 |

Before the bias filter's capacitor moved from vss to vdd, the tail's gate followed only a third of a step, the tail's current rose by 10 to 15 mA/V, and the fast pushing read −131 to +220 MHz/V against the same static figures (the same bench on commit 1c3ff01). The tail's path is now 1.4 MHz/V at tt and 1.25 V. Nearly all that is left comes from the varactors' n-well, which sits on vdd so that they never accumulate: with the well held apart, static pushing fell from 57.1 to 1.2 MHz/V on the schematic core. Pushing is 20 to 66 MHz/V, well under the window's tuning gain (170 to 365 MHz/V at tt), so 10 mV of supply noise above the loop bandwidth moves the frequency by at most 0.66 MHz.

Over the whole supply range, from 1.6 to 1.98 V, `model/pushing.py` (`make datasheet-runs`) gives the static figure from transients at each supply and from the model's C-V. It was run on commit df0ca90, before the blocks were drawn, before the power-on kick, whose static path through the tail is 0.15 MHz/V, and before the core's fingers kept their body networks.

| vtune | tt, transistors / model (MHz/V) | ss_cold | ff_hot |
|---|---|---|---|
| 1.1 V | 42.4 / 41.7 | 36.3 / 33.1 | 40.6 / 45.7 |
| 1.25 V | 48.8 / 52.5 | 51.1 / 43.2 | 35.4 / 39.7 |
| 1.4 V | 44.8 / 50.9 | 53.6 / 56.6 | 23.3 / 25.4 |

![Frequency against supply with vtune fixed, at three corners (model, and transistors, extracted core)](supply.png)

## Power-up

After a supply ramp the kick's 4 pF lifts its gate and holds the tail's gate at vss, so the tail starts hard. The kick lets go after about 2 µs and the gate settles to the mirror at the filter's 2.5 µs time constant. The `bias_ramp` bench (mirror diode, `dalo_bias` drawn and extracted, and the tail with its drain 0.9 V under vdd; `make datasheet-runs`, run on commit 06ab731) gives the time from the start of the ramp to half the tail's steady current:

| Supply ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ns | 0.006 ns | 0.008 ns | 0.004 ns |
| 100 ns | 61 ns | 75 ns | 51 ns |
| 1 µs | 0.62 µs | 0.75 µs | 0.51 µs |
| 3 µs | 1.85 µs | 2.24 µs | 1.53 µs |
| 10 µs | 8.5 µs | 11.2 µs | 6.3 µs |

Ramps up to a few µs fire the kick. A 10 µs ramp does not, and the gate then follows the mirror about 1 µs behind it. With the capacitor on vss, as before, the gate was left wherever the ramp's capacitive divider put it: at ss_cold a 100 ns ramp left the tail under half its current until 1.48 µs. In the VCO the pairs' stack bounds the tail's current while the gate is held, to 8.5 mA at tt and 5.6 mA at ss_cold at 10 ns (startup bench, CI run), for the kick's 2 µs and then the filter's settling. Start-up is taken after a 1 ns ramp, as the specification states it.

After a fast supply ramp the power-on kick runs the tail above its steady current, so the frequency reads low until the bias has settled. Band selection and production counts wait for several of the filter's 2.5 µs time constants after the kick's 2 µs.

## Curves

![Phase noise against offset at the three corners, with and without the tail filter (model, extracted core)](phase_noise.png)

The phase-noise curves are the model's estimate at each corner, at mid-tune, from the model and model_filter runs of the CI run (every drawn block extracted), with the 1/f² and 1/f³ regions summed. Close in, the curve leaves out the tail's low-frequency noise and reads low.

![Peak detector output against the differential swing (extracted core, make datasheet-runs)](peak_detector.png)

The peak detector's curve is taken on the whole VCO at code 3 and mid-tune (commit df0ca90, core alone extracted with each group of its fingers on one body network, not run again), with iref swept from 30 to 90 µA to set the swing. vpeak reads 0.07 to 0.24 V for 0.6 to 2.0 Vpp at tt. At 1.4 Vpp it reads about 0.11 V at ss_cold, 0.13 V at tt and 0.16 V at ff_hot, so vpeak serves as an amplitude monitor and not as an absolute measurement.

The plots are written by `datasheet/plot_datasheet.py` (`make datasheet`). The phase-noise curve reads the model's run folders of `make check`, and the tuning, supply and peak-detector curves read the sweeps of `make datasheet-runs`, which CI does not run and which were last run before the fingers kept their body networks.

## Test mode

The tester reads the frequency through `dalo_counter`. With a reference of f_ref and a window of k, the exact count is

    count = f_vco / 16 × 2^k / f_ref

so at 2.433 GHz a window of k = 4 reads 24.33 and k = 12 reads 6228. The count is an integer, so the reading is within one count of that figure, and a longer window gives a finer reading (one count is 100 MHz of tank frequency at k = 4, 6.25 MHz at k = 8 and 0.39 MHz at k = 12). At 2.8 GHz and k = 12 the count is about 7200, inside the 13-bit range. The `count` bench checks the whole chain at k = 4 on the transistors at every corner, and the `logic` bench checks the RTL at k = 4 and 12 and in the fault cases (a stopped prescaler, a dropout, an illegal k, a reset inside a window). A dead tank gives count 0, pass 0 and error 1.
