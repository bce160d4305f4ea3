cd /work/main/build/signoff/dalo.sim.trial/spec/trial/tt && stdbuf -oL ngspice -b /work/main/build/signoff/dalo.sim.trial/spec/trial/tt/run.sp
