clock_retimer: clock buffer driving three retimers at 16 GHz
.param lane_offset = 0
.include $ROOT/benches/clock_retimer.inc
.end
