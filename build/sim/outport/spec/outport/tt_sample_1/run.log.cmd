cd /work/main/build/sim/outport/spec/outport/tt_sample_1 && stdbuf -oL ngspice -b /work/main/build/sim/outport/spec/outport/tt_sample_1/run.sp
