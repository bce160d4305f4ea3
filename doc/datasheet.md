# DALO datasheet

DALO is a 2.4 GHz differential LC VCO for the clock PLL of a 2.5 Gb/s optical-link transceiver, built as a hard macro in SKY130. Each figure on this page is marked as schematic, extracted or model and names the run that made it.

## How it works

The oscillator is a complementary cross-coupled pair. An nfet_01v8_lvt pair (100/0.25 µm) sits below the tank and a pfet_01v8 pair (512/0.15 µm) above it, and one long-channel PMOS tail (2 × 700/1 µm) feeds the PMOS pair's sources from vdd. The tail mirrors the 60 µA taken from the iref pin by 80/3, so the core runs at 1.6 mA. A 25 kΩ and 16 pF filter sits between the mirror diode and the tail gate, and its capacitor returns to vss so that a supply ramp turns the tail on hard.

The two pairs are sized for equal gm at the balance point (gm_n/gm_p = 1.06 at tt). With equal gm the rising and falling halves of the tank waveform are alike, the DC term of the impulse sensitivity function (ISF) stays small, and little of the devices' flicker noise is converted into phase noise. This is the design's defining choice, and it is why the 1/f³ corner sits in the kHz range at the typical corner.

The tank is a lumped 2 nH differential inductor with a Q of 10 (3.05 Ω in series), which stays outside the drawn core. Each tank node carries about 4.2 pF at mid-tune: the pairs, a fixed MIM capacitor, an I-MOS varactor (pfet_01v8, 1000/0.15 µm, gate on the tank, source and drain on vtune, n-well on vdd) and a 3-bit binary MIM bank. A bank bit joins two MIM units through an NMOS series switch. An off bit's plates are held near vdd/2 through res_high_po dividers, so no junction is forward biased and no switch sees more than the supply.

Both tank nodes drive an identical self-biased inverter buffer, so the tank stays symmetric. The tankp buffer clocks a TSPC divide-by-16 prescaler whose output is the div pin, and the tankn buffer drives a dummy prescaler. A pair of NMOS source followers into a 1 pF hold capacitor gives vpeak, which rises with the swing.

For production test, div clocks the counter `dalo_counter`. A start edge opens a gate of 2^k cycles of the 100 MHz tester reference (k from 4 to 12), the prescaler edges inside it are counted and latched, and pass compares the count with the band limits on pins. At 2.448 GHz and k = 4 the exact count is 2.448 GHz / 16 × 160 ns = 24.48. A dead prescaler gives count 0, pass 0 and error 1 after a time-out of 64 reference cycles.

The core (both pairs, the tail, the varactors and the bank) is drawn with klayout.db: the pairs interdigitated ABBA with dummies, the varactors and the bank mirrored about the core's axis, and tankp and tankn routed as mirror images on met4. It covers 150.8 × 224.3 µm (33,823 µm²) and adds 447 fF of wiring on tankp and 442 fF on tankn.

![Drawn core](layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V, 1.8 V typical |
| vtune | in | Fine tuning, 0 V to vdd. A higher vtune gives a lower frequency |
| bank2, bank1, bank0 | in | Coarse band, binary. A 1 adds capacitance, so code 0 is the top of the range |
| iref | in | Reference current, 60 µA drawn out of the pin |
| div | out | Tank frequency divided by 16, rail to rail |
| vpeak | out | Peak detector output, rises with the tank swing |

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
| Reference clock of the counter | | 100 | | MHz |

Sign-off runs three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low). Five more crossings of process, supply and temperature are run outside CI (`make crossings`, recorded in `doc/crossings.md`).

## Results

Every figure below comes from `signoff run signoff/dalo.toml` (run by `make check` and CI) unless its run says otherwise. "Extracted" means the whole VCO simulated with Magic's extraction of the drawn core and the other blocks as schematics. "Schematic" means no block is extracted. "Model" means the Python model fed by simulations of the extracted core at that corner.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Frequency, code 3, mid-tune | 2.35 to 2.50 GHz at tt | 2.448 GHz | 2.398 GHz | 2.443 GHz | extracted | main |
| Division ratio of div | 15.99 to 16.01 | 16.000 | 16.001 | 16.000 | extracted | main |
| Differential swing, code 3, steady | | 1.45 Vpp | 1.61 Vpp | 1.41 Vpp | extracted | main |
| vpeak, code 3, steady | | 0.135 V | 0.128 V | 0.163 V | extracted | main |
| Phase noise at 1 MHz, mid-tune | -108 dBc/Hz at most (-115 stretch at tt) | -123.2 dBc/Hz | -124.7 dBc/Hz | -121.0 dBc/Hz | model | model |
| 1/f³ corner | 200 kHz at most (stretch) | 8.5 kHz | 41.5 kHz | 151.7 kHz | model | model |
| Model frequency against the transient, code 3, mid-tune | 1 % at most | 0.29 % | 0.39 % | 0.00 % | model and extracted | model |
| Largest model error at the ends of the supply and vtune sweeps | | 0.31 % | 0.39 % | 0.29 % | model and extracted | model |
| Γ_dc/Γ_rms at tankp, iref 54, 60 and 66 µA | 0.1 at most, tt | 0.070, 0.011, 0.059 | | | extracted | isf |
| Start-up to 0.6 Vpp after a 1 ns supply ramp | 50 ns at most | 3.1 ns | 13.6 ns | 2.6 ns | extracted | startup |
| Start-up, 30 mismatch samples at each of -20 and 85 C | 50 ns at most | | 14.0 ns worst | | extracted | startup |
| Tail V_SD less V_dsat over the steady cycles | 0.1 V at least | 0.50 V | 0.16 V | 0.84 V | extracted | main |
| Supply power, mid-tune | 16 mW at most, tt | 4.61 mW | | | extracted | power |
| Test-mode count error, k = 4 | 1 count at most | 0.52 | 0.02 | 0.57 | extracted and RTL | count |
| Dead tank (iref at 0): count, pass, error | count 0 or error 1, pass 0 | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 | extracted and RTL | count at iref 0 |
| Buffer start-up, loop phase margin | 20 ns, 45 deg | 0.93 ns, 83.7 deg | 0.93 ns, 64.8 deg | 0.92 ns, 90.5 deg | schematic | buffer |
| Highest off-plate voltage, steady and start-up | 1.98 V at most | | | 1.13 and 1.49 V | extracted | main, startup |
| gm_n/gm_p at the balance point | | 1.06 | 1.09 | 1.14 | schematic | balance (`signoff run signoff/dalo_balance.toml` at tt, `signoff sim` of the same bench at ss_cold and ff_hot) |
| Core alone with its inductor, code 3 | 2.35 to 2.50 GHz at tt | 2.446 GHz | | | extracted | `signoff run signoff/dalo_core.toml` |
| Core area | | 33,823 µm² (150.8 × 224.3 µm) | | | layout | `layout/dalo_core.py` |
| Logic bench failures (1586 checks) | 0 at most | 0 | | | RTL in Icarus | logic |
| Output bits unknown after reset | 0 at most | 0 | | | RTL in Icarus | reset |
| Worst setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns at least | +0.351 and +0.100 ns | | | OpenROAD, routed | flow |
| Routing violations, cells | 0 at most | 0, 521 cells | | | OpenROAD, routed | flow |

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model takes the ISF from impulse injection into a settled transient and the noise densities from `.noise` with the tank held at 16 points along one cycle. `doc/model.md` gives the method. At tt the 1/f² region comes 35 % from the NMOS pair, 30 % from the inductor's loss, 23 % from the PMOS pair and 5 % from the tail.

## Frequency coverage

A PLL selects the coarse band once, at power-up, and then tunes with vtune alone. The table gives each code's range from vtune = vdd (low end) to vtune = 0 (high end), from the `coverage` bench of `signoff run signoff/dalo.toml` on the extracted core.

| Code | tt (GHz) | ss_cold (GHz) | ff_hot (GHz) |
|---|---|---|---|
| 0 | 2.388 to 2.643 | 2.401 to 2.591 | 2.405 to 2.675 |
| 1 | 2.341 to 2.580 | 2.345 to 2.523 | 2.365 to 2.621 |
| 2 | 2.296 to 2.521 | 2.293 to 2.460 | 2.327 to 2.570 |
| 3 | 2.254 to 2.466 | 2.245 to 2.401 | 2.291 to 2.521 |
| 4 | 2.214 to 2.414 | 2.200 to 2.346 | 2.255 to 2.475 |
| 5 | 2.176 to 2.365 | 2.157 to 2.294 | 2.222 to 2.431 |
| 6 | 2.139 to 2.318 | 2.117 to 2.245 | 2.189 to 2.388 |
| 7 | 2.105 to 2.274 | 2.080 to 2.199 | 2.158 to 2.348 |

After band selection the whole 2.35 to 2.50 GHz band is reached with one code at every corner: code 1 at tt and ss_cold, code 2 at ff_hot. Over all codes the VCO covers 2.105 to 2.643 GHz at tt, 2.080 to 2.591 GHz at ss_cold and 2.158 to 2.675 GHz at ff_hot without a gap, since adjacent codes overlap by at least 151, 108 and 167 MHz.

Note that the tuning curve is far from linear (plot below). Below vtune ≈ vdd/2 the varactors barely move, about 4 to 35 MHz/V for code 3 at tt, and between vdd/2 and vdd the gain is 180 to 250 MHz/V. Mid-tune (vtune = 0.9 V), where the main figures are taken, sits on the knee. A PLL around DALO must therefore allow for a loop gain that changes by a factor of about seven across vtune. The band selection above uses the full range of vtune.

![Frequency against vtune for every code, tt (extracted core, make datasheet-runs)](tuning.png)

## Curves

![Phase noise against offset at the three corners (model, extracted core)](phase_noise.png)

The phase-noise curves are the model's estimate at each corner from the same run as the table, with the 1/f² and 1/f³ regions summed. Above the 1/f³ corner the curve falls at 20 dB a decade.

![Frequency against supply at code 3 (model, and transistors at the ends, extracted core)](supply.png)

Frequency against supply is taken with vtune at vdd/2, so it includes the tuning voltage's move with the supply. The model gives all three supplies, and the transistors are run at 1.6 V and 1.98 V and at the corner's own supply.

![Peak detector output against the differential swing (extracted core, make datasheet-runs)](peak_detector.png)

The peak detector's curve is taken on the whole VCO at code 3 and mid-tune, with iref swept from 30 to 90 µA to set the swing. vpeak reads 0.11 to 0.21 V for 1.2 to 1.8 Vpp at tt. Between the corners it moves by about 30 mV at a given swing, so vpeak serves as an amplitude monitor and not as an absolute measurement.

The plots are written by `datasheet/plot_datasheet.py` (`make datasheet`). The phase-noise and supply curves read the model's run folders of `make check`, and the tuning and peak-detector curves read the sweeps of `make datasheet-runs`, which CI does not run.

## Test mode

The tester reads the frequency through `dalo_counter`. With a reference of f_ref and a window of k, the exact count is

    count = f_vco / 16 × 2^k / f_ref

so at 2.448 GHz a window of k = 4 reads 24.48 and k = 12 reads 6267. The count is an integer, so the reading is within one count of that figure, and a longer window gives a finer reading (one count is 100 MHz of tank frequency at k = 4, 6.25 MHz at k = 8 and 0.39 MHz at k = 12). At 2.8 GHz and k = 12 the count is about 7200, inside the 13-bit range. The `count` bench checks the whole chain at k = 4 on the transistors at every corner, and the `logic` bench checks the RTL at k = 4 and 12 and in the fault cases (a stopped prescaler, a dropout, an illegal k, a reset inside a window). A dead tank gives count 0, pass 0 and error 1.
