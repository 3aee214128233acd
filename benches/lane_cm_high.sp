lane_cm_high: three retimers on one clock buffer at 16 Gb/s, lanes 100 mV above VDD
.param lane_offset = 0.1
.include $ROOT/benches/clock_retimer.inc
.end
