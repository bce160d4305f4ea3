* dalo model: impulse sensitivity of both tank nodes, charge pulses alternating between them
.include "${SIGNOFF_HEADER}"
.include "${SIGNOFF_NETLIST}"
.include "${ROOT}/benches/${CORE}"
* steady current into tankp, none unless a run sets it
.param inject_p=0
* the corner's parameters and those set with --at, after the stimulus's defaults
.include "${PARAMETERS}"

idcp 0 tankp dc {inject_p}

* Pulses of 3 ps of charge time, 1 ps edges. Each tankn pulse follows a tankp pulse by a
* whole number of periods, so both nodes see the same phases, and each pair moves on by a
* fraction of the period.
iinjp 0 tankp pulse(0 ${CURRENT} ${FIRST_P} 1p 1p 2p ${REPEAT} ${PULSES})
iinjn 0 tankn pulse(0 ${CURRENT} ${FIRST_N} 1p 1p 2p ${REPEAT} ${PULSES})

.ic v(tankp)={0.7+0.0005} v(tankn)={0.7-0.0005}

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save tankp tankn tail
* Against a 1 ps ceiling, 2 ps moved the ratio by at most 0.0003 and the 1/f^3 corner by 0.2 % at tt.
* Against 2 ps, 3 ps moved phase noise by 0.004 dB, the ratio by 0.0001 and the corner by 0.7 %.
tran 1p ${STOP} ${KEEP_FROM} 3p
let vd = v(tankp) - v(tankn)
wrdata ${OUTPUT} ${VECTORS}
.endc
.end
