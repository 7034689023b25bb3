cd /work/main/build/signoff/trice.sim.toy/spec/toy/tt && stdbuf -oL ngspice -b /work/main/build/signoff/trice.sim.toy/spec/toy/tt/run.sp
