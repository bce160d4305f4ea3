# DALO

DALO is a 2.4 GHz differential complementary LC VCO hard macro in SKY130, built for the clock PLL of a 2.5 Gb/s optical-link transceiver. A cross-coupled pair of nfet_01v8_lvt devices below and pfet_01v8 devices above is fed from one long-channel PMOS tail, and the two pairs are sized for equal gm so that the tank waveform stays symmetric and the DC term of the ISF stays small. I-MOS varactors tune within a band, a 3-bit MIM bank selects the band, and a TSPC divide-by-16 prescaler clocks a SystemVerilog counter that production testers use to measure the frequency.

```
  iref ──► dalo_bias ── vbias ──► tail PMOS (2 x 700/1 um, 1.6 mA)
                                       │ top
                          PMOS pair (pfet_01v8, 512/0.15 um)
  vtune ──► I-MOS varactors ──┤ tankp        tankn ├── 3-bit MIM bank ◄── bank2 bank1 bank0
                              ├── dalo_inductor, 2 nH, Q = 10 ──┤
                          NMOS pair (nfet_01v8_lvt, 100/0.25 um) ── vss
  tankp ──► dalo_buffer ──► dalo_prescaler (÷16) ──► div ──► dalo_counter ──► count, pass, done, error
  tankn ──► dalo_buffer ──► dummy prescaler (same load as the tankp side)
  tankp, tankn ──► dalo_peak ──► vpeak
```

Every block is at transistor level. The core (`dalo_core`, both pairs, the tail, the varactors and the bank) is drawn by `layout/dalo_core.py` with klayout.db, passes the kit's KLayout deck and Magic's DRC, matches its schematic in netgen and covers 33,823 µm² (150.8 × 224 µm). Magic finds 447 fF of wiring on tankp and 442 fF on tankn. Every bench of `signoff/dalo.toml` simulates that extracted core, with its parallel fingers merged by `layout/merge_fingers.py`, and the other blocks as schematics. The layout is shown in `doc/layout.png`. The datasheet, which explains the design and gives its curves, is [doc/datasheet.md](doc/datasheet.md).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V, 1.8 V typical |
| vtune | in | Fine tuning, 0 V to vdd (higher vtune gives a lower frequency) |
| bank2, bank1, bank0 | in | Coarse band, binary, 1 adds capacitance (code 0 is the top of the range) |
| iref | in | Reference current of 60 µA drawn out of the pin |
| div | out | Tank frequency divided by 16, rail to rail |
| vpeak | out | Peak detector output, rises with the tank amplitude |

The counter (`rtl/dalo_counter.sv`) has the ports ref_clk, rst_n, start, div_clk, window_log2[3:0], band_lo[12:0], band_hi[12:0], count[12:0], pass, done and error. A start edge opens a gate of 2^k reference cycles (k from 4 to 12). The prescaler edges in that window are counted, latched and compared with the band limits.

## Results

The figures below come from `signoff run signoff/dalo.toml`, which `make check` runs. The core is extracted in every run, and the other blocks are schematics. The Run column names the bench. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| Frequency at code 3, mid-tune | 2.35 to 2.50 GHz at tt | 2.448 GHz | 2.398 GHz | 2.443 GHz | met | main, extracted core |
| Division ratio | 15.99 to 16.01 | 16.000 | 16.001 | 16.000 | met | main, extracted core |
| Tail V_SD over the steady cycles less V_dsat | 0.1 V at least | 0.50 V | 0.16 V | 0.84 V | met | main, extracted core |
| Start-up to 0.6 Vpp, nominal | 50 ns | 3.1 ns | 13.6 ns | 2.6 ns | met | startup, extracted core |
| Start-up, 30 mismatch samples at -20 and 85 C | 50 ns | | 14.0 ns worst | | met | startup, extracted core |
| Lowest frequency over all codes | 2.35 GHz at most | 2.105 GHz | 2.080 GHz | 2.158 GHz | met | coverage, extracted core |
| Highest frequency over all codes | 2.50 GHz at least | 2.643 GHz | 2.591 GHz | 2.675 GHz | met | coverage, extracted core |
| Least overlap of adjacent codes | 0 MHz at least | 150.7 MHz | 108.2 MHz | 166.8 MHz | met | coverage, extracted core |
| Γ_dc/Γ_rms, injection at tankp, 60 µA | 0.1 at most, tt | 0.011 | | | met | isf, extracted core |
| Γ_dc/Γ_rms at 54 and 66 µA of iref | 0.1 at most, tt | 0.070 and 0.059 | | | met | isf, extracted core |
| Supply power, mid-tune | 16 mW at most, tt | 4.61 mW | | | met | power, extracted core |
| Count error, k = 4 | 1 count at most | 0.52 | 0.02 | 0.57 | met | count, extracted core and RTL |
| Buffer start-up | 20 ns at most | 0.93 ns | 0.93 ns | 0.92 ns | met | buffer, schematic |
| Buffer loop phase margin | 45 deg at least | 83.7 deg | 64.8 deg | 90.5 deg | met | buffer, schematic |
| Core alone with its inductor, code 3 | 2.35 to 2.50 GHz at tt | 2.446 GHz | | | met | core in `signoff/dalo_core.toml`, extracted |
| Dead tank (iref at 0): done, unflagged count, pass | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | met | count at iref 0, extracted core and RTL |
| Phase noise at 1 MHz, mid-tune | -108 dBc/Hz at most (-115 stretch at tt) | -123.2 dBc/Hz | -124.7 dBc/Hz | -121.0 dBc/Hz | met | model, extracted core |
| 1/f³ corner | 200 kHz at most (stretch) | 8.5 kHz | 41.5 kHz | 151.7 kHz | met | model, extracted core |
| Model frequency against the transient | 1 % at most | 0.29 % | 0.39 % | 0.00 % | met | model, extracted core |
| Failed checks of the logic bench (1586 checks) | 0 at most | 0 | | | met | logic, RTL in Icarus |
| Output bits unknown after reset | 0 at most | 0 | | | met | reset, RTL in Icarus |
| Worst setup and hold slack of the routed counter, slow and fast | 0 ns at least | +0.351 and +0.100 ns | | | met | flow, OpenROAD on sky130_fd_sc_hd |
| Detailed-routing violations | 0 at most | 0 | | | met | flow, OpenROAD on sky130_fd_sc_hd |

The pairs are sized for equal gm at the balance point. `signoff/dalo_balance.toml` runs the operating point on the schematic, because device names do not survive extraction, and gives gm_n = 11.4 mS and gm_p = 10.8 mS at tt, a ratio of 1.06 (1.09 at ss_cold and 1.14 at ff_hot). At that point the tail sits in triode at ss_cold (0.05 V of V_SD), which is the start-up state and why start-up takes 14 ns there. In steady oscillation the tail's drain rides about 0.35 V lower and the tail keeps 0.16 V above V_dsat.

The ISF's DC term still moves with the tail current. It crosses zero near 61 µA of iref on the extracted core and reads 0.070 and 0.059 of the rms at 54 and 66 µA, with each pulse's phase read from the bench's reference run. Before the pairs and the varactor were resized, the bench read 0.180 at 66 µA as a plain mean over the pulse index. `make isf-sweep` runs the bench at five currents, and the design notes give the curves and the three attempts.

Project rows in `signoff/dalo.toml` hold the findings of the design reviews: bank plate and switch voltages (at most 1.13 V steady and 1.49 V during start-up, lowest plate -0.04 V), the tail's headroom, the division at the top of the band (16 at every corner), the idle buffer (0 prescaler edges) and the accuracy of the ISF bench. Four planted faults are caught on every run: a bias diode of half width fails `tail_headroom`, a bias diode given its width per finger (a quarter of its width) drives the tank into voltage limiting and fails `model_agreement`, a via left out between the NMOS pair and the tank trunk fails LVS, and a counter cleared on the gate's rising edge (review R4) fails `logic_bench`. Open items, each with its reason, go in `signoff/pending`, which `make check` prints. It is empty now.

The counter's own bench (`make logic-bench`) runs the RTL in Icarus around a behavioural VCO and prescaler. It counts at the band ends of each corner, at 24.1 and 24.9 counts with the reference phase swept (k = 4 and 12), with the prescaler stopped before or inside a window, through a dropout and a window that recovers halfway, with illegal windows, a held start and a reset inside a window. Each check is written to `logic_checks.log` in the run folder, and a miss is also printed. The reset test (`make reset-test`) powers up four counters with unknown registers, resets them with the clocks running, stopped, without a prescaler and from power-up, and counts every output bit that is unknown afterwards.

Each block's shortest bench has also been run outside CI at five crossings of process, supply and temperature (`make crossings`: ss at 1.6 V and 85 C, ff at 1.6 V and 85 C, ff at 1.98 V and -20 C, ff with res and cap high, ss with res and cap low). Every row is met there, with the extracted core, and `doc/crossings.md` gives every figure. The least margins are 0.19 V of tail headroom and 116 MHz of code overlap (both ss with res and cap low) and 17.4 ns of start-up there. The first run found the prescaler bench too short for a late first edge at ff and -20 C, and the bench now runs 44 ns.

## Running it

```
make            # builds the counter's d_cosim library, draws and extracts the core, runs the main bench at tt
make check      # pytest, then signoff run on every configuration in signoff/, then the pending list
make crossings  # the shortest benches at the five crossings, outside CI, into doc/crossings.md
make filter-mode  # the tail filter option's coverage, count and ISF at three reference currents, outside CI, into doc/filter_mode.md
make isf-sweep  # the isf bench at five reference currents, outside CI
make flow       # the counter through OpenROAD's stock flow, as the flow bench runs it
make logic-bench reset-test     # the counter's own bench and reset test in Icarus
make datasheet-runs datasheet   # the datasheet's sweeps outside CI, then its plots
```

The datasheet's plots need matplotlib (`python3 -m pip install matplotlib`), which CI does not install.

`.ci/run` installs the Python packages and calls `make check` with an empty HOME. It fails on a sign-off verdict of FAIL or ERROR.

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
| KLayout's Python module (`$PYTHON_EXE`), Magic and netgen | The core's layout, its DRC, extraction and LVS |

## CPU time

Each bench carries a time limit (`minutes` in `signoff/dalo.toml`). The CPU time of one run at tt with the extracted core, measured with `signoff sim` under `/usr/bin/time`, is below. It includes signoff's check that the merged netlist matches the schematic and Magic's capacitance. Magic's extraction and the match (`signoff extract`) take 5 s, and the whole of `signoff run signoff/dalo_core.toml` (DRC, LVS, extraction, the core bench and the layout fault) takes 121 CPU-seconds. The whole of `.ci/run` on a clean clone with an empty HOME took 28.0 minutes of wall time and 118 CPU-minutes on 8 cores, of which `signoff run signoff/dalo.toml` took about 26 minutes (18 for the rows and 8 for the faults). Every configuration ended in SIGNOFF PASS.

| Bench | What it runs | CPU at tt |
|---|---|---|
| main | dalo_vco, code 3, mid-tune, 60 ns | 38 s |
| startup | dalo_vco from a 1 ns supply ramp, 55 ns (one sample; the mismatch row runs 60) | 34 s |
| buffer | dalo_buffer into dalo_prescaler, tone and idle, 40 ns, and the loop's .ac | 22 s |
| prescaler | five dividers at 2.45 GHz, the top frequency, 2.0 GHz and stopped clocks, 44 ns | 79 s |
| coverage | dalo_vco, 8 codes at both tuning ends, 28 ns each (50 ns at code 0) | 237 s |
| power | dalo_vco, code 3, mid-tune, 40 ns | 27 s |
| count | dalo_vco with dalo_counter through d_cosim, until done (about 300 ns) | 189 s |
| count at iref 0 | the same with the tank dead, until the time-out's done (about 950 ns) | 283 s |
| isf | dalo_core with its buffers and detector, six runs of 300 ns at 1 ps (three currents in sign-off) | about 620 s a current |
| model | C-V, whole-VCO transients at five points, ISF of both nodes and .noise at 16 phases | about 300 s |
| flow | dalo_counter through OpenROAD on 2 cores | 188 s (2.4 minutes of wall time) |
| balance | operating point of dalo_vco on the schematic | about 12 s |
| logic | dalo_counter in Icarus around the behavioural VCO, 7.9 ms simulated | 10 s |
| reset | four dalo_counter instances in Icarus from power-up | 1.5 s |

## Files

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: dalo_vco (top), dalo_core, dalo_inductor, dalo_bias, dalo_buffer, dalo_prescaler, dalo_peak |
| `benches/` | ngspice decks, one a bench, and the shared stimuli: `vco_code3.sp` (main, power, count, balance, peak_curve and the model), `vco_bank_sweep.sp` (coverage and tuning) and `core_code3.sp` (isf and the model) |
| `layout/` | The core's klayout.db script, the finger merge of its extraction and the script behind `doc/layout.png` |
| `rtl/` | dalo_counter, its d_cosim wrapper and the make fragment that builds it |
| `tb/` | The counter's self-checking bench, its behavioural VCO and prescaler, the reset test and their make fragment |
| `model/` | The phase-noise and frequency model and the command of the model bench (`doc/model.md`) |
| `flow/` | The counter's ORFS configuration, its constraints and the script that runs it |
| `datasheet/` | The configuration of the datasheet's sweeps and the script behind its plots |
| `signoff/` | Locked limits, the configurations (whole VCO, drawn core, balance point) and the pending list |
| `crossings/` | The configuration that adds the crossings for `make crossings` |
| `filter_mode/` | The configuration that adds the tail filter mode's coverage, count and ISF for `make filter-mode` |
| `tests/` | pytest checks, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design notes, the model's description, the crossings record and the plots |
