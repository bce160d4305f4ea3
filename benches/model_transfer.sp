* dalo model: frozen-phase transfer of a current into one node to both held tank nodes, and the voltage it leaves on top
.include "${SIGNOFF_HEADER}"
.include "${SIGNOFF_NETLIST}"
.include "${ROOT}/benches/${CORE}"
* the corner's parameters and those set with --at, after the stimulus's defaults
.include "${PARAMETERS}"

* the tank and the tail's drain held as in the noise deck
vholdp tankp 0 dc 0.5
vholdn tankn 0 dc 0.5
vholdtop top_feed 0 dc 1.1
lholdtop top_feed tail 1

iprobe 0 ${NODE} dc 0 ac 1

.control
set num_threads=1
compose held_p values ${HELD_P}
compose held_n values ${HELD_N}
compose held_top values ${HELD_TOP}
compose frequencies values ${FREQUENCIES}
let count = length(held_p)
let bands = length(frequencies)
let k = 0
while k < count
  let level_p = held_p[k]
  let level_n = held_n[k]
  let level_top = held_top[k]
  alter vholdp dc = $&level_p
  alter vholdn dc = $&level_n
  alter vholdtop dc = $&level_top
  let j = 0
  while j < bands
    let frequency = frequencies[j]
    ac lin 1 $&frequency $&frequency
    let real_p = real(i(vholdp))
    let imag_p = imag(i(vholdp))
    let real_n = real(i(vholdn))
    let imag_n = imag(i(vholdn))
    let real_top = real(v(${TOP}))
    let imag_top = imag(v(${TOP}))
    echo "transfer $&k $&j $&real_p $&imag_p $&real_n $&imag_n $&real_top $&imag_top"
    * the loop counters live in the const plot, so each analysis is destroyed before they move
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
