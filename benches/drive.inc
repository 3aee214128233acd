* The deck defines the stimulus before including this file, with the 1 ps delay that the
* stimulus allows for:
* .model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+fullscale"] delay=1p

* TIMING
.param t_sym = 62.5p
.param t_d = 7.6p
.param t_edge = 15p
.param buffer_delay = 1p
.param lane_swing = 0.3
.param lane_offset = 0        ; lane high level above VDD
.param clock_cm = {vdd / 2}
.param clock_amplitude = 0.25

* LANE MAP
* The vector comes out most significant bit first, so lane 8 is listed first.
astim null [drive_lane8 drive_lane7 drive_lane6 drive_lane5 drive_lane4 drive_lane3
+ drive_lane2 drive_lane1 drive_lane0] stim

* CELL DELAYS
* The n side comes from inverters with the same delays, because a dac_bridge with its
* levels swapped steps at once instead of ramping.
.model drive_delay1 d_buffer (rise_delay = {buffer_delay} fall_delay = {buffer_delay} input_load = 1e-15)
.model drive_delay2 d_buffer (rise_delay = {buffer_delay + t_d} fall_delay = {buffer_delay + t_d} input_load = 1e-15)
.model drive_delay3 d_buffer (rise_delay = {buffer_delay + 2 * t_d} fall_delay = {buffer_delay + 2 * t_d} input_load = 1e-15)
.model drive_invert1 d_inverter (rise_delay = {buffer_delay} fall_delay = {buffer_delay} input_load = 1e-15)
.model drive_invert2 d_inverter (rise_delay = {buffer_delay + t_d} fall_delay = {buffer_delay + t_d} input_load = 1e-15)
.model drive_invert3 d_inverter (rise_delay = {buffer_delay + 2 * t_d} fall_delay = {buffer_delay + 2 * t_d} input_load = 1e-15)
adelay16_1p drive_lane0 drive_d16_1p drive_delay1
adelay4_1p drive_lane1 drive_d4_1p drive_delay1
adelay1_1p drive_lane2 drive_d1_1p drive_delay1
adelay16_2p drive_lane3 drive_d16_2p drive_delay2
adelay4_2p drive_lane4 drive_d4_2p drive_delay2
adelay1_2p drive_lane5 drive_d1_2p drive_delay2
adelay16_3p drive_lane6 drive_d16_3p drive_delay3
adelay4_3p drive_lane7 drive_d4_3p drive_delay3
adelay1_3p drive_lane8 drive_d1_3p drive_delay3
adelay16_1n drive_lane0 drive_d16_1n drive_invert1
adelay4_1n drive_lane1 drive_d4_1n drive_invert1
adelay1_1n drive_lane2 drive_d1_1n drive_invert1
adelay16_2n drive_lane3 drive_d16_2n drive_invert2
adelay4_2n drive_lane4 drive_d4_2n drive_invert2
adelay1_2n drive_lane5 drive_d1_2n drive_invert2
adelay16_3n drive_lane6 drive_d16_3n drive_invert3
adelay4_3n drive_lane7 drive_d4_3n drive_invert3
adelay1_3n drive_lane8 drive_d1_3n drive_invert3

* CML BRIDGES
.model drive_bridge dac_bridge (out_low = {vdd + lane_offset - lane_swing} out_high = {vdd + lane_offset}
+ out_undef = {vdd + lane_offset - lane_swing / 2}
+ input_load = 1e-15 t_rise = {t_edge} t_fall = {t_edge})
abridge_p [drive_d16_1p drive_d4_1p drive_d1_1p drive_d16_2p drive_d4_2p
+ drive_d1_2p drive_d16_3p drive_d4_3p drive_d1_3p]
+ [drive_source_d16_1p drive_source_d4_1p drive_source_d1_1p drive_source_d16_2p drive_source_d4_2p
+ drive_source_d1_2p drive_source_d16_3p drive_source_d4_3p drive_source_d1_3p] drive_bridge
abridge_n [drive_d16_1n drive_d4_1n drive_d1_1n drive_d16_2n drive_d4_2n
+ drive_d1_2n drive_d16_3n drive_d4_3n drive_d1_3n]
+ [drive_source_d16_1n drive_source_d4_1n drive_source_d1_1n drive_source_d16_2n drive_source_d4_2n
+ drive_source_d1_2n drive_source_d16_3n drive_source_d4_3n drive_source_d1_3n] drive_bridge

* LANE SOURCE RESISTORS
rd16_1p drive_source_d16_1p d16_1p 50
rd16_1n drive_source_d16_1n d16_1n 50
rd4_1p drive_source_d4_1p d4_1p 50
rd4_1n drive_source_d4_1n d4_1n 50
rd1_1p drive_source_d1_1p d1_1p 50
rd1_1n drive_source_d1_1n d1_1n 50
rd16_2p drive_source_d16_2p d16_2p 50
rd16_2n drive_source_d16_2n d16_2n 50
rd4_2p drive_source_d4_2p d4_2p 50
rd4_2n drive_source_d4_2n d4_2n 50
rd1_2p drive_source_d1_2p d1_2p 50
rd1_2n drive_source_d1_2n d1_2n 50
rd16_3p drive_source_d16_3p d16_3p 50
rd16_3n drive_source_d16_3n d16_3n 50
rd4_3p drive_source_d4_3p d4_3p 50
rd4_3n drive_source_d4_3n d4_3n 50
rd1_3p drive_source_d1_3p d1_3p 50
rd1_3n drive_source_d1_3n d1_3n 50

* CLOCKS
* One period from the falling crossing at t = 0, so each source starts at its common mode.
vclock1p drive_clk1p 0 pwl (0 {clock_cm} {t_edge / 2} {clock_cm - clock_amplitude}
+ {t_sym / 2 - t_edge / 2} {clock_cm - clock_amplitude} {t_sym / 2 + t_edge / 2} {clock_cm + clock_amplitude}
+ {t_sym - t_edge / 2} {clock_cm + clock_amplitude} {t_sym} {clock_cm}) r = 0
vclock1n drive_clk1n 0 pwl (0 {clock_cm} {t_edge / 2} {clock_cm + clock_amplitude}
+ {t_sym / 2 - t_edge / 2} {clock_cm + clock_amplitude} {t_sym / 2 + t_edge / 2} {clock_cm - clock_amplitude}
+ {t_sym - t_edge / 2} {clock_cm - clock_amplitude} {t_sym} {clock_cm}) r = 0
vclock2p drive_clk2p 0 pwl (0 {clock_cm} {t_edge / 2} {clock_cm - clock_amplitude}
+ {t_sym / 2 - t_edge / 2} {clock_cm - clock_amplitude} {t_sym / 2 + t_edge / 2} {clock_cm + clock_amplitude}
+ {t_sym - t_edge / 2} {clock_cm + clock_amplitude} {t_sym} {clock_cm}) r = 0 td = {t_d}
vclock2n drive_clk2n 0 pwl (0 {clock_cm} {t_edge / 2} {clock_cm + clock_amplitude}
+ {t_sym / 2 - t_edge / 2} {clock_cm + clock_amplitude} {t_sym / 2 + t_edge / 2} {clock_cm - clock_amplitude}
+ {t_sym - t_edge / 2} {clock_cm - clock_amplitude} {t_sym} {clock_cm}) r = 0 td = {t_d}
vclock3p drive_clk3p 0 pwl (0 {clock_cm} {t_edge / 2} {clock_cm - clock_amplitude}
+ {t_sym / 2 - t_edge / 2} {clock_cm - clock_amplitude} {t_sym / 2 + t_edge / 2} {clock_cm + clock_amplitude}
+ {t_sym - t_edge / 2} {clock_cm + clock_amplitude} {t_sym} {clock_cm}) r = 0 td = {2 * t_d}
vclock3n drive_clk3n 0 pwl (0 {clock_cm} {t_edge / 2} {clock_cm + clock_amplitude}
+ {t_sym / 2 - t_edge / 2} {clock_cm + clock_amplitude} {t_sym / 2 + t_edge / 2} {clock_cm - clock_amplitude}
+ {t_sym - t_edge / 2} {clock_cm - clock_amplitude} {t_sym} {clock_cm}) r = 0 td = {2 * t_d}
rclock1p drive_clk1p clk1p 50
rclock1n drive_clk1n clk1n 50
rclock2p drive_clk2p clk2p 50
rclock2n drive_clk2n clk2n 50
rclock3p drive_clk3p clk3p 50
rclock3n drive_clk3n clk3n 50
