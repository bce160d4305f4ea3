# DALO design notes

Each note is a first try that failed, with its cause and the fix that is in the design now.

## dalo_core and dalo_bias

### Tail gate far above the plan's threshold

The first tail was W = 420 µm at L = 1 µm for 3.5 mA. The operating point put its gate at 0.31 V and its V_dsat at 0.42 V, because the long-channel pfet_01v8 has a threshold near 1.03 V at tt, well above the 0.7 V of a minimum-length device. The tail was widened to 1400 µm, which gives V_dsat near 0.17 V at the present 1.6 mA.

### Tail wider than the kit's bins

A single tail device of W = 1400 µm stopped the run with "could not find a valid modelname". The pfet_01v8 bins end at a total width of 1010 µm. The tail is now two instances of 700 µm.

### Varactor with drain and gate swapped

The first varactor line put the tank on the drain, since the kit's device order is d g s b. Tuning from 0 V to vdd then moved the frequency by 2 MHz. The gate is now on the tank.

### Varactor that hardly inverted

At L = 0.5 µm the pfet_01v8 threshold is near 1 V, and with its n-well on vdd the channel only inverted near vtune = vdd. The varactor is now at minimum length (threshold near 0.7 V) and 400 µm wide, which tunes one code over 70 to 115 MHz.

### No start-up after a supply ramp

With a 4 pF filter capacitor the first start-up run did not reach 0.6 Vpp in 55 ns. The tail's gate capacitance (about 12 pF) coupled the 1 ns ramp onto vbias, which sat at 0.84 V, so the tail was nearly off and then waited on a microsecond RC. The filter is now 16 pF with 25 kΩ, and the tank reaches 0.6 Vpp about 3 ns after the ramp at tt.

### Large ISF DC term at 3 mA

With a 3 mA tail the tank nodes swung from vss to 1.19 V, so the oscillator was voltage-limited, and the single-node ISF had Γ_dc/Γ_rms = 0.60 at tt (`isf`, schematic). Injections at four phases showed that positive charge delayed the phase at every phase. Quick runs with 5 ns spacing gave 0.40 at 2 mA, 0.12 at 1.5 mA and 0.24 at 1.25 mA, with the sign of Γ_dc turning over between 1.5 and 2 mA. The tail now runs at 1.6 mA (the bias diode is 3/80 of the tail) and the NMOS pair was narrowed from 80 to 64 µm to bring gm_n/gm_p from 1.14 to 1.07. The full bench then reads 0.040 at tt. Note that the ratio moves by about 0.03 for each 1 µA of iref here, so the ratio has little margin against the tail current.

### Tail headroom read at the operating point

The first `main` bench took the tail's V_SD from the operating point. At ss, 1.6 V and -20 C that gave 0.04 V against a V_dsat of 0.16 V, and this note said that the tail runs in triode there. The operating point is only the state at start-up, before the tank swings. In steady oscillation the pairs conduct in turn and the tail's drain (`xcore.top`) rides much lower, at 1.25 V average at ss_cold and 1.09 V at tt, so the tail keeps plenty of V_SD over the whole cycle. The low V_SD at the operating point is why start-up takes about 18 ns at ss_cold against 3 ns at tt, because the tail starts in triode and the pairs' small-signal gm there (6.9 and 5.9 mS) is only about twice the tank loss of 3.3 mS.

`main` now takes the least V_SD over the last 10 ns of its 60 ns run and subtracts V_dsat. The V_dsat is read from the mirror diode in `dalo_bias`, which has the tail's gate voltage, length and current density (it agrees with the tail's own figure within 1 mV at every corner), because the tail's own device name is lost once the core is extracted. The operating-point figures are still printed, with `start` in their names. The project row `tail_headroom` holds the margin to at least 0.1 V at every corner. On the schematic (`signoff sim signoff/dalo.toml main`) it reads 0.50 V at tt, 0.15 V at ss_cold, 0.85 V at ff_hot and 0.27 V at ss_cold with 85 C.

### Tail margin that lost its V_dsat

The first version of the steady tail margin in `main` subtracted a V_dsat that was set with `let` after the operating point. The transient makes a new current plot, the vector was no longer found, and every run of `main` failed at all three corners. The margin now reads the operating point's vector by its plot name (`op1.vdsat_tail`).

### Coverage bench that read no frequency

The first coverage deck took the lowest plate voltage with `vecmin([a, vecmin(...)])`, which ngspice does not accept, so every run failed. The deck now compares each plate's minimum in a `foreach` loop.

### ISF bench that read a whole period

The first ISF bench looked for each crossing a fixed 6 ns after a pulse, and in one run a crossing fell right at that instant and slipped by a period (|Γ| near 600). Every run now searches from a quarter period before the reference's first rising crossing. Note also that ngspice's `vector(n)` holds 0 to n-1, not zeros, which had set the zero pulse to five times q_max until the vectors were cleared.

### Main bench that lost its divider edges

After the fixed MIM was raised to centre code 3, the main bench found no fifth divider edge after 30 ns in its 60 ns run, so main_frequency and main_division read nothing. Both measures now start at 20 ns, which leaves room for four divider periods at ss_cold.

### Zero pulse that read 0.015

With each phase read from one rising crossing, the zero pulse whose edges were moved by T/4 read |Γ| = 0.015 against the 0.005 aimed at. The crossing log showed that the two runs differed at one crossing alone, by 10 fs, where the moved breakpoints changed the time grid around it. The bench now takes the mean of four rising and four falling crossings after each pulse, and the zero pulse reads 0.0019 at tt. Its first version searched the falling crossings from half a period before the first rising one, which is where a falling crossing lies, so some slipped by a period (Γ_rms read 62). Every search now starts a quarter period before the first rising crossing.

### ISF DC term that crossed zero at the nominal current

The `isf` row read 0.041 at 60 µA of iref, but `make isf-sweep` showed that the DC term only crossed zero there. The ratio moved by about 0.03 for each µA.

| iref (µA) | Γ_dc | Γ_rms | Γ_dc/Γ_rms |
|---|---|---|---|
| 48 | +0.101 | 0.388 | 0.259 |
| 54 | +0.069 | 0.370 | 0.187 |
| 60 | +0.014 | 0.354 | 0.041 |
| 66 | −0.064 | 0.357 | 0.180 |
| 72 | −0.126 | 0.384 | 0.327 |

The tank is symmetric, so the ISF of a differential injection has odd harmonics alone, and the DC term of a one-node pulse comes from its common-mode half. A DC current into tankp moves the frequency by Γ_dc·i/q_max, which makes a quick check. In a scratch deck ±100 µA gave 0.154, 0.016 and −0.186 at 54, 60 and 66 µA, with the sign and size of the bench. The same 100 µA raised the swing by 5.5 % and the common mode by only 7 mV, so Γ_dc follows the frequency pushing. The tank frequency itself peaked at 60 µA (2.4424, 2.4431 and 2.4419 GHz at 54, 60 and 66 µA).

We probed each device group on tankp with a 0 V source and took the fundamental of its current against the node voltage. Over 54, 60 and 66 µA the PMOS pair's equivalent capacitance went 863.0, 857.7 and 858.8 fF, the NMOS pair's 139.1, 140.0 and 141.4 fF, and the varactor's 229.9, 231.9 and 233.3 fF. The PMOS pair is the bend. Its gate capacitance falls as the swing grows and rises again once the crest drives it into triode.

The waveforms at tt, 54, 60 and 66 µA:

| iref (µA) | 54 | 60 | 66 |
|---|---|---|---|
| Differential amplitude (V) | 0.702 | 0.777 | 0.842 |
| Trough of tankp (V) | 0.157 | 0.120 | 0.094 |
| Crest below top (V) | 0.207 | 0.156 | 0.118 |
| Mean of top (V) | 1.089 | 1.076 | 1.075 |
| NMOS in triode, part of the cycle | 12 % | 18 % | 21 % |
| PMOS in triode, part of the cycle | 0 | 6 % | 14 % |
| Large-signal Gm, NMOS / PMOS (mS) | 3.60 / 3.54 | 3.56 / 3.59 | 3.53 / 3.63 |
| Tail V_SD − V_dsat, least (V) | 0.51 | 0.51 | 0.50 |

The swing meets its limit first at the NMOS trough, and the PMOS follows at the crest from 60 µA. Gm is the fundamental of one device's drain current over the fundamental of the differential voltage, times two. The large-signal ratio crosses 1 near 60 µA, while the small-signal gm_n/gm_p is 1.09. The tail is far from its limit at tt. Moving vtune to 0.6 or 1.2 V shifted the curve but barely changed its slope (0.181 to −0.200 and 0.194 to −0.052 at 54 and 66 µA), so the varactor's bias is not the cause.

We tried three changes, each read with the bench at 54, 60 and 66 µA (the ratio, with the sign of Γ_dc in brackets).

1. Varactor from 400 to 1000 µm, NMOS pair from 64/0.15 to 120/0.3, fixed MIM from 31.5 to 26.5 µm. The wider varactor adds a capacitance that rises with the swing, against the PMOS bend, and the longer NMOS pair moves the zero back to 60 µA. It read 0.075 (+), 0.023 (−) and 0.123 (−).
2. As 1, with the PMOS pair narrowed from 640 to 512 µm, the NMOS pair at 100/0.25 for equal gm, and the MIM at 28.9 µm. Less PMOS gate area means a smaller bend. It read 0.058 (+), 0.023 (−) and 0.110 (−). A pair at 0.7 of the old width reads a little flatter in the DC-current check, but leaves the tail 0.106 V above V_dsat at ss_cold, and with both pairs at half width the tank no longer starts there.
3. As 2, with the NMOS pair at 88/0.22 to move the zero up by about 3 µA. It moved the other way and read 0.035 (+), 0.035 (−) and 0.120 (−), with 0.118 at 48 µA.

Attempt 2 is the design now. It misses the 0.1 limit at 66 µA by 0.010. Its sweep, with the bench's crossing fix below:

| iref (µA) | Γ_dc | Γ_rms | Γ_dc/Γ_rms |
|---|---|---|---|
| 48 | +0.055 | 0.364 | 0.152 |
| 54 | +0.021 | 0.352 | 0.060 |
| 60 | −0.008 | 0.349 | 0.023 |
| 66 | −0.039 | 0.352 | 0.110 |
| 72 | −0.079 | 0.362 | 0.219 |

At tt the tank now swings 0.71 V differential at code 3 and mid-tune, the trough reaches 0.14 V with the NMOS in triode for 16 % of the cycle, the crest stays 0.22 V below top, and the PMOS pair no longer reaches triode. The tail keeps at least 0.13 V above V_dsat over the steady cycles at ss_cold (0.26 V at ss and 85 C, 0.48 V at tt, 0.83 V at ff_hot), although its operating point at ss_cold is still in triode. With the wider varactor one code tunes over 110 to 280 MHz, depending on code and corner, against 70 to 115 MHz before.

A capacitor from the tail node to vdd would change the bias scheme, so it was only tried as a diagnostic. An ideal 2 pF there, on the old core, moved the DC-current check from 0.154, 0.016 and −0.186 to 0.176, 0.060 and −0.124 at 54, 60 and 66 µA, so it would not fix the slope alone. With 20 pF the tank had not settled within 60 ns.

On the extracted core (the PMOS pair at 104 fingers for the layout's rows, the fixed MIM at 26.2 µm) the same bench reads 0.029 (+), 0.045 (−) and 0.128 (−) at 54, 60 and 66 µA (`signoff sim signoff/dalo.toml isf --corner tt --at iref_bias=54u,60u,66u`). The drawn wiring moved the zero of Γ_dc down to about 56 µA. `isf_ratio` is met at 60 µA, and the project row `isf_ratio_current` at 54 and 66 µA stays open in `signoff/pending` with these figures. Every ISF figure in this note (both sweeps, the three attempts and these three) was read the old way, as a plain mean over the pulse index, before the bench took each pulse's phase from its reference run (see "ISF bench that averaged uneven phases" below).

### Zero pulse that read 0.019

With the new core the zero pulse read |Γ| = 0.019 at 60 µA, and the old core read the same at 48 and 66 µA. ngspice's meas keeps seven digits of a result, which is 10 fs for a time below 100 ns and 100 fs beyond it. A scratch run that printed each step showed the mean crossings of the two runs equal, or apart by exactly 1.25 fs, which is one 10 fs digit of one crossing among eight. One 100 fs digit beyond 100 ns moves the mean by 12.5 fs, which is the 0.019. The bench now reads each crossing as a delay from a start rounded to 1 ps, so the delay keeps its seven digits.

### ISF bench that averaged uneven phases

The isf bench spaces its 32 pulses by 20 periods plus T/32, with T from the settled run, and it took Γ_dc and Γ_rms as plain means over the pulse index, as if the pulses were evenly spaced in phase. The tail bias is still settling during the run, so the period shortens (see "ISF DC term read from uneven phases" under the model). Read from the reference run's rising crossing before each pulse, the step from one pulse to the next grows from 0.196 rad at the start to 0.213 rad at the end at tt, against 2π/32 = 0.196 rad. The 32 phases span 6.37 rad instead of 6.09. The first pulses lie closer together than the last, and the last two fall among the first two near 2.1 rad, so the plain mean gave the stretch from 2 to 4.5 rad, where Γ is negative, more than its share. It read Γ_dc = −0.016 at tt, the same as the model's plain mean.

The bench now reads each pulse's phase from the reference run's rising crossing before the pulse's centre and weights each sample by half the gaps to its neighbours on the circle, which is the trapezoid rule over the sorted, wrapped phases. Γ_dc and Γ_rms are these weighted means, for the 1 % and the 0.5 % pulses alike. It also prints the span of the phases (`phase_span_rad`). Nothing else changed: the same one settled run, reference run, fixed step, ± pulses and zero pulse.

| iref (µA) | 54 | 60 | 66 |
|---|---|---|---|
| Phase span (rad) | 6.31 | 6.37 | 6.44 |
| Γ_dc, plain mean | +0.010 | −0.016 | −0.046 |
| Γ_dc, over the measured phases | +0.025 | +0.004 | −0.021 |
| Γ_rms, over the measured phases | 0.361 | 0.359 | 0.361 |
| Γ_dc/Γ_rms, plain mean | 0.029 | 0.045 | 0.128 |
| Γ_dc/Γ_rms, over the measured phases | 0.070 | 0.011 | 0.059 |

The figures are from `signoff sim signoff/dalo.toml isf --corner tt -j 3` on the extracted core. The correction lifts Γ_dc by 0.015 to 0.025, more at the higher currents, where the phases drift further. The zero of Γ_dc moves from about 56 to about 61 µA, and its slope falls from 0.0047 to 0.0039 per µA. The ratio at 60 µA now agrees with the model's 0.010 at tankp. A Fourier series up to the seventh harmonic, fitted by least squares to the same samples in a scratch script, gave the same ratios within 0.0004. The zero pulse still reads 0.0004 at most and the 1 % and 0.5 % pulses agree within 0.0003. Each current takes 610 to 625 CPU-seconds.

### Bias filter resistor heard at ff_hot

Once the model read each generator's density near DC as well as at f0, the 25 kΩ resistor of `dalo_bias` gave 60 % of the 1/f² noise at ff_hot, where the estimate fell to −116.5 dBc/Hz at 1 MHz (model, extracted core). The filter's corner was about 130 kHz, so the resistor's noise near 1 MHz still moved the tail current, and the ISF's DC term, largest at ff_hot, turned that into phase. The resistor is now 100 kΩ and the corner about 33 kHz. A scratch copy then read −119.2 dBc/Hz and a 1/f³ corner of 65.7 kHz at ff_hot (`signoff sim signoff/dalo.toml model --corner ff_hot`), with the resistor still at 33 %. The price is a power-up settling time constant of about 5 µs instead of 1.2 µs. Start-up itself does not change, because the capacitor holds the tail gate at vss for far longer than the 50 ns the row allows either way.

### ISF rows at ±10 % that ran every check

At 54 and 66 µA the row reads Γ_dc/Γ_rms alone, but the bench also ran its half-pulse and zero-pulse runs there, six runs of 300 ns at a 1 ps step and about 620 CPU-seconds a current. The parameter `isf_checks` now leaves those three runs out at these two points, and 54 µA takes 244 CPU-seconds and reads 0.076 (extracted core, `signoff sim signoff/dalo.toml isf --corner tt --at iref_bias=54u --at isf_checks=0`). The first cut kept the flag in a vector made after the settled run, and `destroy all` removed it before the loop read it, so the run stopped with "vector checks is not available". The flag is now read from its source before any analysis.

### Coverage bench that stopped short of code 7

With the 1000 µm varactor, code 7 at vtune = vdd runs near 2.06 GHz at ss_cold, and 20 periods from 15 ns no longer fitted in the 25 ns run. The measure found nothing and the row read no value. The runs now stop at 28 ns.

### Overlap that read 1000 MHz

With the wider varactor each code tunes over 110 to 280 MHz, and at ss_cold and ff_hot no pair of adjacent codes had both its meeting point's ends inside 2.35 to 2.50 GHz, which is what the bench counted. Nothing was counted and the row read its starting value of 1000 MHz. The bench now counts every pair whose stretch between the bottom of one code and the top of the next reaches into the band, and fails when there is none.

## dalo_prescaler bench

### Slow first edge at ff, 1.98 V and -20 C

At this crossing the divider fed at 2.0 GHz gave its second output edge at 16.3 ns, about 0.6 ns later than at any corner, and the fifth then fell 0.26 ns past the end of the 40 ns run. The bench printed no ratio although the divider divided by 16. The run now lasts 44 ns.

## dalo_counter

### Illegal window left done high

The first sequencer set done and error in the same cycle that a start edge cleared them, so with an illegal k the done output never fell. A tester that waits for done to drop and rise again hung on the second of two illegal starts. The start edge now clears done, pass and error, and the error is reported one reference cycle later from its own state.

### vlnggen wrote a hidden library

`ngspice vlnggen` names its output after the first source that ends in `.v`. With only `.sv` sources it built `_obj_dir` and a library called `.so`, which ls does not show. The make fragment now links the wrapper into `build/cosim` as `dalo_counter_cosim.v`, so the library is `build/cosim/dalo_counter_cosim.so`. Verilator parses it as SystemVerilog whatever the extension.

### Band limits overflowed the d_cosim input

With every counter input in one vector the wrapper needs 34 bits. The shim that vlnggen compiles sets an input bit with a shift of a plain int, so bits above 31 land on the wrong bit. The band limits are wrapper parameters instead (`COSIM_BAND_LO` and `COSIM_BAND_HI` in make), which leaves an 8-bit input vector. The first try passed them to Verilator as `-GBAND_HI=8191` into a 13-bit parameter, and Verilator stopped on WIDTHTRUNC, so the parameters are now plain integers cast at the instance.

### Dead clock reported no error

A scratch run with div_clk held low printed error 0, because the run ended at 330 ns and the timeout only expires 64 reference cycles (640 ns) after the gate closes. The logic was right. Note that the count bench ends 60 ns after the gate, so a dead tank there reads count 0 with done low, never error 1.

### Reset from power-up read 16 unknown bits

The first reset test set rst_n low in its declaration for the case where reset is held from power-up. Icarus applies such an initial value without an event, so no flip-flop saw a falling edge, and all 16 output bits stayed unknown until the first reference edge reset them through the synchroniser (`make reset-test`). The counter was right, because a real asynchronous reset acts on its level. The test now drives rst_n low at time 0 with a nonblocking assignment, which lands after every process waits on its edge, and all four cases read 0 unknown bits.

## dalo_buffer

### Idle output at the wrong rail

The first output stage had its trip point below the self-bias point, so with no tank signal the divider clock rested near vss. In a ramp with the clock held at 0 V, the prescaler's first-stage q sat near 0.9 V after the ramp and the second stage divided from it, so div kept toggling. The skew was turned around, and out now rests at vdd. An ideal clock that rises exactly with the supply leaves the prescaler still, but one that lags the supply by 0.5 ns does not.

At tt the same bench still gave 9 idle edges with the output resting at 1.771 V. After the ramp the prescaler's first-stage b floated near 0.87 V and q2 near 0.95 V, so the later stages ran on their own. The fix was in the prescaler, which now holds its floating nodes with keepers (see its notes), and the buffer bench gives 0 idle edges at tt, ss_cold and ff_hot.

### Skew that vanished at ss_cold

With both inverters built from one n type and pfet_01v8, a fourfold change of the p to n ratio moved the trip point by only about 70 mV, and a skew made from lvt against standard n fell to 80 mV at ss_cold. The first inverter now has the lvt n and the output inverter the lvt p. The skew is then 0.21, 0.24 and 0.27 V at ss_cold, tt and ff_hot, and the idle output is within 0.1 V of vdd at every corner.

### Duty cycle near 70 percent

A weak p in the first inverter and a long, narrow n in the output inverter (l = 0.5) gave slow edges on both nodes, and the clock was high for 65 to 70 percent of the period. Both devices were strengthened. About 60 percent remains, because the feedback resistor holds the mean of the first inverter's output at the self-bias point (below vdd/2), and the raised trip point adds to that. A scratch run showed the prescaler dividing by 16 from 30 to 75 percent duty at all three corners up to 2.9 GHz, so this is left as it is.

### Edge count ended on a failed measure

The first bench counted the idle divider's edges with a loop of `.meas` that stops at the first failed measure. Such a loop always ends on a failed measure, and signoff voids a run in which a failed measure feeds later lines. The bench now counts crossings on the saved waveform.

## dalo_prescaler

### Divider that ran on with its clock stopped

The first cut was four plain nine-device TSPC stages. With the input clock held at a rail, the q node of a stage floats in the clock-low phase and the a and b nodes float in the clock-high phase, so leakage and the simulator's gmin set them. The operating point put q1 or q2 near mid-rail at every corner, and the next stage, clocked from that level, is a loop of three inverters. A 2 µs scratch run at tt with the clock held low from the start gave 33 div edges, and the buffer bench saw the same effect after a supply ramp. Each stage now has starved keepers that hold q (both levels), b (both levels) and a (low) whenever they would float. With a clock that stops at either rail, or that never starts, every node stays at a rail for 2 µs at tt, ss_cold, ff_hot, ss at 85 C and ff at -20 C.

### Keepers that stopped the division

The first keepers were plain 0.42/1 µm devices. They fought the 0.15 µm stacks for the whole clock phase and loaded a, b and q with about 4 fF each, and no stage divided at any corner. Keepers built from a minimum device behind a long starver came next, but two keepers that shared one starver joined their outputs through it (q to b, a to b), which also stopped the division. A q-high keeper without a clock device fought the pull-down of q through the whole clock-high phase and divided by 8 at ff_hot and 2.0 GHz. In the present cell each keeper has its own starver (0.42/4 µm p, 0.42/8 µm n), the q-high keeper conducts only while the clock is low, and the b-low and a-low keepers return through n6, so they conduct only while the clock is high. No keeper then fights for longer than one edge.

## dalo_core layout

### Via1 at the end of a source/drain stripe

The first layout put each met2 track 0.2 µm inside the diffusion, while the met1 stripe over a source/drain ends 0.06 µm past its last mcon. The first via1 of a track then had 0.07 µm of met1 below it and 0.055 µm at the sides, and both KLayout (via.5a) and Magic flagged 29 and 116 places in the NMOS pair. Each stripe now also covers its vias by 0.09 µm along its length.

### Latch-up distance in the long rows

With body taps only at the row ends, the middle fingers of the tail rows (94 µm long) and of the PMOS pair rows (31 µm) were more than 15 µm from an n-tap, and Magic reported 122 LU.3 errors. Every tail and PMOS pair row now has a tap strip along its bottom edge, below the gate bars, tied to its well's net (vdd or top) through the met3 straps that already cross the rows.

### A met1 link drawn upside down

The met1 that joins the bank switch's gate bus to the pull-downs' gate bus was given the wrong two y coordinates and came out 0.12 µm tall (m1.1, 14 places). It now spans from the switch bus to the pull-down bus.

### Whole VCO that crawled on the extracted core

With the core extracted, `main` at tt did not finish in its 2 minutes (a copy run without the limit reached 19 ns of 60 after 3 minutes, against 16 s for the whole run on the schematic). Magic writes every finger as a device of its own, so the core grew from 45 devices to about 750. The build now merges the parallel fingers of Magic's extraction (`layout/merge_fingers.py`, same model, length, gate, body and source/drain nets) into one device each, with W, nf and the junction areas and perimeters summed, split where a group would pass the kit's 1010 µm bin. Every capacitor of the extraction is kept. `signoff/dalo.toml` names that netlist as the core's `extracted`, and signoff holds it to the schematic and to Magic's capacitance on every run. `main` then takes 32 s at tt.

### Plate probes lost in the extracted core

The benches read the off bank plates as `xvco.xcore.xb2u0.platep`. In the extracted core the units of bits 1 and 2 are identical, so their inner nets got made-up names, and a probe two levels down is not renamed for the extracted cell either. The plates are now ports of `dalo_bank_unit`, named `b2u0_platep` and so on in `dalo_core`, and the layout labels each of them on met3. The benches probe `xvco.xcore.b2u0_platep` on the schematic and on the extracted core alike.

### Band that moved down with the drawn wiring

The schematic carried an estimate of 0.25 pF of wiring on each tank node. The extraction gives 0.46 pF a node (184 fF to the tail's drain, 130 fF to vss, 44 fF between the tank nodes and 76 fF to the bank plates), mostly from the side walls of the long source and drain stripes in the finger arrays. Code 3 at mid-tune fell from 2.442 to 2.359 GHz at tt (`main`, extracted) and the top of the band from 2.625 to 2.519 GHz (`coverage`), which leaves nothing for ss_cold. The fixed MIM was cut from 28.9 to 26.2 µm a side (about 0.3 pF a node) after the resize below, and code 3 at mid-tune now runs at 2.448 GHz at tt on the extracted core.

### Varactor stacks that merged with the pair's vias

For the resized core the PMOS pair has 104 fingers of 4.92 µm and the varactor 200 of 5 µm, in four rows beside the pair's rows. Both brought their tank bus to the same met3 strip at the same x, at heights 0.08 µm apart, so their via1 and via2 arrays overlapped into cuts longer than the rule (72 via.1a_b and 56 via2.1a_b in KLayout). The varactor's stacks now sit beside the pair's, between the strip and the trunk's edge.

### Diode faults that could not be drawn at half width

With the mirror diode drawn in the tail rows, a planted diode fault has to change the drawn fingers and the schematic alike, or LVS stops the build. Each row holds its diode fingers in pairs on the axis, because an odd run would end on an iref drain stripe beside a tail finger, so the diode can only be drawn with 2, 4 or 6 fingers and a half-width diode (3 fingers) has no layout. The nearest slip, 4 of 6 fingers (2.4 mA of tail), was caught by neither row it was meant for. On a patched copy the main bench read tail_margin_v = 0.119 V at ss_cold, and the model bench read 0.27 % of frequency error at ff_hot and stopped at ss_cold with "the tankn pulses do not land at the phases of the tankp pulses", which is a crash and no catch. Both diode faults now leave a single pair of fingers (a third of the width, 4.8 mA). That reads -0.090 V of tail margin at ss_cold and 2.0 % of frequency error at ff_hot.

## Tail filter option

### C_t that made the VCO squeg

The first C_t was twelve MIM units (21.8 pF), sized only so that the L_t C_t loop near 1 GHz is overdamped (the pairs' 1/(2 gm) of about 47 Ω against 7 Ω of √(L_t/C_t)). `main_filter` at tt then read 1.91 Vpp of swing, 23 % above the mode without the filter, but at ss_cold the prescaler gave one edge every 36 tank periods. A run that saved the tank showed the swing cycling from 0.6 to 2.4 Vpp at about 70 MHz, and the same happens at tt (0.81 to 1.93 Vpp over 2 ns windows), so the 1.91 Vpp was a crest. The damping argument holds for the L_t C_t resonance but says nothing about the envelope: a large C_t keeps the tail's drain where it was for longer than the tank's amplitude takes to settle, and the two form a relaxation loop. Sweeps of an ideal C_t in a scratch copy of the whole VCO (schematic core, 80 ns) put the onset between 9 and 12 pF at tt and at ss_cold, with a steady swing at 3 and 6 pF. C_t is now three units, 5.45 pF (6.1 pF at cap high). It still shunts the tail's noise at 2 f0 (6 Ω against 46 Ω of L_t), and its series resonance with L_t, 1.76 GHz, stays below f0. The swing now moves by 0.1 % over the run at tt and by 1 % at ss_cold. `tests/faults/tail_filter_oversized.patch` plants the first C_t again.

### C_t of 20 pF behind a damping resistor

C_t of 20 pF or more was tried again as 5.45 pF straight on `tail` and 21.8 pF in series with a 200 Ω poly resistor (fifteen MIM units in all). In a scratch copy with the extracted core, `main_filter` read 1.336 and 1.473 Vpp at tt and ss_cold, 0.474 and 0.121 V of tail headroom and 16.000 and 16.001 of division, so the prescaler lost no edge (the swing's spread over the run was not measured). At the envelope's 70 MHz the branch is mostly resistive and damps it. Above 36 MHz, though, the branch is the resistor, so at 2 f0 it presents 200 Ω beside the 6 Ω of the direct part and shunts nothing that the 5.45 pF does not. The branch would add 10,800 µm² of MIM and no filtering, so C_t stays at 5.45 pF, and C_t of 20 pF or more is an open item in `signoff/pending` (`tail_filter_ct_20pf`). A C_t that is large at 2 f0 and stable needs the envelope's loop itself damped, which has not been designed.

### ISF window of the filter mode

`make filter-mode` read Γ_dc/Γ_rms at tankp with the filter at 0.211, 0.084 and 0.002 for 54, 60 and 66 µA of iref, and 0.130, 0.044 and 0.046 for 57, 63 and 69 µA (tt, extracted core, `doc/filter_mode.md`). Two more runs put the edges of the met span near 59 and 71 µA (`signoff sim filter_mode/dalo_filter_mode.toml isf_filter --corner tt --at iref_bias=59u,72u --at isf_checks=0`: 0.098 and 0.101). Without the filter the zero of the DC term sits near 61 µA and the term moves by about 0.011 of the rms per µA. With the filter the zero moves to about 66 µA and the term moves by about 0.015 per µA between 59 and 72 µA, so the met span, 1.21:1, is narrower than the 1.22:1 that the rows at ±10 % ask for, and no reference current meets both. The cause has not been isolated.

Three attempts moved L_t, which sets the phase of the 2 f0 voltage on `top` against the tank. The 2 f0 voltage on top at tt and 60 µA (scratch deck from the main bench, extracted core, 1.5 nH's 4.62 Ω in series) is 66, 75, 81, 85, 86 and 85 mV at 0.9, 1.0, 1.1, 1.2, 1.3 and 1.5 nH, a broad peak near 1.3 nH.

1. 2.0 nH (4.62 Ω): 0.134 and 0.056 at 54 and 66 µA. The zero moves down to about 62 µA, and 54 µA still misses.
2. 1.2 nH: 0.039 and 0.033 at 54 and 66 µA with 4.62 Ω, nearly still against the current. With 3.69 Ω for a Q of 10, though, `main_filter` at ss_cold read a division of 16.54 (the prescaler lost edges) and 0.098 V of tail headroom, both missed, and the model read -122.3 dBc/Hz at tt against -122.9 with 1.5 nH (`signoff sim signoff/dalo.toml main_filter startup_filter power_filter model_filter --corner tt,ss_cold,ff_hot --samples 0`).
3. 1.3 nH (4.0 Ω): 0.123 and 0.031 at 54 and 66 µA, and a division of 16.43 at ss_cold.

L_t stays at 1.5 nH, and the filter mode's ISF row stays open in `signoff/pending` with its best figure, 0.211 at 54 µA. The attempts also show that the filter mode at ss_cold sits near the envelope's instability: at 1.5 nH its division reads 16.006 against 16.01 at most, and L_t nearer the 2 f0 peak loses edges.

### Tail filter that lowers the swing

With C_t at 5.45 pF, the 2 f0 voltage on `top` in steady oscillation peaks at L_t = 1.4 to 1.6 nH (0.096 V at tt, schematic core), which is where L_t resonates with the pairs' common source, and L_t is 1.5 nH. The tank's swing is lowest near that point: 1.36 Vpp at 1.2 nH against 1.43 Vpp at 0.8 nH and 1.49 Vpp at 2.6 nH, and 1.55 Vpp without the filter. This core is current-limited and its pairs hardly enter triode, so there is no triode loading for the filter to remove, while the 2 f0 voltage on `top` modulates the PMOS pair's drive. At today's current the filter therefore costs about 10 % of swing.

## count bench

### Dead tank that was never reported

With iref at 0 (`signoff sim signoff/dalo.toml count --corner tt --at iref_bias=0`, extracted core) the tank died out after its initial kick and the prescaler stood still, but the run ended at 325 ns with done still low. The counter's time-out comes 64 reference cycles (640 ns) after the gate closes, so the bench stopped before the counter could flag the dead clock. The run now goes to 1 µs and stops once done is raised, which keeps a live tank's run at about 300 ns. The dead tank then reads count 0, pass 0, error 1 and done 1. An earlier scratch copy of the deck had stopped at 45 ns with "Timestep too small", and the first CI run with the dead-tank rows met it again at ss_cold (at 44.95 ns, trouble with the vdd source), while tt and ff_hot ran through. It needs signoff's start-up file (`ngbehavior=hsa`) to appear, which is why a plain ngspice run of the same deck did not show it.

### Dead tank that cost 283 CPU-seconds

With iref at 0 the run goes on to the counter's time-out at about 950 ns, and the 4 ps ceiling on the step made it the slowest single run of the bench. The bench now reads the reference current before the run and sets the ceiling to 40 ps when it is 0, which is still 250 points a reference period. At ss_cold the dead tank then takes 21 CPU-seconds and reads done 1, count 0, error 1 and pass 0 as before (`signoff sim signoff/dalo.toml count --corner ss_cold --at iref_bias=0`, extracted core).

## CI

### CI over its CPU budget

The first clean-clone run of `.ci/run` with both modes, the tone benches and the window coverage passed in 27.4 minutes of wall time but took 155 CPU-minutes (9301 s of user and system time under `/usr/bin/time`), over the 150 allowed. Read from the run folders, the start-up bench's 63 runs (60 mismatch samples) took about 27 minutes and the filter mode's 23 runs 10 more, with a 4 ps ceiling on the step over 55 ns. An 8 ps ceiling is still 50 points a period at 2.45 GHz. On the same extracted core it read 15.053 against 15.040 ns of start-up at ss_cold and 3.099 against 3.097 ns at tt, 0.784 V of start-up plate peak at ss_cold against 0.785 V, and took 36 instead of 60 CPU-seconds for the two runs (`signoff sim signoff/dalo.toml startup --corner ss_cold,tt --samples 0`). The window coverage ran all eight codes, while only codes 0 to 4 reach the band inside the window (codes 5 to 7 top out at 2.33 GHz there at every corner), so it now runs those five. `coverage_measure.sp` takes the number of codes from a source in the deck that includes it. The first cut read that source's node voltage after the operating point, but the deck's `save` list left it out, so the loop ran no code and every run printed "no pair of adjacent codes meets inside the band". It now reads the source's own value (`@vcodes[dc]`), as the isf bench reads its checks switch, and the window rows read 44.9, 24.1 and 40.7 MHz as before.

### CI at 36.6 minutes on a slower machine

The clean-clone run of 1fd69e4 took 36.6 minutes and 168 CPU-minutes. Its new bench and fault add about 5 CPU-minutes, but every long bench ran 50 to 70 % longer than in the run of a3fca90 (model 279 against 184 s at tt, isf 765 against 502 s), and the tones bench alone on an idle machine took 403 s against 270 s then, so the machine itself was slower. The faults took 14.7 minutes, nearly all in `bias_diode_per_finger_width`, whose model runs at three corners with two at a time. Most of the model's time and all of the isf bench's go into pulse trains at a 1 ps step ceiling. At 2 ps the isf bench read 0.0176, 0.0759 and 0.0483 at 60, 54 and 66 µA against 0.0179, 0.0763 and 0.0483, with its zero pulse at 0.0006 and its pulse agreement at 0.00004, and the model read the same phase noise within 0.01 dB, the 1/f³ corner within 0.2 % and the ratio within 0.0003 at tt, at mid-tune and at 1.25 V. Both now run at 2 ps, which halves their time.

### Out-of-reach records written as text

The first `out_of_reach` lists of the filter mode's two missed rows held each attempt as a sentence, and signoff failed the row with "there is no file 1: frozen transfers ...", because it takes each record as a file. Each attempt now has a short record of its own in `doc/attempts/` (the change, the run and its figure), and the rows name those files.

## dalo_counter flow

### Ripple incrementer on div_clk

The first run mapped the 13-bit edge counter through the platform's adder map, which built it from a chain of twelve half-adder cells. At the slow corner the path from `div_count[0]` to `div_count[10]` took 6.2 ns against 5.3 ns, so the worst setup slack was -0.90 ns. With `ADDER_MAP_FILE` left empty, abc builds the increment from plain gates, and the same path now leaves 0.35 ns at ss and -40 C.

### Pins on the last power strap

Sized from a 40 % utilisation, the die came out 97.9 µm wide, and the last met4 strap fell at x = 96.4 µm, under the met3 pins on the right edge. Its via stack left five met3 spacing violations (VSS against `band_lo[8]`, `done`, `error` and others) that the router could not clear, and detailed routing ran for ten minutes. The core is now fixed at 5 to 95 µm in a 100 µm die, which keeps every strap at least 5 µm from the pins. Routing is clean after its first iterations and takes about a minute.

### Slow corner that was not the slowest

The first slow corner was `ss_100C_1v60`. At 1.6 V the cells are slower cold than hot, and timing the routed counter one corner at a time gave 0.68 ns of setup slack with `ss_100C_1v60` and only 0.20 ns with `ss_n40C_1v60`. The flow now repairs against `ss_n40C_1v60`, which also brackets the project's ss_cold corner (1.6 V, -20 C). For hold, `ff_n40C_1v95` is the faster of the two 1.95 V views (0.105 ns against 0.119 ns), so it stays the fast corner.

## Phase-noise and frequency model

### Model frequency with the tail node left free

The first C-V deck held only the tank nodes on their trajectory and let every other node settle at each point. The model then read 2.481 GHz at tt against 2.448 GHz from its own transient, 1.3 % high. With the tank held, the tail node (`xcore.top`) settles where the PMOS pair carries the whole tail current, 1.45 V at the crossing point, while in oscillation it stays at 1.10 V with a 30 mV ripple at twice the tank frequency, because its capacitance takes up the difference. The PMOS pair's capacitance is larger at the lower tail voltage. The C-V deck now holds the tail node at its mean from the transient, and the model reads 0.29 % low at tt.

### Node capacitance that agreed by chance

The first reduction of the C-V divided the tankn source's current by the tankp drive instead of its own, which is in antiphase. The nodes of a symmetric tank then read 4.08 and 4.30 pF, and together with the free tail node above the model landed 0.06 % from the transient at tt, by two errors that cancelled. The 5 % difference between the nodes gave it away. The reduction is now checked in `tests/test_model.py` on currents made from known capacitances.

### ISF DC term read from uneven phases

The ISF runs place each pair of pulses one sixteenth of a period later than the last, from the period of a settled 20 ns run. Over the 256 ns of pulses the period shortens by 1.4e-4, so the sixteen phases at tt span 6.17 rad where they should span 5.89. The tail's bias is still settling. When the tank starts, the tail's drain falls by 0.35 V, and at 15 ns vbias sits 3 mV below the mirror's gate (most likely pulled down through the tail's gate-drain capacitance). The bias filter brings it back over about a microsecond, 1 mV in 300 ns. A plain mean of the samples, as if they were evenly spaced, reads Γ_dc = −0.015 at tankp, while the mean over the measured phases reads +0.004. The model now reads each pulse's phase from the rising crossing before it and averages on the circle by the trapezoid rule. A run with 32 phases a node (544 ns) reads Γ_dc/Γ_rms = 0.014 and 0.010 at tankp and tankn against 0.010 and 0.008 with 16, while its plain mean moves to 0.17.

The isf bench used to average its 32 samples as if they were evenly spaced, and its −0.016 at tt was the model's plain mean. It now averages over the measured phases too (see "ISF bench that averaged uneven phases") and reads 0.011 at tt.

### Flicker term that is not one power law

With flicker densities at 100 kHz and 1 MHz alone, the 1/f^3 corner was extrapolated with their slope of 1.65 and read 19 kHz at tt. The bias diode's flicker makes 73 % of the term at 100 kHz, but the bias filter cuts it above its corner, so the term falls faster there than below. The noise deck now adds 10 kHz, where the slope is 1.1, and the corner reads 8.5 kHz.

### C-V levels below 0 V merged into one

With the tail current doubled, the swing at ff_hot took the lowest C-V levels below 0 V, and the C-V deck returned 47 of its 49 points. ngspice's `compose ... values -0.066 -0.039 -0.012` reads the list as one difference, so three levels became one (-0.117 V) and the model stopped. Every value that the bench types into a deck is now bracketed, and a pytest case sends negative levels through ngspice.

### Dead tank that stopped on a reference edge

With the tank dead the circuit is quiet, so the count bench stepped evenly at its 4 ps limit. The reference was a pulse with edges at 4.95 ns and every 10 ns after, half a step off that grid. ngspice cut the step before each edge, and at 44.95 ns the sum of the steps landed 2.6e-21 s short of the breakpoint. The remaining steps of a few 1e-23 s set the supply current ringing (-62 to +31 µA from one step to the next) and the run stopped on "Timestep too small". A `minbreak` option did not help. The reference is now a 100 MHz sine through the same 50 Ω and pad, which puts no breakpoint in the run. The dead tank then reads done 1, count 0, pass 0 and error 1 at tt, ss_cold and ff_hot (`signoff sim signoff/dalo.toml count --corner tt,ss_cold,ff_hot`), and the live tank's count error is 0.52, 0.02 and 0.57 counts.

### Squegging tank read as an ISF

With the first C_t (21.8 pF, see "C_t that made the VCO squeg"), `model_filter` and `tones_filter` at tt stopped in the ISF extraction with "the tankn pulses do not land at the phases of the tankp pulses". The tank frequency moved by about 15 MHz with the envelope, so pulses a whole number of periods apart no longer landed at the same phase, and the message did not say why. The model bench now measures the spread of the per-period swing of tankp − tankn between 16 and 20 ns and stops with "the tank's swing moves by N % from cycle to cycle" above 20 %. It read 91 % with 21.8 pF and 0.02 % without the filter.

### Harmonics of a transfer that turns with the phase

The first cut of the harmonic folding built each generator's effective ISF from its three `.noise` powers, with the transfer to tankp taken real at every phase. For the current into the pairs' common source, whose transfers to the held tank turn by tens of degrees over the cycle at 2 f0, that gave a second-harmonic coefficient 6 times too small on the extracted core (3.3 mrad against 20.0 mrad from the complex `.ac` transfers for the same 2 f0 tone, and 17.7 mrad in the transient). The model now takes the complex transfers of the branch that each generator sits in (see `doc/model.md`). The tone check still finds the held transfers from the common source 1.1 dB high at 2 f0 and, on the extracted core, 7.8 dB low at 20 MHz (8.0 dB at 5 MHz), where the model's path nearly cancels. With the filter the 2 f0 tone agrees within 0.3 dB and the 20 MHz tone reads 5.1 dB below the model. Held phases 4 times denser changed the prediction by less than 0.05 dB. The low-frequency miss looked like the pairs' capacitance moving with the common source's voltage (−142 MHz/V in the model's C-V at tt). See the next note.

### Tones into the common source read through frozen transfers

Adding the common source's direct path to the model made the 20 MHz tone worse, not better. With K_top from the C-V at top ±20 mV (−142.5 MHz/V at tt, −150.1 MHz/V with the filter) and top's voltage from the held `.ac` at 20 MHz, the term 2π K_top z_top came out 9 times the tank's path and in the same direction, and the tone read −11.6 dB without the filter and −32.4 dB with it. Two things were wrong. Top's capacitance holds its voltage over a cycle, so a steady current sees the pairs' mean conductance (53 Ω at tt), while the mean of the frozen impedances (102 Ω) is dominated by the phases where both pairs nearly turn off (up to 330 Ω). And the direct path is already part of the tank's currents: a steady voltage on top changes the charge that the pairs' capacitance puts on each tank node at every phase, which flows as d(C v)/dt. The frozen `.ac` at 20 MHz keeps only the 20 MHz part of that current and drops C′v, so the path looked missing. Adding K_top on top of it would count it twice.

The model now solves top's sidebands together (`sideband_row` in `model/phase_noise.py`). The harmonics of the held admittance of top and of its transfers to the tank are read at the output's frequency, which keeps d(C v)/dt. Tones and noise at top both go through it. On the extracted core at tt the three tones now agree within 0.73 dB without the filter (−0.14, −0.16 and +0.73 dB), so the 2 f0 tone's 1.1 dB was the same cause. With the filter the 2 f0 tone reads +0.57 dB and the 20 MHz tone still misses by 6.6 dB. There the path nearly cancels (the response is a tenth of the mode's without the filter), and at the 200 µA cap the tone is no longer linear: aimed at 20 mrad with 31 µA, the first run read 1.9e9 rad/s per ampere, against 4.1e9 at 200 µA. That miss is open.

### Reference current that never reached the model's decks

The search for the filter mode's best current runs `model_filter` with `--at iref_bias=...`, and a reading of the model's decks before it showed that the current would not reach them. Signoff puts a parameter set with `--at` in the run's header, which the model's decks include first, and the stimulus that they include after it sets `iref_bias=60u` for runs by hand; the last `.param` wins. The model now writes the header's `.param` lines to `parameters.spice` in its run folder, and every model deck includes that file after the circuit. The start-up stimulus had its 60 µA typed into the ramp, and signoff refused `--at iref_bias` for it ("the deck never uses {iref_bias}"); it now ramps to `{iref_bias}`. The phase noise then moved with the current as expected (-119.9 dBc/Hz at 48 µA, -118.2 at 84 µA, tt).

### Phase-noise plot that took 25 minutes

The datasheet's phase-noise plot called the model's estimate at each of 49 offsets for six curves, and each call weighed every generator's harmonics through top's sidebands again (about 5 s at tt), so the plot ran for about 25 minutes. Only the division by 2 Δω² and the flicker term's interpolation depend on the offset. `phase_noise.spectrum` weighs the generators once and returns the estimate at every offset; a pytest case holds it to `estimate` at three offsets, and the plot takes about 20 s.

### ISF pulses that left part of the cycle empty in the tuning window

With vtune at 1.4 V the model stopped at tt with "the tankn pulses do not land at the phases of the tankp pulses", and at 1.25 V it ran but its sixteen tankp pulses spanned 5.0 rad of the cycle instead of 5.9. Both readers of the ISF place their pulses from the period of a quiet run that ended at 20 ns. In the window that period is still lengthening: 431.0, 431.7 and 431.9 ps over 8 to 12, 12 to 16 and 16 to 20 ns at 1.4 V and tt, and 432.05 ps under the pulses. Successive pulses at one node are 38 periods apart in the model and 19 in the isf bench, so an error of 0.03 % in the period moves each step by 1 to 2 % of the cycle and the phases bunch up. The isf bench read the window through the same fault. Its 32 pulses spanned 5.89, 4.58 and 3.27 rad at 1.1, 1.25 and 1.4 V at tt, and 0.65 rad at 1.4 V at ss_cold, where it read Γ_rms = 0.30 and Γ_dc/Γ_rms = 0.97 (runs with the old placement, `signoff sim signoff/dalo.toml isf --corner tt,ss_cold,ff_hot --at vtune=1.1,1.25,1.4`). So the spread of Γ_rms between corners at 1.4 V came from the bench reading part of a cycle, not from the amplitude's relaxation after each pulse.

Both now read the period at the end of a quiet run that goes on to 40 ns (from 30 ns in the isf bench, over the last 8 ns in the model), while the pulses still start at 20 ns. The model also reads each node's response at the phases where its own pulses landed and takes tankn's at the tankp phases by interpolation around the cycle, and it stops with the size of the empty stretch and the error of the period where a node's pulses leave more than two steps of the cycle empty. Two pytest cases run a tank whose period relaxes like the window's, one with the pulses placed from 40 ns (it lands within 0.01 of the half cosine) and one from 20 ns (it stops with its reason). With these changes both read Γ_rms between 0.35 and 0.40 at every corner from 1.1 to 1.4 V, the isf bench's 32 pulses span 6.1 to 6.4 rad, its own checks hold at every corner and vtune of the window (zero pulse at most 0.0012, pulse agreement at most 0.0007), and its Γ_dc/Γ_rms agrees with the model's within 0.02 (`make window`, `doc/window.md`).

### Tone check that leaned on tankn read off its phase

Once the model read tankn's ISF at the tankp phases, by interpolation around the cycle (see the note above), `model_tone_error_db` went from 0.54 to 1.07 dB at tt and `filter_model_tone_error_db` from 1.43 to 2.38 dB (CI run). Only the 20 MHz tone into top moved. At tt and mid-tune the tankn pulses land up to 0.014 rad after the tankp pulses, because the period shortens by about 1e-4 over the pulses, and Γ_n read there is off by up to 1 % of its peak. The held transfers are taken at the tankp phases, so the interpolated Γ_n is the consistent one, and a fit of six harmonics through tankn's own points gives the same prediction within 0.02 dB. Read at its own phases, Γ_n made the prediction of the 20 MHz tone 0.46 dB higher (a copy of the tone bench with the interpolation left out read 0.62 dB), so the agreement of 0.54 dB leaned on that error. The path from top nearly cancels (7.8 mrad from frozen transfers against 20 mrad from the sidebands), so a change of 1 % in Γ_n moves it by about 0.4 dB. The remaining 1.07 dB has not been explained, and the row is open in `signoff/pending`.

## dalo_peak layout

### vdd pin below the met3 minimum area

The first layout took vdd out through a via stack of 0.4 × 0.5 µm on the vdd track over the followers, and its met3 landing came to 0.20 µm² against 0.24 µm² (KLayout m3.6, Magic met3.6). It has to stay 0.4 µm wide to pass between the tank gate buses, so the met3 now runs on up to the top of those buses and serves as the vdd pin.

## dalo_buffer layout

The buffer is drawn as two top cells in `build/layout/dalo_buffer.gds`. `dalo_buffer_core` brings the first inverter's drain and the feedback resistor's far head out as separate pins, so the buffer bench can open the self-bias loop there. `dalo_buffer` is the same drawing with a 0.4 × 0.75 µm met2 strap across the gap. Both are flat, because signoff refuses a cell whose parent in the GDS holds more than that cell, and each is extracted on its own.

### PMOS sources left off the vdd rail

The first LVS of the core found both PMOS devices with their sources and n-well on a net of their own. The met1 that carries each source and tap stripe up to the vdd rail started 0.1 µm below the top of the 4 µm diffusion, but `mos_row` ends a stripe's met1 about 0.24 µm inside the diffusion. The straps now start at the middle of the row.

### Gate via stack beside the coupling MIM

KLayout (capm.2b_a, 1.2 µm from the bottom plate to other met3) and Magic (capm.11, 1.34 µm from the capacitor to unrelated met3) both flagged the met3 of the via stack that takes the top plate down to the first inverter's gate bus. It sat 0.4 µm from the bottom plate. The MIM moved 0.9 µm away from the stack, which leaves 1.3 µm to the bottom plate and 1.5 µm to capm.

### Rows held on a schematic prescaler

In a configuration of kind analog every cell that a bench holds needs a layout, and the buffer bench holds `dalo_prescaler` as its load. With the prescaler still a schematic, all three rows failed as "met on the schematic" although the buffer was extracted. The configuration now points at the prescaler's drawn layout.

With both blocks extracted, the divider in the buffer bench divides the 2.45 GHz tone by 32 at ss_cold (rises 13.06 ns apart), so the bench's `edge_last` measure fails and signoff voids that run. The buffer's output is clean there (full swing every 408 ps), but it is high for 66.2 % of the period. The same drawn prescaler divides by 16 behind the schematic buffer (65.1 %), and the schematic prescaler divides by 16 behind the drawn buffer (64.9 %). The drawn buffer's wiring adds about a point of duty cycle, and the drawn prescaler had less than that in hand at ss_cold.

### Duty cycle at ss_cold

The output inverter's trip point sits about 0.24 V above the first inverter's self-bias point, so that the output rests at vdd with a dead tank. At ss_cold the first inverter's drain swings only about half a volt at 2.4 GHz, and the skew then holds the output high for two thirds of each cycle. The divider's first stage precharges a and b in the low phase, which came to about 120 ps, and with its drawn wiring a1 rose only to 0.7 V before the clock rose again, so the stage divided by 4. Sizing its precharge stack up twice (a scratch copy of the extraction) changed nothing, and an inverter at the divider's input, which swaps the phases, stopped it altogether, so both phases need close to half the cycle.

The fix is in the buffer. Both inverters are 2 to 2.5 times their first widths (first inverter 10 and 20 µm, output inverter 8 and 16 µm), which sharpens the drain's swing, and the output inverter's n device is twice as wide as the first scaling gave it, which lowers its trip point. The output is then high for 60 % of the cycle at ss_cold, both at code 3 and at the top of the band, the drawn divider divides by 16 behind the drawn buffer at every corner, and the idle output still gives no divider edge at any corner (`signoff run signoff/dalo_buffer.toml`). With 1.5 times the widths and the first trip point the divider still divided by 4 at the top of the band.

### Input capacitance of the drawn buffer

The extracted buffer adds 5.4 fF at tt to the 13.3 fF that the schematic shows the tank (18.7 fF, read as `input_ff`). About 2.0 fF is the bottom plate's own capacitance to the substrate, with the met4 pin. The rest is parasitic capacitance on the gate node (2.8 fF to vss, 0.4 fF to vdd and 0.6 fF to the drain, which the first inverter's gain multiplies), seen through the 100 fF coupling capacitor. Magic runs on cut-down copies of the layout split the 2.8 fF into 0.9 fF from the MIM's top plate alone, 0.5 fF from the feedback resistor's gate end, 0.5 fF from the first inverter, and the rest from the met4 tab, via stack and met1 that join them. Moving the drain line off the gate link between the two gate buses and narrowing the drain and output met2 tracks took the wiring from 30.8 to 29.0 fF, and the met4 input pin brought it back to 29.2 fF.

## dalo_prescaler layout

The prescaler is drawn as one row of strips in signal order, p devices under the vdd rail and n devices over the vss rail, with every gate contacted towards a met2 channel between them. A net that both sides reach gets one track, and the tracks are stacked so that a p stub coming down never meets an n stub coming up. Each keeper starver is a column under the end region of its keeper's strip, with the channel along y. The bench `prescaler_block` drives one divider at 3.1 GHz through a copy of the buffer's output inverter.

### Wiring that stops the division at 3.1 GHz

The schematic divides at 3.1 GHz at every corner, but with almost no room for wiring. Adding load to the schematic at tt (every stage's q, a and b, and clk) still divided with 8 fF on each q and 4 fF on a and b, and failed with 12 fF and 6 fF, where stage 2 went first. At ss_cold, 4 fF on each q and 2 fF on a, b and clk already stopped it. The first draft, two banks with the starvers drawn along x and a met2 track a side for every net, put 27.9 fF of wiring on q1 and 16.5 fF on a1, and at tt its first stage divided by about 5.5. The present layout has 10.2 fF on q1 and q2, 10.3 fF on q3, 4.8 fF on a1, 5.4 fF on b1 and 4.9 fF on clk. About two thirds of it is coupling to other signal nets, mostly between neighbouring stubs and tracks (q1 has 1.8 fF to q2, 1.8 fF to clk and 1.1 fF to a1). The extracted divider divided by 16 up to 2.95 GHz at tt (20 at 3.0 GHz), and at ss_cold the first stage divided by 4 even at 2.0 GHz, below the bottom of the band, so the whole VCO would have lost the count at its slow corner.

The stages were sized up for the wiring instead. A scratch copy of the schematic with the extracted wiring lumped on each node, half as much again for the coupling, divided at 3.1 GHz at ss_cold with stages 1 and 2 at 2.5 times and stages 3 and 4 at twice their widths (the keepers and the output inverter unchanged), and failed at 2 and 2 times. With those sizes drawn, the extraction keeps about 10 fF on each q, and the drawn divider divides by 16 at 3.1 GHz at every corner (`prescaler_block`, the first stage fails between 3.1 and 3.3 GHz at ss_cold). The bench also ran too short for ss_cold, where the first output edge comes about 12 ns after the start, so it now runs 40 ns.

### Keeper nodes routed through the channel

A draft that put all the starvers in a bank of their own across the vdd rail gave the node between each keeper and its starver about 7 fF of wiring. When the keeper turns on, that node shares its charge with a, b or q, and the extracted divider failed at ss_cold already at 2.0 GHz. With those capacitors deleted from the extracted netlist, stages 1 to 3 divided by 2 again at that frequency. The starver's diffusion now continues from the keeper's end region, so the node is uncontacted diffusion with about 10 aF of wiring.

## Drawn bias filter and tail filter capacitor

### MIM plates counted twice by Magic

Magic extracts each MIM as the kit's device and also counts the met4 top plate over the met3 bottom plate as wiring, about 0.087 fF/µm² or 4 to 5 % of the MIM. In silicon the capm plate, which is on the top plate's net, lies between the two metals, so this looks like a second count of the same plate. It makes the drawn bias filter's corner 4.5 % lower than the schematic's (57.4 against 60.1 kHz at tt) and the drawn C_t 4 to 5 % larger (5.70 against 5.45 pF at tt). Every drawn MIM, the core's too, carries it in every extracted figure. The rows of the two blocks hold the drawn figure to its schematic's within 10 %, which a missing MIM unit (a third of C_t) or a resistor segment left out still fails.

### Bias filter's corner at 60 kHz

The bias cell's comment put the corner near 33 kHz, with about 32 pF of tail gate beside the 16 pF. The bias bench, with the mirror diode at the filter's input and the tail at its steady drain voltage as its load, reads 60.1 kHz at tt on the schematic, so the tail's gate adds about 9 pF, not 32. The comment now gives the bench's figure.

## Whole VCO with every block extracted

### Division read across the buffers' settling

With every block extracted, `filter_main_division` read 16.027 at ss_cold against 16.006 before. The tank and divider crossings of that run show exactly 16 tank cycles in every divider period from 24.5 ns on, but the first divider period after 20 ns was 44 ps longer than the others, so the divider's delay was still settling there. Which node settles was not isolated (the buffers' self-bias has a time constant of about 7 ns, and the filter mode's tail node settles slowly too). The main bench's measurement now leaves out the divider's first period after 20 ns and runs to 66 ns, so that the fifth period after it ends at ss_cold. It reads 16.001 at ss_cold with the filter and 16.0002 without it, and the planted C_t of 21.8 pF still loses divider edges there.

## Tuning window

### DC term of the ISF that follows the tank's common mode

At mid-tune the ISF's DC term at tankp is 0.017 of the rms at tt, and inside the window, where a PLL holds vtune, it reads 0.073, 0.26 and 0.40 at 1.1, 1.25 and 1.4 V (model, extracted blocks). We read the path with `make window-path` (`model/path.py`, tt, codes 1 and 3, 0.9 to 1.5 V, plot `doc/window_path.png`). At each point it gives the ISF from pulses, the same DC term from a steady ±50 µA into tankp, the local gain (vtune ±50 mV), the tank's common-mode shift and the frequency's pull by it from the steady current, the C-V's slope and curvature across the swing, and the frequency against iref (±10 %) at fixed vtune.

The steady current gives the same DC term as the pulses within 3 % at every point, so the term is a low-frequency path and the bench reads it correctly. That path is the tank's common mode. A steady current into tankp flows through the inductor into both nodes, lifts their common mode by about 26 Ω times the current at code 3 (44 Ω at code 1), and the frequency follows the common mode. The varactors see tankp − vtune and tankn − vtune, so their share of that pull is the local gain itself, and it alone would give 0.08, 0.18, 0.22 and 0.20 of the rms at 0.9, 1.1, 1.25 and 1.4 V at code 3. The rest of the term (−0.06, −0.11, −0.04 and +0.21) follows the frequency's pull by the swing. The extra current through one pair also changes the swing, and the swing moves the frequency through the curvature of the tank's C-V across it. At mid-tune the curvature is positive, a larger swing lowers the frequency (−18 MHz/V of amplitude at 0.9 V) and that share cancels most of the varactors' share, which is the balance that the design was set for. Across the window the curvature turns negative near 1.25 V (+2.9 to −2.3 pF/V² from 0.9 to 1.4 V), the swing's pull turns from −40 to +60 MHz/V, and the two shares add. The frequency against iref at fixed vtune shows the same turn (−0.23 to +0.35 MHz/µA from 1.1 to 1.4 V). Code 1 behaves alike, 0.46 of the rms at 1.4 V.

So the DC term in the window is set by the local gain times the tank's common-mode resistance, and by where the varactors' C-V bends across the swing. Neither moves with the pair widths much. A smaller varactor lowers the gain but costs window overlap (24.1 MHz at ss_cold against 20).

### Three attempts on the balance in the window

Each attempt changed a copy of `cells/dalo_core.spice` and ran `signoff sim datasheet/dalo_datasheet.toml path --schematic --corner tt --at code=3 --at vtune=0.9,1.1,1.25,1.4,1.5` against the unchanged schematic core. The schematic tank has no wiring, so it runs about 160 MHz higher than the extracted core and its gain is higher. Γ_dc/Γ_rms at tankp, with sign:

| Core | 0.9 V | 1.1 V | 1.25 V | 1.4 V | 1.5 V | Common-mode resistance at 1.25 V |
|---|---|---|---|---|---|---|
| Unchanged (schematic) | −0.064 | +0.082 | +0.317 | +0.467 | +0.452 | 45 Ω |
| 1. NMOS pair at L = 0.15 µm | −0.036 | +0.099 | +0.326 | +0.465 | +0.452 | 39 Ω |
| 2. NMOS capacitor on each node (80/0.5 µm, gate on the node, channel on vss), fixed MIM 24.2 µm | −0.089 | +0.078 | +0.324 | +0.475 | +0.461 | 50 Ω |
| 3. NMOS pair twice as wide (200/0.25 µm), fixed MIM 25.2 µm | −0.183 | −0.003 | +0.233 | +0.335 | +0.272 | 41 Ω |

1. The shorter NMOS channel was meant to lower the common-mode resistance through more gm at the same current. It fell from 45 to 39 Ω and the window did not move, because in a pair that switches at a fixed current the mean current against the common mode is set by the swing more than by the width.
2. The NMOS capacitor's C rises with the node voltage, against the varactors, so it was meant to take back part of the common-mode pull and to add a capacitance that grows with the swing. Its threshold (about 0.5 V) sits in the lower half of the swing, where it does the opposite for the swing's pull, and the curve did not move.
3. The wider NMOS pair moved the whole curve down by 0.08 to 0.18, a change of the balance point and not of the slope. It reaches 0.233 at 1.25 V but −0.183 at mid-tune, where `isf_ratio` holds 0.1.

None holds the window at 0.1 with the rows at mid-tune met, so the core is unchanged. The stretch rows `window_isf_ratio_p` and `_n` stay open with their best figure, 0.256 and 0.245 at 1.25 V at tt (CI run). A core that holds the balance in the window needs a varactor whose bias does not follow the tank's common mode, for example a centre-tapped inductor with its tap held at the common mode. The window's phase-noise and 1/f³ rows are met with margin (`doc/window.md`).

## Tail bias at start-up and against supply steps

### Start-up on half the tail current

At ss_cold the start-up bench read 14.2 ns, and its new prints (tail current from the probe finger, V_SD and V_SG over 1 ns around 5, 10, 20 and 40 ns) show why. With both tank nodes near each other the two pairs are diode-connected, and at 1.6 V the stack of their V_GS takes all but 50 mV of the supply, so the tail sits deep in triode and gives 0.82 mA at 5 ns and 0.80 mA at 10 ns against 1.84 mA once the swing has grown (extracted, before the kick). The gate itself was not the problem there. It landed within 15 mV of its steady value, but only because the 16 pF to vss and the tail's gate capacitance, which only appears once the tail inverts, happen to divide the ramp that way at ss_cold. At tt the same division left the gate 0.2 V low and the tail at 6 mA for microseconds, and at ss with res and cap low (smaller MIM) 50 mV high and the tail at 0.64 to 0.68 mA.

### Slowdown at ss with res and cap low

Start-up at that crossing went from 17.4 to 25.6 ns across two changes. Undoing them one at a time on worktrees of the old commits (`signoff sim crossings/dalo_crossings.toml startup --corner ss_cap_low`):

| Commit and core | Start-up | Tail at 5 ns |
|---|---|---|
| 9b6bb7a, diode in `dalo_bias`, tail 2 × 700/1 µm, 25 kΩ, core extracted | 17.4 ns | |
| ac9b8e6, diode drawn in the tail array, tail 2 × 800/1 µm, 25 kΩ, core extracted | 26.2 ns | 0.64 mA |
| 57dd543, the same with 100 kΩ | 25.6 ns | |
| ac9b8e6 on the schematic core | 16.3 ns | 0.66 mA |
| ac9b8e6 on the schematic core with the old tail and diode sizes | 13.2 ns | 0.72 mA |

So the resistor was not the cause (25 kΩ was 0.6 ns slower). The diode's move was, through two parts of it. The wider tail gave its gate more capacitance to vdd, so the ramp left the gate higher and the triode-bound tail weaker (3.1 ns on the schematic). The redrawn core then added another 10 ns on its own, for only 3 % less tail current at 5 ns. At that crossing the pairs' gm at 0.6 mA only just beats the tank's loss, so the growth rate is a small difference and a few percent of current or of tank capacitance moves the time by tens of percent.

### Three attempts on the stack's headroom

At ss_cold the VCO's operating point with both tank nodes equal puts 0.87 V across the PMOS pair and 0.68 V across the NMOS pair, 1.55 V in all, and most of that is threshold (0.87 V for the pfet at L = 0.15 µm, 0.64 V for the lvt NMOS). Widening a device in moderate inversion takes only about 20 mV per doubling of W there. Each attempt was a copy of `cells/dalo_core.spice` on the schematic core, with the fixed MIMs re-centred to the unchanged schematic core's 2.613 GHz at tt and the old bias filter (capacitor on vss), and was run with the startup, main, balance, isf and model benches.

| Core (schematic) | Start-up ss_cold / ss_cap_low | Tail at 5 and 10 ns, ss_cold | gm_n/gm_p, tt | Γ_dc/Γ_rms at 60, 54 and 66 µA, tt | Model at vtune 1.25 V, tt: PN at 1 MHz, 1/f³ corner, Γ_dc/Γ_rms |
|---|---|---|---|---|---|
| Unchanged | 11.7 / 14.2 ns | 0.83, 0.88 mA | 1.06 | 0.061, 0.020, 0.180 | −122.1 dBc/Hz, 56 kHz, 0.318 |
| 1. PMOS pair lvt 512/0.35 µm, NMOS pair 55/0.25 µm | 6.8 / 10.2 ns | 1.99, 2.13 mA | 1.08 | 0.560, 0.506, 0.585 | −108.8 dBc/Hz, 109 kHz, 0.421 |
| 2. Pairs 1000/0.15 and 170/0.25 µm, tail and diode doubled | no start in 55 ns | 0.31, 0.29 mA | 1.13 | 0.000, 0.125, 0.191 | −121.9 dBc/Hz, 24 kHz, 0.334 |
| 3. Pairs 1000/0.15 and 170/0.25 µm | 7.7 / 10.2 ns | 1.18, 2.13 mA | 1.13 | 0.025, 0.145, 0.155 | −121.7 dBc/Hz, 33 kHz, 0.345 |

The unchanged schematic core misses `isf_ratio_current` at 66 µA as well (0.180), where the extracted core reads 0.048 (CI run), so each attempt is judged against the schematic's own figures.

1. The lvt PMOS frees about 0.6 V of V_SG, so the tail is saturated at once, but both PMOS devices then conduct over most of the cycle. The swing fell from 1.54 to 1.22 Vpp at tt and to 1.33 Vpp at ss_cold, where the buffers no longer drove the divider, the waveform lost its symmetry and phase noise was 13 dB worse.
2. Twice the tail's gate capacitance against the filter's 16 pF to vss left V_SG at 1.10 V after the ramp instead of 1.26 V, and the core did not start.
3. The wider PMOS pair made the ISF's DC term move 1.5 times faster with iref, from +0.145 to −0.155 of the rms between 54 and 66 µA, so `isf_ratio_current` cannot hold wherever its zero falls, and gm_n/gm_p of 1.13 leaves little room under 1.15.

The core's sizes are unchanged. The power-on kick below raises the start-up current without touching the balance, and the tail still leaves triode only once the swing has grown.

### Supply pushing through the tail and through the varactors' n-well

The supply_step bench holds vtune and the bank code, steps the VCO's supply by 20 mV and reads the frequency 20 to 56 ns after the step against a quiet run, beside a run 20 mV higher from the start (static) and one with iref 10 % high, which gives the frequency per mA of tail current. At tt and 1.25 V it read +79.5 MHz/V fast against +47.4 static (every block extracted). The tail's path is that sensitivity (2.65 MHz/mA) times the tail's current per volt of supply. Fast, the tail's current rose by 12 mA/V, because the filter's capacitor returned to vss and the tail's gate followed only 35 % of the step, so the tail path gave 31.7 MHz/V. Static, the mirror tracks the supply and the tail path gave 0.15 MHz/V. Across the window the tail's path ranged from −163 to +177 MHz/V, because the frequency's sensitivity to the tail current swings from −16 to +15 MHz/mA there, the same bend that sets the ISF's DC term. The tank's common mode moved by 0.18 V/V fast and by −0.004 V/V static.

The rest, 45 to 48 MHz/V, was split on the schematic core by moving one block's supply to a source that the step does not reach: with the varactors' n-well held, static pushing fell from 57.1 to 1.2 MHz/V; with the bank's mid-rail dividers held, to 55.0; with the buffers, detector and prescalers held, it rose to 59.8. The varactors' n-well is on vdd so that they never accumulate, and the well's body effect on their threshold is nearly all of the static pushing.

### Tail gate that follows the supply, with a power-on kick

Returning the filter's capacitor to vdd makes the tail's gate follow the supply above the filter's corner, but a fast supply ramp then carries the gate up with vdd and holds the tail off for the filter's 2.5 µs. Three attempts, each a copy of `cells/dalo_bias.spice` on the schematic bias with the rest extracted:

1. Capacitor on vdd, and a kick device (nfet 40/0.5 µm) that a 1 pF and 100 kΩ power-on pulse turns on to hold the gate at vss. Fast pushing fell to 46.1 against 47.4 MHz/V static at tt and 1.25 V, but the kick was too weak to hold the gate down through a 1 ns ramp: the tail was off at 5 ns, and start-up took 19.2 ns at ss_cold (15.3 before) and 8.5 ns at tt (3.1 before).
2. The same with a 200/0.15 µm kick device, which sinks the 40 mA that 25 pF needs at 1.6 V/ns. Fast pushing 46.1 MHz/V, start-up 8.3 ns at ss_cold, 7.5 ns at ss with res and cap low and 3.1 ns at tt, and the steady tail current unchanged at ff_hot (1.6764 against 1.6763 mA), so the kick device's leakage does not move the bias. The bias_ramp bench then showed that a ramp of 1 to 3 µs did not fire its 100 ns pulse and left the tail below half its current for up to 6.7 µs after the ramp. The pulse now takes 4 pF and 500 kΩ, which fires for ramps up to a few µs, and the tail reaches half its current at most 1.2 µs after the end of any ramp from 1 ns to 10 µs at the three corners.
3. The varactors' n-well on vdd through 100 kΩ and 5 pF (schematic core, on top of 2): fast pushing 2.7 MHz/V against 57.6 static at tt and 1.25 V, start-up 9.6 ns at ss_cold. Not kept. The well is drawn on the core's vdd strap, so it needs a well net and a pin of its own, a new block for the filter, and a diode to vdd so that a ramp does not leave it below vtune. The filter's resistor also becomes a frequency-noise source at the well's 57 MHz/V. With 100 kΩ and 5 pF it gives about 12 nV/√Hz at 1 MHz, −126 dBc/Hz, which would cost 1.7 dB of phase noise at tt and 1.25 V (hand estimate), and 1 MΩ would bring that under −136 dBc/Hz at the cost of 1,100 µm of resistor.

Attempt 2 with the 4 pF pulse is the design. Fast pushing now sits within 12 MHz/V of the static figure at every corner and vtune in the window, 19 to 65 MHz/V against −131 to +220 before (`doc/supply_step.md`), and start-up takes 7.8 ns at ss_cold with the tail at 1.1 mA at 5 ns and 5.4 mA at 10 ns. The stretch row `supply_step_fast_pushing` (10 MHz/V) stays open, since the well's path is left.

### Step runs that were all the quiet run

The first cut of the supply_step bench chose each run's sources with `if $run eq 'step'`, and every run came out identical, so every pushing figure read 0. ngspice's `if` compares expressions, not words, and the test was never true. The runs are now numbered (`foreach run 1 2 3 4`, `if $run = 2`). The figures are also kept as vectors in a plot of their own (`setplot new`) and not as variables, because `$&` prints six digits, which is 10 kHz of a 2.4 GHz frequency and 0.5 MHz/V of a 20 mV step.

### Ramp resistor across the vss spine

With its resistor at 540 µm in 27 segments of 20 µm the bias cell failed LVS, because the kick's net had merged with vss. The segments reached past the vss spine on met3, and the far head's met3 route to the gate bus crossed it. The resistor is now 15 segments of 36 µm under the kick device, with the spine moved to the right of the ramp capacitor.

## Hard macro

### Tank path's resistance against the wiring on the tank nodes

The feed from `lp` and `ln` has to cross the tail array (49 µm between the core's top edge and the trunks' pairs' end) before it reaches the trunks, and on met5 over the array's met2 tracks each micrometre of feed width adds about 1.3 fF to its tank node while the feed's resistance falls as one over the width. The two budgets (0.15 Ω a side and 50 fF of top-level wiring a node) therefore pull against each other. Three layouts were extracted (`signoff extract signoff/dalo_macro.toml dalo_macro -D extracted=`, wiring read as the macro's total on lp and ln less the leaves' own 455.0 and 450.3 fF):

1. A 27.5 µm feed and a met5 strap over the whole trunk, 22.5 µm wide over the pairs, the varactors and the fixed MIM: 0.095 Ω nominal and 0.118 Ω high, but 80 fF on lp and 69 fF on ln. 14 fF of lp's came from vbias, which ran up beside the tankp feed 2 µm from its edge.
2. vbias moved out to its own lane 10 µm from the feed, and the strap over the varactors narrowed to the trunk (16 to 22.5 µm), clear of their vtune and vdd tracks: 64 and 63 fF, 0.133 Ω nominal and 0.164 Ω high.
3. The strap along the bank dropped (it carried little current and added 7.7 fF), the feed narrowed to 24.5 µm and moved clear of the tail's met4 bars, and iref narrowed to 0.4 µm where it passes under the tankp feed: 50.0 fF on lp and 47.8 fF on ln, 0.147 Ω nominal and 0.181 Ω high (49.9 and 48.0 fF once the tail grew to 176 fingers).

Layout 3 is the design. Both figures sit at their budgets, and the tank path's resistance is within 0.15 Ω at the nominal sheet values and over it at the high ones. `cells/dalo_feed.spice` holds the high value, 0.182 Ω a side, in every deck with the inductor.

### ISF zero moved by the tank path's resistance

With 0.182 Ω a side in series with the inductor and the core unchanged, `signoff run signoff/dalo.toml` on the working tree read the swing at tt 1.289 Vpp against 1.352 Vpp without it, and Γ_dc/Γ_rms 0.133, 0.081 and 0.030 at 54, 60 and 66 µA of iref against 0.076, 0.018 and 0.048, so `isf_ratio_current` missed: the zero of the DC term had moved from about 61 to about 69 µA. In the filter mode at ss_cold the divider started about 47 ns into the main bench, too late for its five periods, so `filter_main_division` and `filter_tail_headroom` gave no value. Phase noise at 1 MHz and tt went from −123.0 to −121.7 dBc/Hz.

The zero follows the tail current, so the mirror ratio was raised. Scaling iref stands in for more tail fingers in `signoff sim` (schematic feed, the rest extracted):

1. ×1.08 (64.8 µA in the filter mode at ss_cold): the divider still started too late for the bench.
2. ×1.10 (66 µA): division 16.001 in the filter mode at ss_cold, tail headroom 0.087 V there.
3. ×1.125 (60.75, 67.5 and 74.25 µA at tt): Γ_dc/Γ_rms 0.074, 0.018 and 0.052, and in the filter mode at ss_cold division 16.003 with 0.090 V of headroom.

The tail now has 176 fingers (88/3, ×1.10), which fit the tail array's rows of 60, 56 and 60 with the diode's pairs on the axis, and the array grew by 5.2 µm. Drawn, the ISF reads within 0.1 at 54, 60 and 66 µA, and the filter mode divides at ss_cold with 0.0965 V of headroom, 3.5 mV under its row (listed in `signoff/pending`). More fingers do not raise the tail's V_dsat the way a larger iref does, which is why the drawn headroom beats attempt 2's. No tail current meets both filter-mode rows at ss_cold with the feed in place, and the filter mode is not developed further.

### vss strap that shorted vdd

The first macro failed LVS with vdd and vss shorted. The via stack from the side strap down to the core's met2 vss strap had a met3 landing 3 µm wide, which lay across the core's outer met3 lines for bias2 and vdd. The stack now drops to met2 inside those lines and reaches the strap on met4.

### Pin boxes taken whole

The clock wire from each buffer started from the bounding box of the buffer's `out` net on met2, and that box also covered the first inverter's drain strap, so LVS found the drain and the output as one net. Each wire now starts at the pin's edge beside its label. The same slip had placed the tank track to the detector 3.5 µm above the descent from the trunk, because the buffer's height was taken for its top.

### via4 over the MIMs' edges

Magic reads a via4 within about 0.6 µm of a MIM's capm edge as a MIM contact and flags it as too small (via3.1 + 2 via3.4), which the kit's KLayout deck does not. The via4 rows along the trunk now start 1.5 µm inside the fixed MIM, and the descent to the buffers joins the trunk under its end, clear of the last bank unit.

### Extraction of a configuration that names its own netlist

With `extracted` set in `signoff/dalo_macro.toml`, `signoff extract` wrote that file back instead of Magic's extraction, so a rebuilt layout was merged from a stale netlist. The path is now a variable of the configuration, and `make extracted` clears it (`-D extracted=`) to get Magic's own.

### Faults that lost the iref landing

The first full run with the macro failed `bias_diode_half_width` at its build, before any row: with the diode's fingers in the tail array's first row alone, the diode's met3 line in the core ends at about 38 µm, and the macro's iref via at y = 45 µm then landed on nothing, so the macro's LVS failed in the fault's copy. The via now lands just above the tail's met4 bar (37.3 µm), inside every diode row's reach, and the faults of `signoff/dalo.toml` rebuild the leaves alone (`make leaves`), since their rows run on the leaves.

### Tail current read with the old finger count

The main, start-up and supply-step benches read the tail's current as their probe finger times the tail's fingers, and after the tail went to 176 fingers they still multiplied by 160, so the printed tail current and core power read 10 % low (1.64 against 1.82 mA at tt; no row reads them). `tests/test_netlists.py` caught it against the core's netlist. The benches and the bias and bias_ramp benches' copies of the tail now carry 176.

### Balance bench without the feed

`signoff/dalo_balance.toml` lists its cells by hand, and with `dalo_feed` in `dalo_vco` its bench stopped with "unknown subckt". The feed is now a cell of that configuration, as of `signoff/dalo.toml`.

### CI at 36.4 minutes with the macro

The first clean-clone run with the macro (commit 69ca759) took 36.4 minutes of wall time and 174 CPU-minutes: `signoff run signoff/dalo.toml` took 19.2 minutes for the rows and 11.6 for the faults, and the eight other configurations ran after it, one at a time, for about 3.5 minutes. The same start-up run at ss_cold took 17.5 s of CPU before the macro and 18.5 s after it on an idle machine, and the feed's resistors cost nothing measurable (18.3 s without them), so most of the rise from the run of 1a1e8a2 (137 CPU-minutes) is the machine's pace, beside the macro's own 2.5 CPU-minutes and the faults' rebuilds of the macro. Three cuts came out of the benches' own cost, none out of a row, a corner or a sample:

1. A start-up mismatch sample is read for its start-up time alone (under 9 ns in every sample so far), so the 80 sample runs of startup and startup_filter stop at 25 ns instead of 55 ns. A sample that has not started by then gives no value and fails its row. The nominal runs keep their 55 ns and the tail's current at 20 and 40 ns. A sample run at ss_cold took 7.9 s against 18.5 s, with the same start-up time.
2. The model's pulse trains run at a 3 ps ceiling. Against 2 ps at tt it moved phase noise by 0.004 dB, the window's ratio by 0.0001 and the 1/f³ corner by 0.7 %. A spacing of 6 ns between pulses instead of 8 was tried as well and moved phase noise by 5 dB, because the amplitude has not settled, so the spacing stays. The isf bench's pulse runs also take 3 ps, which moved its ratio at 60 µA from 0.0291 to 0.0282, within the 0.0013 that its zero pulse reads.
3. The drawn blocks' configurations run beside the whole VCO's, each on one core, and the faults of `signoff/dalo.toml` rebuild the leaves alone (`make leaves`), not the macro.

## Finger merge

### Merged fingers that loaded the tank

`layout/merge_fingers.py` wrote each group of parallel fingers of the extraction as one instance with `nf`. The kit's fets keep a body network of fixed 50 Ω resistors in each instance (`rbodymod = 1`, `rbpb`, `rbpd`, `rbps`, `rbdb`, `rbsb`), which does not scale with `nf`, so a group reached all of its junction and gate-to-body capacitance through one network instead of one a finger. That series resistance is a loss on the tank nodes at f0, while the DC operating point agrees to five digits. At tt, 2.4 GHz and the bias of the balance point, the gate conductance of the PMOS pair's half (104 fingers) read 158 µS merged against 6.6 µS finger by finger, and a varactor (200 fingers, mid-tune) 935 µS against 5.4 µS, about a seventh of a tank node's loss conductance.

Unmerging one group at a time in the main bench at tt showed that the varactors carried most of it (swing 1.430 to 1.566 Vpp), then the PMOS pair (1.467 Vpp), with the tail, the NMOS pair and the bank switches at 0.2 % or less. Merging into instances of at most k fingers left the swing 0.1, 0.25 and 0.56 % under the fingers' at k = 2, 4 and 8, at 6, 3 and 2 times the merged core's simulation time.

The merge now writes each group as one finger of the group's mean size with `m` and `mult` set to the finger count. ngspice multiplies the whole instance by `m`, body network included, so the group behaves as its fingers do, and `mult` scales the kit's mismatch term to the group's whole width, as `nf` did. The fingers also keep their own width bin. `tests/test_merge_fingers.py` holds both groups above against their fingers at f0. Main bench at tt, every other leaf extracted (direct ngspice runs of the signoff deck with signoff's start-up file):

| Core | Swing | Frequency | vpeak | Tail margin | ngspice time |
|---|---|---|---|---|---|
| merged with `nf` | 1.429 Vpp | 2.4385 GHz | 0.140 V | 0.488 V | 50 s |
| fingers as Magic extracts them | 1.610 Vpp | 2.4332 GHz | 0.161 V | 0.522 V | 506 s |
| merged with `m` | 1.611 Vpp | 2.4330 GHz | 0.161 V | 0.522 V | 49 s |

Note that ngspice picks a binned model by `w/nf` only in the kit's compatibility mode (`ngbehavior=hsa`, which signoff's start-up file sets). In a plain run it picks the bin by the instance's whole width, and an `nf` instance of the pair's 4.9 µm fingers then takes the bin above 7 µm and 4.9 % more drain current. The schematic cells still write the pairs, the varactors and the tail with `nf`, so a transient on the schematic core (`--schematic`) carries the old loss. No row runs one, since the balance rows read DC operating points.

### Figures that moved once the fingers kept their body networks

With the merge mended (every drawn block extracted, `signoff sim` of each bench at the corner named, the same decks as CI), the swing at tt rose from 1.43 to 1.61 Vpp and three findings that had rested on the extra loss changed. The tone checks now agree: 0.17 dB without the filter and 0.93 dB with it, against 2.30 and 9.04 dB before, so the low-frequency path through top that had missed was the merged core's loss and not the model. The zero of the ISF's DC term at mid-tune moved from about 60 to about 54 µA of iref, so `isf_ratio_current` misses at 66 µA (0.202) and meets at 54 µA (0.003), and with the filter the miss moved from the −10 % to the +10 % point (0.177 at 66 µA). Each code spans about a tenth less of the band inside the tuning window, so `window_overlap` reads 18.4 MHz at ss_cold. The circuit is unchanged, and these misses are in `signoff/pending`.

The squegging of the filter mode also moved. With C_t at 21.8 pF the envelope now settles within 40 ns at tt and ss_cold and the filter mode meets its rows. At 43.6 pF the envelope wobbles by about 10 % at ss_cold (division 16.011), and at 87 pF it collapses and recovers about every 50 ns (division 30.7 at ss_cold, 15.99 at tt). The planted fault `tail_filter_oversized` had given C_t 21.8 pF, which the filter mode's division no longer catches, so its C_t is now 48 MIM units (87 pF), and the cell's comment gives the new threshold.

### CI at 40.6 minutes with the fingers' body networks kept

The first clean-clone run after the merge was mended (commit 68b3c06) took 40.6 minutes of wall time and 218 CPU-minutes, and `signoff/dalo_core.toml` failed: its core bench, which simulated signoff's own extraction finger by finger, had not finished after its 3 minutes. The merge itself cost nothing (coverage at tt took 309 s alone with the `m` merge and 337 s with the `nf` one), but every bench ran about twice as long as alone, the prescaler's too, which has no core. The whole VCO's configuration ran 8 jobs beside one more configuration and the flow's second thread. Eleven main benches side by side on the 8 cores took 81 to 89 s of CPU each, against 51 s alone and 59 to 70 s with eight, so eleven finished fewer runs a minute than eight. Four cuts came out of the benches' own cost and the run's layout, none out of a row, a corner or a sample:

1. `signoff run signoff/dalo.toml` takes one core less than the machine has, and the drawn blocks' configurations run on that core.
2. The transient decks run with KLU (`option klu`), which gave the same figures to five digits and took 4 to 22 % off (isf 4 %, count 18 %, coverage 22 %). The decks with `.noise` keep the default solver.
3. `.ci/run` builds the layouts, extractions and the counter's library with `make -j` before `make check` (51 s against 163 s).
4. `signoff/dalo_core.toml` simulates the core's merged extraction, like the macro's configuration, now that the merge keeps every finger's body network (core_frequency 2.443 GHz both ways, 43 s for the whole configuration).

The run of commit f3e07bd with these cuts took 33.0 minutes and 163 CPU-minutes. Two more came out of the run's own overheads: Magic's extraction of the bias filter (about 100 s under load) ran before the first bench of every run and of every fault's copy, so `make extracted` now writes it once with the core's, merged the same way (its kick's 20 fingers as one instance), and the model's mean over the cycle, taken several hundred thousand times over the same few phase sets, keeps its trapezoid weights per set, which took its phase-noise arithmetic from 21 to 9 s a run with the same figures to the last digit. The clean-clone run of a229d74 then took 23.1 minutes and 121 CPU-minutes. Merged, the kick's fingers share one mismatch draw, scaled by `mult` to their whole width, so the start-up samples drew afresh there (the slowest of CI's 60 went from 11.14 to 10.49 ns), and every figure without mismatch stayed within 0.02 %.
