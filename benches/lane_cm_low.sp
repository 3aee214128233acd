lane_cm_low: three retimers on one clock buffer at 16 Gb/s, lanes 100 mV below VDD
.param lane_offset = -0.1
.include $ROOT/benches/clock_retimer.inc
.end
