* dalo model: the core with one small current tone
.include "${SIGNOFF_HEADER}"
.include "${SIGNOFF_NETLIST}"
.include "${ROOT}/benches/${CORE}"
* the corner's parameters and those set with --at, after the stimulus's defaults
.include "${PARAMETERS}"

* The run with the opposite tone meets the same breakpoints.
itone 0 ${NODE} dc 0 sin(0 ${CURRENT} ${FREQUENCY} ${START})

.ic v(tankp)={0.7+0.0005} v(tankn)={0.7-0.0005}

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save tankp tankn
tran ${STEP} ${STOP} ${KEEP_FROM} ${STEP}
let vd = v(tankp) - v(tankn)
wrdata ${OUTPUT} vd
.endc
.end
