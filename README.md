# DALO

<img src="doc/macro.png" alt="The drawn macro" width="220" align="right">

DALO is a 2.4 GHz differential complementary LC VCO hard macro in SKY130, 163.0 × 408.3 µm (66,550 µm²) with its pins and LEF abstract, built for the clock PLL of a 2.5 Gb/s optical-link transceiver. A cross-coupled pair of nfet_01v8_lvt devices below and pfet_01v8 devices above is fed from one long-channel PMOS tail, and the two pairs are sized for equal gm so that the tank waveform stays symmetric and the DC term of the ISF stays small at mid-tune (not in the tuning window, see Results). I-MOS varactors tune within a band, a 3-bit MIM bank selects the band, and a TSPC divide-by-16 prescaler clocks a SystemVerilog counter that production testers use to measure the frequency. An option puts a tail second-harmonic filter between the tail and the pairs.

```
  iref ──► mirror diode (6 x 10/1 um, in the tail array) ── dalo_bias (100 kohm, 16 pF to vdd, power-on kick) ── vbias
                                   tail PMOS (176 x 10/1 um, 1.8 mA) ── tail
                    dalo_vco: tail = top      dalo_vco_filter: L_t (1.5 nH) from tail to top, C_t (5.45 pF) from tail to vdd
                          PMOS pair (pfet_01v8, 512/0.15 um) ── top
  vtune ──► I-MOS varactors ──┤ tankp        tankn ├── 3-bit MIM bank ◄── bank2 bank1 bank0
                              ├─ dalo_feed ─ dalo_inductor, 2 nH, Q = 10 ─ dalo_feed ─┤   (lp, ln)
                          NMOS pair (nfet_01v8_lvt, 100/0.25 um) ── vss
  tankp ──► dalo_buffer ──► dalo_prescaler (÷16) ──► div ──► dalo_counter ──► count, pass, done, error
  tankn ──► dalo_buffer ──► dummy prescaler (same load as the tankp side)
  tankp, tankn ──► dalo_peak ──► vpeak
```

Every block is at transistor level, and every block but the two lumped inductors is drawn with klayout.db, one short script a block in `layout/` sharing the drawing helpers of `layout/draw.py`. Each drawn block passes the kit's KLayout deck and Magic's DRC, matches its schematic in netgen, and has its own configuration of kind analog in `signoff/` with a row on that block alone. The core (`dalo_core`: both pairs, the tail and its mirror diode, the varactors and the bank) is drawn by `layout/dalo_core.py`. The diode's six fingers are the tail's own 10/1 µm fingers, in common centroid with the tail's 176, with dummies at the row ends and one vdd strap shared with the tail, so the mirror ratio is 88/3 by construction. The core covers 36,371 µm² (150.8 × 241.2 µm), and with the bias filter, two buffers, the peak detector and two prescalers the drawn leaves cover 54,545 µm² (section "Drawn blocks" of the datasheet).

The hard macro `dalo_macro` (`cells/dalo_macro.spice`) is everything of `dalo_vco` but the tank inductor. `layout/dalo_macro.py` places the drawn leaves and draws the straight wires between their pin boxes: the core at the top, with the pairs' end of its tank trunks under the edge where the inductor lands on the met5 pins `lp` and `ln`, the buffers and the peak detector under the trunks' other ends, the prescalers upright in the corners inside their own tap rings, and the bias filter at the bottom, with vdd and vss on met5 down both sides. The macro passes DRC and LVS, Magic writes its LEF, and `signoff/dalo_macro.toml` runs the main bench on the macro's own extraction. `dalo_vco` is the macro with `dalo_inductor` across its tank pins and the tank path's resistance (`cells/dalo_feed.spice`, 0.182 Ω a side, printed by the layout script) in series on each side, in every deck that has the inductor. Every bench of `signoff/dalo.toml` simulates the leaves extracted, the core and the bias filter with each group of parallel fingers as one instance multiplied by m (`layout/merge_fingers.py`), which keeps every finger's body network, and only the inductors and the feed's resistance as models. The layouts are shown in `doc/macro.png`, `doc/layout.png` (core) and `doc/blocks.png` (the other leaves). The datasheet, which explains the design and gives its curves, is [doc/datasheet.md](doc/datasheet.md).

## Ports and modes

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V, 1.8 V typical |
| vtune | in | Fine tuning, 0 V to vdd (higher vtune gives a lower frequency); 1.1 to 1.4 V for a PLL |
| bank2, bank1, bank0 | in | Coarse band, binary, 1 adds capacitance (code 0 is the top of the range) |
| iref | in | Reference current of 60 µA drawn out of the pin |
| div | out | Tank frequency divided by 16, rail to rail |
| vpeak | out | Peak detector output, rises with the tank amplitude |
| lp, ln | tank | The macro's tank pins on met5 at its top edge, where the 2 nH differential inductor lands (`dalo_macro` only; `dalo_vco` holds the inductor) |

The integrator picks the mode by the top cell, which has the same pins in both: `dalo_vco` joins the core's `tail` and `top` pins (the mode without the filter, which every locked row runs), and `dalo_vco_filter` puts `dalo_tail_inductor` (L_t, lumped, outside the drawn blocks like the tank inductor) from tail to top and `dalo_tail_filter` (C_t) from tail to vdd. The filter gains 0.3 dB of phase noise at 1 MHz at tt and loses 0.4 and 1.6 dB at ss_cold and ff_hot, at mid-tune and this core's current (section "Tail filter option" of the datasheet), so `dalo_vco` is the recommended mode.

The counter (`rtl/dalo_counter.sv`) has the ports ref_clk, rst_n, start, div_clk, window_log2[3:0], band_lo[12:0], band_hi[12:0], count[12:0], pass, done and error. A start edge opens a gate of 2^k reference cycles (k from 4 to 12). The prescaler edges in that window are counted, latched and compared with the band limits.

## Results

The figures below come from the CI run, `.ci/run` on a clean clone of commit a229d74 beside shared/ with an empty HOME, whose `make check` runs `signoff run` on every configuration. Every drawn leaf (core, bias filter, buffers, peak detector, prescalers and, in the filter mode, C_t) is extracted in every whole-VCO run, the core with each group of parallel fingers as one instance multiplied by m, and only the two inductors and the tank path's resistance are models. The Run column names the bench and whether the figure is extracted, a schematic, the model or the RTL. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Every ISF and phase-noise figure is taken at vtune = vdd/2 (mid-tune) unless it names 1.25 V, the centre of the tuning window (1.1 to 1.4 V) where a PLL holds vtune. The coverage_window rows span the whole window.

| Figure | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Frequency at code 3, mid-tune | 2.35 to 2.50 GHz at tt | 2.433 GHz | 2.385 GHz | 2.426 GHz | met | main, extracted |
| Division ratio | 15.99 to 16.01 | 16.000 | 16.000 | 16.000 | met | main, extracted |
| Tail V_SD over the steady cycles less V_dsat | 0.1 V at least | 0.52 V | 0.19 V | 0.84 V | met | main, extracted |
| Start-up to 0.6 Vpp, nominal | 50 ns | 2.74 ns | 8.27 ns | 2.26 ns | met | startup, extracted |
| Tail current at 5 and 10 ns of start-up, nominal (review E6) | | 8.19 and 8.54 mA | 1.09 and 5.59 mA | 11.3 and 11.7 mA | printed | startup, extracted |
| Start-up, 30 mismatch samples at -20 and 85 C | 50 ns | | 10.49 ns worst | | met | startup, extracted |
| Lowest frequency over all codes | 2.35 GHz at most | 2.096 GHz | 2.076 GHz | 2.149 GHz | met | coverage, extracted |
| Highest frequency over all codes | 2.50 GHz at least | 2.619 GHz | 2.569 GHz | 2.645 GHz | met | coverage, extracted |
| Least overlap of adjacent codes | 0 MHz at least | 148.2 MHz | 101.5 MHz | 159.6 MHz | met | coverage, extracted |
| Least overlap of codes 0 to 4 with vtune in 1.1 to 1.4 V (review D1) | 20 MHz at least | 40.3 MHz | 18.4 MHz | 37.2 MHz | missed at ss_cold, pending | coverage_window, extracted |
| Γ_dc/Γ_rms, injection at tankp, 60 µA, mid-tune | 0.1 at most, tt | 0.086 | | | met | isf, extracted |
| Γ_dc/Γ_rms at 54 and 66 µA of iref, mid-tune | 0.1 at most, tt | 0.003 and 0.202 | | | missed at 66 µA, pending | isf, extracted |
| Supply power, mid-tune | 16 mW at most, tt | 7.28 mW | | | met | power, extracted |
| Frequency per volt of a 20 mV supply step, vtune 1.25 V (review E7) | within 10 MHz/V (stretch), tt | +46.5 MHz/V | | | missed, pending | supply_step, extracted |
| Count error, k = 4 | 1 count at most | 0.33 | 0.15 | 0.73 | met | count, extracted and RTL |
| Dead tank (iref at 0): done, unflagged count, pass | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | met | count at iref 0, extracted and RTL |
| Buffer start-up | 20 ns at most | 0.95 ns | 0.93 ns | 0.94 ns | met | buffer, extracted |
| Buffer loop phase margin | 45 deg at least | 84.0 deg | 64.4 deg | 89.5 deg | met | buffer, extracted |
| Core alone with its inductor and feed, code 3 | 2.35 to 2.50 GHz at tt | 2.443 GHz | | | met | core in `signoff/dalo_core.toml`, extracted |
| Macro alone with its inductor and feed, code 3 | 2.35 to 2.50 GHz at tt | 2.419 GHz | | | met | macro in `signoff/dalo_macro.toml`, the macro extracted |
| Tank path's resistance a side (review E2) | 0.15 Ω | 0.147 Ω nominal sheets | 0.181 Ω high sheets | 0.110 Ω low sheets | met at nominal, missed at high, pending | `layout/dalo_macro.py`, layout (drawn squares) |
| Top-level wiring on lp and ln (review E2) | 50 fF a node | 49.9 and 48.0 fF | | | met | `make macro`, extracted (the macro's extraction less the leaves') |
| Phase noise at 1 MHz, mid-tune | -108 dBc/Hz at most (-115 stretch at tt) | -123.1 dBc/Hz | -125.8 dBc/Hz | -119.2 dBc/Hz | met | model, model on the extracted blocks |
| 1/f³ corner, mid-tune | 200 kHz at most (stretch) | 44.3 kHz, the model's | 17.9 kHz, the model's | 75.5 kHz, the model's | missed at tt and ff_hot (stretch); the model carries the tail's low-frequency noise through top's held transfers and reads it low close in | model, model on the extracted blocks |
| Phase noise at 1 MHz, vtune 1.25 V (review E1) | -108 dBc/Hz at most | -123.2 dBc/Hz | -125.8 dBc/Hz | -122.1 dBc/Hz | met | model, model on the extracted blocks |
| 1/f³ corner, vtune 1.25 V (review E1) | 200 kHz at most | 50.1 kHz, the model's | 29.0 kHz, the model's | 31.2 kHz, the model's | missed at tt and ff_hot (stretch); the model carries the tail's low-frequency noise through top's held transfers and reads it low close in | model, model on the extracted blocks |
| Γ_dc/Γ_rms at tankp and tankn, vtune 1.25 V (review E1) | 0.1 at most (stretch) | 0.274 and 0.266 | 0.127 and 0.122 | 0.091 and 0.088 | missed at tt and ss_cold, pending | model, model on the extracted blocks |
| Model frequency against the transient | 1 % at most | 0.29 % | 0.39 % | 0.01 % | met | model, model on the extracted blocks |
| Model against injected tones, largest difference (review D3), mid-tune | 1 dB at most, tt | 0.17 dB | | | met | tones, model against the extracted blocks |
| Failed checks of the logic bench (1586 checks) | 0 at most | 0 | | | met | logic, RTL in Icarus |
| Output bits unknown after reset | 0 at most | 0 | | | met | reset, RTL in Icarus |
| Worst setup and hold slack of the routed counter, slow and fast | 0 ns at least | +0.351 and +0.100 ns | | | met | flow, OpenROAD on sky130_fd_sc_hd |
| Detailed-routing violations | 0 at most | 0 | | | met | flow, OpenROAD on sky130_fd_sc_hd |

Each drawn block's own configuration holds it alone, drawn and extracted, at the three corners:

| Block | Row | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| dalo_bias | Filter corner, within 10 % of the schematic's 57.8, 49.4 and 69.1 kHz | 55.2 kHz | 47.3 kHz | 65.9 kHz | met | bias in `signoff/dalo_bias.toml` |
| dalo_buffer | Start-up, phase margin, idle divider edges | 0.95 ns, 84.0 deg, 0 | 0.93 ns, 64.4 deg, 0 | 0.94 ns, 89.5 deg, 0 | met | buffer in `signoff/dalo_buffer.toml` |
| dalo_peak | vpeak at a 1.45 Vpp tone, within 2 % of the schematic's 0.417, 0.291 and 0.540 V | 0.419 V | 0.292 V | 0.542 V | met | peak in `signoff/dalo_peak.toml` |
| dalo_prescaler | Division at 3.1 GHz | 16.000 | 16.000 | 16.000 | met | prescaler_block in `signoff/dalo_prescaler.toml` |
| dalo_tail_filter | C_t at 2 f0, within 10 % of the schematic's 5.45, 6.12 and 4.82 pF | 5.70 pF | 6.36 pF | 5.07 pF | met | tail_filter in `signoff/dalo_tail_filter.toml` |

The same rows with the tail filter (`dalo_vco_filter`, project rows with the limits of their counterparts, 60 µA):

| Figure | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Frequency at code 3, mid-tune | 2.35 to 2.50 GHz at tt | 2.450 GHz | 2.399 GHz | 2.441 GHz | met | main_filter, extracted |
| Division ratio | 15.99 to 16.01 | 16.000 | 16.000 | 16.000 | met | main_filter, extracted |
| Tail V_SD over the steady cycles less V_dsat | 0.1 V at least | 0.49 V | 0.13 V | 0.83 V | met | main_filter, extracted |
| Start-up to 0.6 Vpp, nominal | 50 ns | 2.71 ns | 8.97 ns | 2.27 ns | met | startup_filter, extracted |
| Start-up, 10 mismatch samples at -20 and 85 C | 50 ns | | 9.20 ns worst | | met | startup_filter, extracted |
| Supply power, mid-tune | 16 mW at most, tt | 7.31 mW | | | met | power_filter, extracted |
| Phase noise at 1 MHz, mid-tune | -108 dBc/Hz at most | -123.4 dBc/Hz | -125.4 dBc/Hz | -117.7 dBc/Hz | met | model_filter, model on the extracted blocks |
| Model against injected tones, largest difference, mid-tune | 1 dB at most, tt | 0.93 dB | | | met | tones_filter, model against the extracted blocks |

The core's extraction keeps every finger's body network. `layout/merge_fingers.py` writes each group of parallel fingers as one finger multiplied by m, which ngspice applies to the body network as well, so the group loads the tank exactly as its fingers do (`tests/test_merge_fingers.py` holds the PMOS pair's half and a varactor against their fingers at 2.4 GHz). With the fingers as Magic extracts them the main bench reads 1.610 Vpp and 2.4332 GHz at tt against 1.611 Vpp and 2.4330 GHz merged, in a tenth of the time (design notes, "Merged fingers that loaded the tank").

Outside CI, `make montecarlo` runs the start-up over 300 fixed-seed mismatch samples at 1.6 V, slow, at -20 and 85 C with every drawn block extracted (`doc/montecarlo.md`, run on commit a229d74). Every sample starts, the slowest in 11.08 ns (seed 149 at -20 C), with a median of 8.28 ns at -20 C and 4.46 ns at 85 C. The run took 11.3 minutes of wall time on 8 jobs and about 88 CPU-minutes.

The tail's bias was reviewed for start-up and supply steps (review E6 and E7). At ss_cold the pairs' stack leaves the tail little V_SD while the swing is small, and three attempts on the pairs' headroom each broke a row, so the core is unchanged. The filter's capacitor in `dalo_bias` returns to vdd, so that the tail's gate follows a supply step, and a power-on kick holds the gate at vss after a supply ramp, so that the tail starts hard: start-up at ss_cold takes 8.27 ns, with the tail at 1.09 mA at 5 ns and 5.59 mA at 10 ns (CI run). `make supply-steps` gives fast and static pushing at every corner at 1.1, 1.25 and 1.4 V (`doc/supply_step.md`, commit a229d74): fast 20 to 66 MHz/V and static 22 to 57 MHz/V, with the tail's path within 5.5 MHz/V everywhere. What is left is the varactors' n-well on vdd, and the stretch row at 10 MHz/V stays open (design notes, "Tail bias at start-up and against supply steps").

Outside CI, `make filter-mode` runs the filter mode's coverage, count and ISF at 54, 60 and 66 µA and at 57, 63 and 69 µA, and its CI rows at 63 µA at every corner (`doc/filter_mode.md`). That record was made with the core alone extracted and each group of the core's fingers on one body network, and has not been run again. With every drawn block extracted, the filter mode's ISF ratio at mid-tune reads 0.096, 0.020 and 0.177 at 54, 60 and 66 µA (`signoff sim filter_mode/dalo_filter_mode.toml isf_filter --corner tt --at iref_bias=54u,60u,66u` on commit a89f1f5), so the +10 % point misses (pending, marked out of reach).

The pairs are sized for equal gm at the balance point. `signoff/dalo_balance.toml` runs the operating point on the schematic, because device names do not survive extraction, and gives gm_n/gm_p = 1.04 at tt (1.09 at ss_cold and 1.146 at ff_hot from `signoff sim` of the same bench with the tail at 160 fingers, not run again).

In the tuning window the balance is lost: at vtune 1.25 V the ISF's DC term reads 0.274 of the rms at tt, 0.127 at ss_cold and 0.091 at ff_hot, while the phase noise at 1 MHz stays at −122.1 dBc/Hz or lower at every corner (CI run). The DC term follows the tank's common mode, which the varactors turn into frequency at the local gain, plus the swing's pull through the C-V's bend; the two cancel at mid-tune and add in the window (datasheet, section "In the tuning window"). Three attempts on the core did not hold 0.1 in the window with the rows at mid-tune met. `make window` (the window's ends at 1.1 and 1.4 V, `doc/window.md`) and `make window-path` were run before the hard macro and before the fingers kept their body networks, and have not been run again.

The ISF's DC term still moves with the tail current. At mid-tune it reads 0.003, 0.086 and 0.202 of the rms at 54, 60 and 66 µA (CI run), so its zero sits near 54 µA and the row at 66 µA misses (pending). The rows at 54 and 66 µA run only the ±1 % pulses (`isf_checks = 0`), and the run at 60 µA also runs the bench's own checks. `make isf-sweep` runs the bench at five currents.

Project rows in `signoff/dalo.toml` hold the findings of the design reviews: bank plate and switch voltages (at most 1.15 V steady and 1.64 V during start-up, lowest plate -0.04 V), the tail's headroom, the division at the top of the band (16 at every corner), the idle buffer (0 prescaler edges), the accuracy of the ISF bench, the coverage inside the tuning window, the model against injected tones and the filter mode's rows. Eight planted faults are caught on every run: two patches leave the mirror diode one pair of fingers (a third of its width, 5.3 mA of tail), which must fail `tail_headroom` in one and `model_agreement` in the other, the power-on kick's drains left off the tail's gate hold the tail off after the supply ramp and fail `startup_corners`, a C_t of 87 pF (48 MIM units, schematic and drawing) makes the filter mode squeg and fails `filter_main_division`, a via left out between the NMOS pair and the tank trunk fails the core's LVS, the poly contacts of the prescaler's first-stage clock gates left out fail the prescaler's LVS, the two buffers' inputs crossed in the macro's netlist fail the macro's LVS, and a counter cleared on the gate's rising edge (review R4) fails `logic_bench`.

Open items, each with its reason, go in `signoff/pending`, which `make check` prints. It holds eight: the ISF ratio at 66 µA (0.202 against 0.1), the 1/f³ corner at tt and ff_hot, which the model reads low close in, the window's code overlap at ss_cold (18.4 MHz against 20 MHz), the window's stretch rows on the ISF's DC term at vtune 1.25 V, the stretch row on fast supply pushing (+46.5 MHz/V against 10, through the varactors' n-well), C_t at 5.45 pF instead of 20 pF or more, the filter mode's ISF at +10 % of iref (a row of `make filter-mode`, outside CI, marked out of reach), and the tank path's resistance at the high sheet values (0.181 Ω a side against 0.15 Ω; 0.147 Ω at the nominal ones).

The counter's own bench (`make logic-bench`) runs the RTL in Icarus around a behavioural VCO and prescaler. It counts at the band ends of each corner, at 24.1 and 24.9 counts with the reference phase swept (k = 4 and 12), with the prescaler stopped before or inside a window, through a dropout and a window that recovers halfway, with illegal windows, a held start and a reset inside a window. Each check is written to `logic_checks.log` in the run folder, and a miss is also printed. The reset test (`make reset-test`) powers up four counters with unknown registers, resets them with the clocks running, stopped, without a prescaler and from power-up, and counts every output bit that is unknown afterwards.

Each block's shortest bench has also been run outside CI at five crossings of process, supply and temperature (`make crossings`: ss at 1.6 V and 85 C, ff at 1.6 V and 85 C, ff at 1.98 V and -20 C, ff with res and cap high, ss with res and cap low; recorded in `doc/crossings.md`, run on commit a229d74 with every drawn block extracted). Every row is met there but `main_frequency`, which the specification holds at typical alone, so that its status there only says where the centre code lands (2.300 to 2.531 GHz). The least margins are 0.21 V of tail headroom and 110 MHz of code overlap, both at ss with res and cap low, where start-up takes 7.4 ns. The count error reads up to 0.56 counts (ff at 1.6 V and 85 C), which is where the exact count's fraction falls at that crossing, not a lost edge.

## Running it

```
make            # builds the counter's d_cosim library, draws the blocks and the macro, extracts them, runs the main bench at tt
make check      # pytest, then signoff run on every configuration in signoff/, then the pending list
make crossings  # the shortest benches at the five crossings, outside CI, into doc/crossings.md
make montecarlo # start-up over 300 fixed-seed mismatch samples at 1.6 V, slow, -20 and 85 C, outside CI, into doc/montecarlo.md
make filter-mode  # the tail filter option at 60 uA and at its best current (63 uA), outside CI, into doc/filter_mode.md
make isf-sweep  # the isf bench at five reference currents, outside CI
make window     # the model from 0.6 to 1.6 V of vtune and the isf bench's checks in the tuning window, outside CI, into doc/window.md
make window-path  # the path of the ISF's DC term against vtune at tt, codes 1 and 3, outside CI, into doc/window_path.png
make supply-steps # fast and static supply pushing at every corner and at 1.1, 1.25 and 1.4 V, outside CI, into doc/supply_step.md
make flow       # the counter through OpenROAD's stock flow, as the flow bench runs it
make logic-bench reset-test     # the counter's own bench and reset test in Icarus
make datasheet-runs datasheet   # the datasheet's sweeps outside CI, then its plots
```

The datasheet's plots need matplotlib (`python3 -m pip install matplotlib`), which CI does not install.

`.ci/run` installs the Python packages, checks that the tools below are on the machine, and calls `make check` with an empty HOME. It fails on a sign-off verdict of FAIL or ERROR. `signoff run signoff/dalo.toml` ends in `SIGNOFF OPEN` while `signoff/pending` holds a row of it, which is not signed off.

The project needs these tools on the machine:

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim | Every bench |
| Verilator 5 and ngspice's `vlnggen` script | The counter's d_cosim library |
| Icarus Verilog 13 | The counter's logic bench and reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | The flow of the counter |
| Python 3 with numpy, scipy and pytest | The tests in `tests/` |
| The SKY130 PDK under `$PDK_ROOT` | Device models |
| KLayout's Python module (`$PYTHON_EXE`), Magic and netgen | The layouts, their DRC, extraction and LVS, and the macro's LEF |

## CPU time

Each bench carries a time limit (`minutes` in `signoff/dalo.toml`). The last clean CI run, `.ci/run` on a clone of a229d74 beside shared/ (so that signoff's lock check compared the copied limits) with an empty HOME, took 23.1 minutes of wall time and 121.3 CPU-minutes on 8 cores (7175 s of user and 106 s of system time under `/usr/bin/time`): about a minute for the build (`make -j`) and the tests, 14.8 minutes for the rows of `signoff/dalo.toml` on 7 cores and 7.2 for its faults. The eight other configurations ran beside it on the eighth core, one at a time, in about 13 minutes together (the macro's 6.1, the bias filter's 2.7, the buffer's 2.0, the core's 1.1 and the rest under a minute each). On this machine more simulations than cores cost more than they gain: eleven main benches side by side took 81 to 89 s of CPU each against 51 s alone, so the whole VCO's configuration leaves one core to the others (design notes, "CI at 40.6 minutes with the fingers' body networks kept"). The table gives each bench's share of the run of a229d74, as the time from the first to the last file of each of its run folders, with at most 7 runs on 7 cores, so it stands for CPU time.

| Bench | What it runs in CI | Runs | Time, all runs | One run at tt |
|---|---|---|---|---|
| model | C-V, whole-VCO transients, ISF of both nodes at a 3 ps ceiling, `.noise` and transfers at 16 phases, at three corners at mid-tune and at vtune 1.25 V | 6 | 730 s | 119 s, and 126 s at 1.25 V |
| coverage | dalo_vco, 8 codes at both tuning ends, 28 ns each (50 ns at code 0) | 3 | 689 s | 240 s |
| count | dalo_vco with dalo_counter through d_cosim until done, live and with iref at 0 | 6 | 657 s | 190 s live, 27 s dead |
| isf | dalo_core with its buffers and detector: a quiet 40 ns run, then at 60 µA six runs to 2 ns past the last pulse's reading, about 285 ns at a 3 ps ceiling (the ±1 % and ±0.5 % pulses, a zero pulse and their references), at 54 and 66 µA the ±1 % pulses alone | 3 | 580 s | 284 s at 60 µA, 151 and 144 s at 54 and 66 µA |
| startup | dalo_vco from a 1 ns supply ramp at an 8 ps ceiling: three corners to 55 ns and 60 mismatch samples to 25 ns | 63 | 568 s | 18 s at ss_cold, 7 to 12 s a sample |
| coverage_window | codes 0 to 4 at vtune 1.1 and 1.4 V | 3 | 466 s | 163 s |
| model_filter | the model with the tail filter, at mid-tune | 3 | 378 s | 133 s |
| tones, tones_filter | the core's transient with six tone runs and the model's held transfers, at tt | 1 each | 267 s and 270 s | the same |
| startup_filter | as startup with the filter: three corners and 20 mismatch samples | 23 | 255 s | 19 s at ss_cold, 8 to 13 s a sample |
| prescaler | five dividers at 2.45 GHz, the top frequency, 2.0 GHz and stopped clocks, 44 ns | 3 | 213 s | 80 s |
| supply_step | dalo_vco at vtune 1.25 V, four runs of 90 ns: quiet, a 20 mV step, 20 mV higher throughout and iref 10 % high | 1 | 179 s | the same |
| flow | dalo_counter through OpenROAD on 2 cores | 1 | 158 s of wall time | the same |
| main, main_filter | whole VCO at code 3, mid-tune, 66 ns | 3 each | 103 s and 109 s | 35 s and 39 s |
| buffer | dalo_buffer into dalo_prescaler, tone and idle, 40 ns, and the loop's .ac | 3 | 86 s | 27 s |
| power, power_filter | whole VCO, code 3, mid-tune, 40 ns | 1 each | 19 s and 20 s | the same |
| logic, reset | dalo_counter in Icarus | 1 each | 12 s and 1 s | the same |
| macro (`signoff/dalo_macro.toml`) | the main bench on the macro's merged extraction, at tt | 1 | 108 s with its netlists | the same |

The faults take 431 s of wall time, nearly all in `bias_diode_per_finger_width`, which rebuilds the core's extraction and runs the model bench at three corners, two at a time (430 s, against 168 s for the oversized C_t, 162 s for the half-width diode, 135 s for the kick left off the tail's gate and 12 s for the counter). On the eighth core, the macro's configuration took 78 s for DRC in KLayout and Magic, 68 s for LVS, 68 s for the extraction of the flat macro, 108 s for its row (extraction and the main bench) and 45 s for its fault (`make layout` and LVS in a copy).

Outside CI, on commit a229d74: `make montecarlo` took 11.3 minutes of wall time on 8 jobs and about 88 CPU-minutes, `make supply-steps` 6.3 minutes and about 30 CPU-minutes, and `make crossings` 12.3 minutes on 6 jobs and about 72 CPU-minutes. The other records were made before the core's fingers kept their body networks: the first of the three runs of `make filter-mode` (54, 60 and 66 µA) took 51 CPU-minutes (16 minutes of wall time on 4 jobs), `make datasheet-runs` 61 CPU-minutes (17 minutes with 4 tuning jobs), `make window` 41 minutes of wall time on 8 jobs and about 300 CPU-minutes, and `make window-path` 62 CPU-minutes, the last two with the isf bench and the model at a 1 ps ceiling.

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: dalo_vco and dalo_vco_filter (the two top cells), dalo_macro (the drawn macro), dalo_core, dalo_inductor, dalo_feed (the tank path's resistance), dalo_bias, dalo_buffer, dalo_prescaler, dalo_peak, dalo_tail_filter, dalo_tail_inductor |
| `benches/` | ngspice decks, one a bench, and the shared stimuli: `vco_code3.sp` (main, power, count, balance, peak_curve and the model), `vco_bank_sweep.sp` (coverage and tuning) and `core_code3.sp` (isf and the model) |
| `layout/` | One klayout.db script a drawn block and one for the macro, their drawing helpers (`draw.py`), Magic's script for the macro's LEF, the finger merge of the extractions and the scripts behind `doc/macro.png`, `doc/layout.png` and `doc/blocks.png` |
| `rtl/` | dalo_counter, its d_cosim wrapper and the make fragment that builds it |
| `tb/` | The counter's self-checking bench, its behavioural VCO and prescaler, the reset test and their make fragment |
| `model/` | The phase-noise and frequency model, the command of the model bench (`doc/model.md`) and the window's path study (`model/path.py`) |
| `flow/` | The counter's ORFS configuration, its constraints and the script that runs it |
| `datasheet/` | The configuration of the datasheet's sweeps, the path study and the bias ramp bench, and the script behind its plots |
| `signoff/` | Locked limits, the configurations (whole VCO, macro, each drawn block, balance point) and the pending list |
| `crossings/` | The configuration that adds the crossings for `make crossings` |
| `filter_mode/` | The configuration that adds the tail filter mode's coverage, count and ISF for `make filter-mode` |
| `tests/` | pytest checks, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes, the model's description, the crossings, filter-mode, start-up mismatch, tuning-window and supply-step records, their scripts and the plots |
