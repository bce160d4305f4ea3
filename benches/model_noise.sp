* dalo model: noise currents into both tank nodes, the tank held at points along one cycle
.include "${SIGNOFF_HEADER}"
.include "${SIGNOFF_NETLIST}"
.include "${ROOT}/benches/${CORE}"
* the corner's parameters and those set with --at, after the stimulus's defaults
.include "${PARAMETERS}"

* Ideal sources hold the tank nodes, so each generator's noise reaches them as a short-circuit current.
vholdp tankp 0 dc 0.5 ac 1
vholdn tankn 0 dc 0.5

* The tail's drain is held for DC alone, through 1 H, so that the tail's noise still
* reaches the tank through the PMOS pair as it does in oscillation. With the tail filter,
* L_t joins it to the pair's sources (top) for DC, and top is left to L_t and its own
* capacitance at every frequency.
vholdtop top_feed 0 dc 1.1
lholdtop top_feed tail 1

* the currents into the holding sources as voltages for .noise, and their sum
hp outp 0 vholdp 1
hn outn 0 vholdn 1
hsum outsum outp vholdn 1

.control
set num_threads=1
set filetype=ascii
compose held_p values ${HELD_P}
compose held_n values ${HELD_N}
compose held_top values ${HELD_TOP}
let count = length(held_p)
let k = 0
while k < count
  let level_p = held_p[k]
  let level_n = held_n[k]
  let level_top = held_top[k]
  alter vholdp dc = $&level_p
  alter vholdn dc = $&level_n
  alter vholdtop dc = $&level_top

  * Every generator at 10 kHz, 100 kHz and 1 MHz, and at f0, 2 f0 and 3 f0 for the bands that
  * the ISF folds down. Each sweep has two points at least, so that it leaves its spectral
  * densities in the plot before the integrated one.
  noise v(outp) vholdp dec 1 10k 1meg 1
  setplot previous
  write point{$&k}_p_flicker.raw
  noise v(outn) vholdp dec 1 10k 1meg 1
  setplot previous
  write point{$&k}_n_flicker.raw
  noise v(outsum) vholdp dec 1 10k 1meg 1
  setplot previous
  write point{$&k}_sum_flicker.raw
  noise v(outp) vholdp lin 3 ${FREQUENCY} ${THIRD} 1
  setplot previous
  write point{$&k}_p_white.raw
  noise v(outn) vholdp lin 3 ${FREQUENCY} ${THIRD} 1
  setplot previous
  write point{$&k}_n_white.raw
  noise v(outsum) vholdp lin 3 ${FREQUENCY} ${THIRD} 1
  setplot previous
  write point{$&k}_sum_white.raw

  destroy all
  let k = k + 1
end
.endc
.end
