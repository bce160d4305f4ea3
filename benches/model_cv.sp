* dalo model: capacitance of both tank nodes, held along their trajectory in oscillation
.include "${SIGNOFF_HEADER}"
.include "${SIGNOFF_NETLIST}"
${CIRCUIT}
* the corner's parameters and those set with --at, after the stimulus's defaults
.include "${PARAMETERS}"

* equal and opposite drives on the two nodes
vholdp ${TANKP} 0 dc ${CENTRE} ac ${DRIVE}
vholdn ${TANKN} 0 dc ${CENTRE} ac ${DRIVE} 180

* The tail node is held at its mean in oscillation, where it carries only a ripple at twice
* the tank frequency. Left free, it would settle for each held point, about 0.35 V higher at
* tt, and move the PMOS pair's capacitance with it.
vholdtop ${TOP} 0 dc ${TOP_MEAN}

.control
set num_threads=1
alter vdd dc = ${SUPPLY}
alter vbank0 dc = ${BANK0}
alter vbank1 dc = ${BANK1}
alter vbank2 dc = ${BANK2}
alter vtune dc = ${TUNE}

* tankn mirrors tankp about the common mode, as in the oscillation
compose levels values ${LEVELS}
let count = length(levels)
let k = 0
while k < count
  let level_p = levels[k]
  let level_n = 2*${CENTRE} - level_p
  alter vholdp dc = $&level_p
  alter vholdn dc = $&level_n
  ac lin 1 ${FREQUENCY} ${FREQUENCY}
  let current_p = i(vholdp)
  let current_n = i(vholdn)
  let real_p = real(current_p)
  let imag_p = imag(current_p)
  let real_n = real(current_n)
  let imag_n = imag(current_n)
  echo "cv $&level_p $&level_n $&real_p $&imag_p $&real_n $&imag_n"
  destroy all
  let k = k + 1
end
.endc
.end
