DALO design review
==================

The plan was reviewed before any circuit was designed, again later for three further cases
(B1 to B3), once more after the first whole-circuit cut (C1 and C2), and for the second round
(D1 to D5: tuning gain, tail filter option, model check, CI budget, tail mirror). Rows F1 to F4 are
findings of drawing the remaining leaf blocks and simulating the whole VCO with all of them
extracted. Rows E1 to E7 come from the round-3 review (the tuning window, the hard macro's tank
feed, leaves and extraction, the CI budget, and the tail's bias at start-up and against supply
steps). Rows G1 and on are findings on the figures of the hard macro. Each row gives the
failing case, its severity, the fix now in the design and the test or run that shows it holds.
No limit of the specification was eased by any review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - With 70 % of the tank in MIM, the cap-low corner lifts code 7 at full tuning above
       2.35 GHz at ff_hot, so the low band edge is lost.
     - serious
     - The typical span is widened (0.2 pF bank step, 1.62 pF fixed MIM) so both band edges are
       covered at ss_cold and ff_hot.
     - ``coverage`` at every corner. Met on the extracted core: 2.080 to 2.591 GHz at
       ss_cold and 2.158 to 2.675 GHz at ff_hot. ``make crossings`` (outside CI) runs ff with
       cap-high and ss with cap-low, met with at least 110 MHz of code overlap (commit a229d74).
   * - R2
     - Pair capacitance was budgeted at 0.45 pF a node but equal gm at 1.75 mA needs about
       1.1 pF, which pulls the centre code low and costs the tail its headroom.
     - serious
     - The fixed MIM was set from the simulated frequency. The tail stack is printed by
       ``main`` at every corner.
     - ``main`` at every corner, and ``balance`` for the operating point on the schematic.
       Code 3 runs at 2.448 GHz at tt on the extracted core. The tail's steady headroom is
       covered by C1 (met, 0.16 V at ss_cold).
   * - R3
     - One pulse of 1 % of q_max moves the phase by a few mrad, close to the integration
       error, and separate runs per phase overrun the CPU budget.
     - serious
     - One settled run with 32 pulses 8 ns apart, a reference run with the same source at
       zero amplitude, 1 ps steps, and the odd part of +Δq and -Δq.
     - ``isf`` at tt on the extracted core, with each pulse's phase read from the reference
       run and the samples averaged over those phases. Met: the ratio reads 0.011 (0.045 as
       a plain mean over the pulse index), the 1 % and 0.5 % pulses agree within 0.0003, and
       the zero pulse with its edges moved by T/4 reads \|Γ\| of 0.0004. The bench takes 610 to
       625 CPU-seconds a current.
   * - R4
     - Clearing the count on the rising edge of the synchronised gate swallows the first
       div_clk edge, so the count reads one low.
     - serious
     - The count is held at zero while the synchronised gate is low and counts every edge
       while it is high.
     - ``count`` at every corner, met (at most 0.57 counts). ``logic`` runs 24.1 and 24.9
       counts at k = 4 and 12 over 32 reference phases, all within one count. Met. The fault
       ``counter_first_edge_cleared`` fails it.
   * - R5
     - A done flag left from an earlier measurement hides a dead prescaler, so a dead part
       can pass.
     - serious
     - A toggled acknowledge that must follow the present gate, start clears the flags, and a
       64-cycle time-out gives count 0, pass 0 and error 1.
     - ``logic`` stops div_clk before the start, before the gate and inside the window,
       each after a good run, and reads count 0, pass 0 and error 1. Met.
   * - R6
     - A model frequency taken from the small-signal C-V reads 0.6 to 0.9 % high, and the
       inductor's series loss adds 0.5 %.
     - serious
     - Large-signal effective capacitance and ω² = 1/(LC) - (R/L)².
     - ``model`` at every corner, met: 0.29, 0.39 and 0.00 % at tt, ss_cold and ff_hot.
       ``tests/test_model.py`` checks a step C(V) against its closed form. The fault
       ``bias_diode_per_finger_width`` drives the tank into voltage limiting and must fail
       the row (2.7 % at ff_hot).
   * - R7
     - Injecting at one node but normalising to the differential charge reads 3 to 6 dB
       optimistic.
     - moderate
     - q_max is taken per node, C_node × A_node, as ``isf`` does.
     - ``isf`` and ``model`` use the per-node charge. ``tests/test_model.py`` reads the ISF
       of a lossless LC tank from pulse waveforms (Γ_rms² of 1/8 a node) and lands on
       kT/(R C² A² Δω²) with the tank's loss alone, within 0.1 dB.
   * - R8
     - At ff_hot with code 0 the band top is near 2.8 GHz, above the first target of the
       prescaler.
     - moderate
     - The first TSPC stage is sized for 3.1 GHz at ff_hot and 2.85 GHz at ss_cold.
     - ``coverage`` at the top of the band and ``prescaler`` at the corner's top
       frequency. Met: 16 at every corner.
   * - R9
     - Off bank plates held at vdd swing to about 2.56 V at ff_hot and forward-bias the
       junctions each cycle.
     - moderate
     - Off plates are biased near vdd/2 through res_high_po.
     - ``main`` and ``startup`` at every corner. Met on the extracted core: at most 1.13 V
       steady and 1.49 V during start-up, both at ff_hot.
   * - R10
     - With a dead tank, the buffer output rests mid-rail and the prescaler free-runs, so
       the counter reports a count.
     - moderate
     - The output inverter's trip point is moved away from the self-bias point so the output
       rests at a rail.
     - ``buffer`` at every corner. Met: 0 edges. ``count`` also runs with iref at 0 at every
       corner, and the project rows ``dead_tank_done``, ``dead_tank_count`` and
       ``dead_tank_pass`` want done 1, no count without error, and pass 0. Met
       (count 0, error 1) at tt, ss_cold and ff_hot.
   * - B1
     - With one shared mid-rail divider, plates of bits that are on load it, so at code 6
       the off plates of bit 0 swing below vss and their junctions conduct.
     - serious
     - Each bit has its own divider, so a bit that is on loads only itself.
     - ``coverage`` at every corner prints the lowest plate voltage of each code. Met:
       -0.04 V at worst (ss_cold), held to -0.25 V by a project row. Fixed.
   * - B2
     - After a prescaler dropout the div_clk synchroniser is frozen high, so the next window
       continues from the old count and can pass.
     - serious
     - Each start resets the div_clk domain asynchronously a few reference cycles before the
       gate opens, and the acknowledge baseline is taken after that.
     - ``logic`` drops div_clk inside one window and lets it recover halfway through the
       next, which reads about half the count and does not pass. Met.
   * - B3
     - Adding noise power per tank node treats the two nodes as independent, so a source that
       feeds both (tail flicker) is understated by up to 3 dB.
     - serious
     - The model adds the signed, ISF-weighted contributions of each source at both nodes
       before squaring, then sums powers over sources.
     - ``model`` takes the cross term from ``.noise`` of the sum of both nodes' currents.
       ``tests/test_model.py`` has one source into tankp and out of tankn, which reads 3 dB
       above a sum of powers, and a sinusoidal case that a swapped Γ_dc or a doubled
       density moves by more than 0.5 dB.
   * - C1
     - ``main`` read the tail's V_SD at the operating point, 0.04 V against a V_dsat of
       0.16 V at ss_cold, and the notes took the tail to run in triode. In steady oscillation
       the tail's drain rides near 1.25 V there, so the figure judged the start-up state only.
     - serious
     - ``main`` prints the least V_SD over the last steady cycles of its transient less the
       V_dsat of the mirror diode, which has the tail's gate voltage, length and current
       density. The operating-point figures stay, printed as the start-up state.
     - The project row ``tail_headroom`` (at least 0.1 V) at every corner and at the
       crossings. The fault ``bias_diode_half_width`` doubles the tail current and must fail it.
   * - C2
     - ``isf`` read Γ_dc/Γ_rms = 0.041 at 60 µA of iref but 0.187 at 54 µA and 0.180, of the
       other sign, at 66 µA (schematic). The DC term crossed zero at the nominal current, so
       ±10 % of tail current took it out of its 0.1 limit.
     - serious
     - Sizes only, in three recorded attempts: a 1000 µm varactor, the PMOS pair narrowed to
       512 µm and the NMOS pair at 100/0.25 µm. The slope against the current halved, but the
       limit was still missed at one end as the bench then read it. No architecture change
       was made.
     - ``make isf-sweep`` (outside CI) and the project row ``isf_ratio_current`` at 54 and
       66 µA. Met on the extracted core: 0.070, 0.011 and 0.059 at 54, 60 and 66 µA once the
       bench averaged over the measured pulse phases. The plain means over the pulse index had
       read 0.029, 0.045 and 0.128. With every finger's body network kept (G1), 0.003, 0.086
       and 0.202 in the CI run of a229d74: missed at 66 µA, in ``signoff/pending``.
   * - D1
     - An AC-coupled varactor gate cannot centre the tuning gain: the C-V step moves only to
       about 0.3 V at tt and 0.45 V at ss_cold, and the flatter C-V removes the varactor's help
       against the ISF's DC term.
     - serious
     - No centring this round. The datasheet gives the gain of every code on a 0.1 V grid at
       every corner and names the window where it stays within 2:1, and coverage is re-read
       with band selection inside it. Pushing is taken with vtune fixed in volts.
     - ``make tuning-grid`` (outside CI): window 1.1 to 1.4 V, worst ratio 1.79 within a code
       over the corners (code 4), 172 to 365 MHz/V over codes 0 to 4. The project rows on
       ``coverage_window`` (codes 0 to 4, vtune at 1.1 and 1.4 V): at least 44.9, 24.1 and
       40.7 MHz of overlap at tt, ss_cold and ff_hot against 20 MHz. Met. The ISF rows at 54
       and 66 µA read 0.071 and 0.055 (met). Pushing at fixed vtune, 23 to 54 MHz/V
       (``make datasheet-runs``). With every finger's body network kept (G1), the overlap
       reads 40.3, 18.4 and 37.2 MHz in the CI run of a229d74: missed at ss_cold, in
       ``signoff/pending``.
   * - D2
     - A resistor-fed varactor gate adds FM noise that the held-tank ``.noise`` cannot see, and
       a power-up settling of microseconds.
     - serious
     - Deferred with D1: no resistor-fed varactor gate is built.
     - None this round, since the design is not built.
   * - D3
     - The frozen-phase noise analysis cannot represent a resonant ``top``, so the filter's
       2 f0 figures would come from the method; a C_t in the core would change the mode
       without the filter.
     - serious
     - The model folds each generator's densities near 0, f0, 2 f0 and 3 f0 with its
       effective ISF's harmonics, takes generators at ``top`` through its sidebands, and is
       checked against tones at f0 + 20 MHz, 2 f0 + 20 MHz and 20 MHz injected into the
       core's transient. C_t is in ``dalo_tail_filter``, never in the core.
     - Project rows ``model_tone_error_db`` and ``filter_model_tone_error_db`` at tt (1 dB at
       most). Without the filter 0.42 dB (met). With it 10.5 dB, from the 20 MHz tone into
       ``top``, where the path nearly cancels; open in ``signoff/pending`` after three
       recorded attempts (``doc/model.md``). With every finger's body network kept (G1),
       0.17 and 0.93 dB in the CI run of a229d74, both met.
   * - D4
     - Both modes on every locked row would take about 245 CPU-minutes and break the CI
       budget.
     - serious
     - The locked configuration runs the mode without the filter. The filter mode adds its
       short rows in CI and runs coverage, count and ISF outside CI (``make filter-mode``,
       ``doc/filter_mode.md``). The fix also held the L_t C_t loop overdamped, so that no
       squegging run was needed. That premise failed: with 21.8 pF of C_t the tank's envelope
       relaxed against the tail's drain at about 70 MHz (the L_t C_t resonance was damped,
       the envelope was not). C_t is 5.45 pF, and the planted fault
       ``tail_filter_oversized`` must fail ``filter_main_division``. With every finger's body
       network kept (G1) 21.8 pF no longer squegs, so the fault's C_t is 87 pF.
     - The CI run: 24.9 minutes of wall time and 136 CPU-minutes on 8 cores
       (README, "CPU time"). The first run with both modes took 155 CPU-minutes, and the
       start-up benches' step ceiling and the window coverage's codes were cut (design
       notes, "CI over its CPU budget"). The fault is caught on every run. C_t of 20 pF or
       more stays open in ``signoff/pending``.
   * - D5
     - A mirror diode drawn in ``dalo_bias``, away from the tail array, with other fingers,
       wells and vdd strap, could move the tail current by 5 %, half the margin of the ISF
       rows at ±10 %, and nothing would check it.
     - serious
     - The diode is six fingers of the tail's 10/1 µm in the tail's rows, in common centroid
       with the tail's 160, with dummies and one vdd strap; ``dalo_bias`` keeps the filter's
       resistor (now 100 kΩ) and capacitor. Ratio 80/3 and 1.6 mA kept.
     - ``signoff run signoff/dalo_core.toml``: DRC, LVS (with the diode) and extraction pass.
       With the extracted core, ``isf_ratio_current`` reads 0.071 and 0.055 at 54 and 66 µA
       and ``tail_headroom`` 0.18 V at ss_cold. Met. With every finger's body network kept
       (G1), 0.003 and 0.202 (missed at 66 µA) and 0.19 V in the CI run of a229d74.
   * - F1
     - The divider was sized without wiring. Drawn, it carries about 10 fF on each q and 5 fF
       on each a and b, and at ss_cold its first stage divided by 4 even at 2.0 GHz, below the
       bottom of the band, so the count would be lost at the slow corner.
     - serious
     - Stages 1 and 2 at 2.5 times and stages 3 and 4 at twice their widths, keepers and output
       inverter unchanged.
     - ``signoff run signoff/dalo_prescaler.toml``: DRC, LVS and the row on the drawn divider
       alone, division by 16 at 3.1 GHz at every corner. Met. ``main_division`` and
       ``band_top_division`` at every corner with every block extracted. Met.
   * - F2
     - The buffer's skewed output, which holds it at vdd with a dead tank, is high for two
       thirds of each cycle at ss_cold. The drawn divider's first stage then has about 120 ps
       to precharge, and it divided by 4 behind the drawn buffer.
     - serious
     - Both buffer inverters 2 to 2.5 times wider, and the output inverter's n device twice
       that, which lowers its trip point. The output is high for 60 % of the cycle at
       ss_cold.
     - ``main_division``, ``band_top_division`` and ``filter_main_division`` at every corner,
       and ``buffer_idle`` (no divider edge with a dead tank) at every corner, with every block
       extracted, and the rows of ``signoff/dalo_buffer.toml`` on the drawn buffer. Met.
   * - F3
     - Drawn blocks load the tank more than their schematics. The larger buffers present
       about 34 fF each (13 fF before), and the drawn wiring adds its share.
     - moderate
     - None needed. Code 3 moves from 2.448 to 2.441 GHz at tt and stays inside the band, and
       the coverage rows keep more than 100 MHz of code overlap.
     - ``main_frequency``, ``coverage_gaps`` and ``window_overlap`` with every block extracted.
       Met.
   * - F4
     - The main bench read the division across the first divider period after 20 ns, where
       the divider's delay still settles. With the tail filter at ss_cold that period was
       44 ps long and the row read 16.027 although every period held 16 tank cycles.
     - moderate
     - The divider is read from its second to its sixth period after 20 ns, and the bench
       runs to 66 ns.
     - ``filter_main_division`` reads 16.001 at ss_cold, and the planted oversized C_t (87 pF
       since G1), drawn as well, fails it on every run.
   * - E1
     - Every ISF and phase-noise figure was taken at mid-tune, where the gain is about
       50 MHz/V, while a PLL holds vtune between 1.1 and 1.4 V (170 to 365 MHz/V). There the
       model stopped (its tankn pulses did not land at the tankp phases) and the isf bench's
       Γ_rms moved from 0.16 to 0.47 between corners, so the window's phase noise was unknown.
     - serious
     - Both ISF readers place their pulses from the period at the end of a quiet run to
       40 ns, since the window's period still drifts after 20 ns and bunched the pulses into
       part of the cycle (0.65 rad of it at 1.4 V, ss_cold). The model reads tankn at its own
       phases and says why where a train leaves the cycle uncovered, and it runs at any vtune
       and bank code (``--at vtune=``, ``--at code=``). The path was read before any change:
       the DC term is the tank's common mode pulled by the varactors (the local gain) plus the
       swing's pull through the C-V's bend, which cancel at mid-tune and add in the window.
       Three attempts on the core (shorter and wider NMOS pair, an NMOS capacitor on each node)
       did not hold 0.1 in the window with mid-tune met, so the core is unchanged.
     - Project rows ``window_phase_noise`` and ``window_flicker_corner`` at 1.25 V at every
       corner in CI, met. ``make window`` (``doc/window.md``) runs the model from 0.6 to 1.6 V
       (met at 1.1 and 1.4 V: at most −120.6 dBc/Hz and 72.5 kHz) and the isf bench at 1.1,
       1.25 and 1.4 V at every corner, whose own checks hold there (zero pulse at most 0.0012
       against 0.005, pulse agreement at most 0.0007 against 0.02, every train spanning 6.1 to
       6.4 rad) and whose ratio agrees with the model within 0.02. The stretch rows
       ``window_isf_ratio_p`` and ``_n`` miss (0.256 at 1.25 V at tt) and are listed in
       ``signoff/pending``. Two pytest cases hold the pulse placement on a drifting period.
   * - E2
     - About 23 mA peak of tank current flows through the feed from the inductor's pins and
       along the core's met4 trunks, and Magic extracts capacitance only, so no figure saw the
       tank path's resistance.
     - serious
     - The feed enters the trunks at the pairs' end on met5, 24.5 µm wide over the tail array,
       with a met5 strap over the trunks as far as the fixed MIM. ``layout/dalo_macro.py``
       prints the resistance a side from the drawn squares, each weighted by the square of the
       share of the tank's capacitance beyond it, and fails if ``cells/dalo_feed.spice`` holds
       less than its high figure. That cell sits in series with ``dalo_inductor`` on both
       sides in every deck with the inductor (``dalo_vco``, ``dalo_vco_filter``, ``core.sp``
       and ``core_code3_stimulus.sp``) and in the model's tank, at 0.182 Ω at every corner.
     - The script's print: 0.110, 0.147 and 0.181 Ω at the low, nominal and high sheet values,
       within 0.15 Ω at nominal and over it at high (listed in ``signoff/pending``), with 49.9
       and 48.0 fF of top-level wiring on lp and ln against 50 fF. Every row was re-read with
       the resistance in place: it moved the zero of the ISF's DC term from about 61 to about
       69 µA, so ``isf_ratio_current`` missed, and the tail went from 160 to 176 fingers to
       bring it back (0.081, 0.028 and 0.034 at 54, 60 and 66 µA in the CI run of 4eca8fa).
       The filter mode's tail headroom at ss_cold then read 0.0965 V against 0.1 V, listed
       with three recorded attempts until every finger's body network was kept (G1; 0.133 V,
       met, in the CI run of a229d74). Design notes, "Tank path's resistance
       against the wiring on the tank nodes" and "ISF zero moved by the tank path's resistance".
   * - E3
     - The macro would be placed from leaves that were not drawn yet.
     - serious
     - The macro was drawn after the drawn-blocks issue landed, and its budgets were re-read
       from the drawn leaves (54,545 µm²).
     - Each leaf's configuration passes in the CI run. The macro covers 163.0 × 408.3 µm
       (66,550 µm², ``dalo_macro.area_um2``), over the plan's 55,000 µm², because the
       prescalers stand upright beside the buffers to keep their clock wires short.
   * - E4
     - A flat extraction of the whole macro broke the finger merge and the benches' probes.
     - serious
     - ``signoff/dalo.toml`` keeps the leaves' extractions. ``layout/merge_fingers.py`` merges
       inside every subcircuit, keyed also on the finger's width, and the macro's top cell
       labels tail, vbias and bit 2's plates (``xcore_b2u0_platep`` and ``_platen``). The main
       bench's measurements read the plates through copies that each deck names
       (``benches/main_plates.sp`` for the leaves, ``benches/macro.sp`` for the macro).
     - ``signoff/dalo_macro.toml``: DRC, LVS, LEF and the row ``macro_frequency`` at tt on the
       macro's own merged extraction, and the planted fault ``macro_buffers_crossed`` must fail
       LVS, all met in the CI run of 4eca8fa (2.424 GHz on the macro's extraction). The main
       figures of both extractions are compared in the datasheet, section "Hard macro", from
       that run: 14 MHz lower on the macro's, the swing 0.8 % smaller, the headroom 3 mV less.
   * - E5
     - The window's rows and the macro's checks would push CI past its CPU budget.
     - serious
     - The window's ends and the isf bench's checks in the window run outside CI
       (``make window``), its centre in CI. The filter mode's met rows keep running in CI.
       The filter's ISF row outside CI carries ``out_of_reach`` with its three recorded
       attempts (its tone row, marked likewise, has been met since G1), and C_t's 20 pF stays
       printed as unmet. With the macro, the start-up benches'
       mismatch samples stop at 25 ns, the pulse trains of the model and the isf bench run at
       a 3 ps ceiling, and the drawn blocks' configurations run beside the whole VCO's.
     - README, "CPU time": 23.1 minutes and 121.3 CPU-minutes in the last clean CI run
       (a229d74), 26.3 and 135.7 in that of 69fe5ff (36.4 minutes and 174 CPU-minutes in the
       first run with the macro, 69ca759).
   * - E6
     - At 1.6 V, slow and cold, the pairs' stack leaves the tail 50 mV of V_SD while the swing
       is small, so start-up ran on 0.8 of the tail's 1.8 mA. Start-up at ss with res and cap
       low had slowed from 17.4 to 25.6 ns without a cause, and the bias cell's comment gave
       the wrong gate capacitance.
     - serious
     - The start-up bench prints the tail's current, V_SD and V_SG around 5, 10, 20 and 40 ns.
       The slowdown was the mirror diode's move into the core (the wider tail and the redrawn
       core), not the 100 kΩ, and the tail's gate after a ramp was wherever the capacitive
       divider put it (6 mA at tt, 0.64 mA at ss with res and cap low). Three attempts on the
       pairs' headroom (lvt PMOS pair, wider pairs, wider tail) each broke a row (swing and
       phase noise, ``isf_ratio_current``, no start) and the core is unchanged. The bias
       cell's power-on kick now holds the tail's gate at vss after a ramp. The cell's comment
       gives the bias bench's 60 kHz and the tail's 9 pF.
     - ``startup_corners`` and ``startup_mismatch`` in CI, met: 2.97, 7.82 and 2.36 ns
       at tt, ss_cold and ff_hot (14.24 ns at ss_cold before), tail 1.11 mA at 5 ns and
       5.39 mA at 10 ns at ss_cold (0.82 and 0.80 before). ``make montecarlo``, 300 samples at
       -20 and 85 C: every sample starts, worst 8.67 ns (seed 124, -20 C) against 15.27 ns (seed 129) before, median 7.81 and 4.41 ns at -20 and 85 C. With the hard macro's feed and the
       176-finger tail (CI run of 4eca8fa, ``make montecarlo`` on a6a1226): 8.26 ns at ss_cold,
       tail 1.12 and 5.89 mA at 5 and 10 ns, worst of 300 samples 9.14 ns (seed 124). Design notes, "Tail bias at start-up and against supply steps".
   * - E7
     - A supply step moved the frequency up to three times as much as the static pushing,
       because the filter's capacitor returned to vss and the tail's gate followed only a
       third of the step.
     - serious
     - The supply_step bench reads fast and static pushing at fixed vtune with their paths.
       The filter's capacitor returns to vdd and a power-on kick (4 pF and 500 kΩ into a
       200/0.15 µm NMOS) holds the tail's gate low after a ramp, so the tail's path fell from
       31.7 to 0.8 MHz/V at tt and 1.25 V. The rest is the varactors' n-well on vdd (static
       pushing 1.2 instead of 57.1 MHz/V with the well held apart, schematic). A low-pass on
       the well read 2.7 MHz/V but needs a well net of its own and costs phase noise, and was
       not kept.
     - Stretch row ``supply_step_fast_pushing`` at tt and 1.25 V in CI: +46.5 MHz/V against
       10 (CI run of a229d74), listed in ``signoff/pending``. ``make supply-steps`` (``doc/supply_step.md``): fast
       20 to 66 MHz/V and static 22 to 57 MHz/V over every corner at 1.1, 1.25 and 1.4 V
       (commit a229d74),
       against −131 to +220 MHz/V fast before. The ``bias_ramp`` bench holds the tail's
       power-up after ramps of 1 ns to 10 µs, and the planted fault ``bias_kick_drain_open``
       must fail ``startup_corners``.
   * - G1
     - Merging parallel fingers with ``nf`` left each group one 50 Ω body network, a tank
       loss (1.43 against 1.61 Vpp at tt).
     - serious
     - Each group is one finger multiplied by ``m`` and ``mult``.
     - ``tests/test_merge_fingers.py`` at f0; CI run of a229d74.
   * - G2
     - The model's 1/f³ corner, which omits the tail's low-frequency noise, read as met, and
       band selection just after power-up reads low while the bias settles.
     - moderate
     - Marked missed at tt and ff_hot; selection waits for the bias.
     - Documents only; no run.
