cd /work/main/build/sim/outport/spec/outport/tt_sample_2 && stdbuf -oL ngspice -b /work/main/build/sim/outport/spec/outport/tt_sample_2/run.sp
