* dalo model: settled tank waveform of the whole VCO at one supply and tuning voltage
.include "${SIGNOFF_HEADER}"
.include "${SIGNOFF_NETLIST}"
${CIRCUIT}
* the corner's parameters and those set with --at, after the stimulus's defaults
.include "${PARAMETERS}"

.control
set num_threads=1
* KLU solves the transient faster. Decks with .noise keep the default solver, which KLU breaks.
option klu
save xvco.tankp xvco.tankn xvco.xmacro.tail
alter vdd dc = ${SUPPLY}
alter vbank0 dc = ${BANK0}
alter vbank1 dc = ${BANK1}
alter vbank2 dc = ${BANK2}
alter vtune dc = ${TUNE}

* the main bench's step; only the settled end is kept
tran 2p ${STOP} ${KEEP_FROM} 4p
wrdata ${OUTPUT} v(xvco.tankp) v(xvco.tankn) v(xvco.xmacro.tail)
.endc
.end
