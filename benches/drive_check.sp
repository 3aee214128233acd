drive_check: lane and clock harness into resistor loads, staircase pattern
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+staircase"] delay=1p
.include $ROOT/benches/drive.inc
vdd vdd 0 {vdd}

* LOADS
rload_d16_1p d16_1p vdd 1k
rload_d16_1n d16_1n vdd 1k
rload_d4_1p d4_1p vdd 1k
rload_d4_1n d4_1n vdd 1k
rload_d1_1p d1_1p vdd 1k
rload_d1_1n d1_1n vdd 1k
rload_d16_2p d16_2p vdd 1k
rload_d16_2n d16_2n vdd 1k
rload_d4_2p d4_2p vdd 1k
rload_d4_2n d4_2n vdd 1k
rload_d1_2p d1_2p vdd 1k
rload_d1_2n d1_2n vdd 1k
rload_d16_3p d16_3p vdd 1k
rload_d16_3n d16_3n vdd 1k
rload_d4_3p d4_3p vdd 1k
rload_d4_3n d4_3n vdd 1k
rload_d1_3p d1_3p vdd 1k
rload_d1_3n d1_3n vdd 1k
rload_clk1 clk1p clk1n 1k
rload_clk2 clk2p clk2n 1k
rload_clk3 clk3p clk3n 1k

.save v(d16_1p) v(d16_1n) v(d4_1p) v(d4_1n) v(d1_1p) v(d1_1n)
+ v(d16_2p) v(d16_2n) v(d4_2p) v(d4_2n) v(d1_2p) v(d1_2n)
+ v(d16_3p) v(d16_3n) v(d4_3p) v(d4_3n) v(d1_3p) v(d1_3n)
+ v(clk1p) v(clk1n) v(clk2p) v(clk2n) v(clk3p) v(clk3n)

.control
tran 0.25p 4.6n 0 0.25p

* ANALYSIS CHECK
* The harness has no bias network of its own. A failed analysis leaves the measure at
* zero, so the deck stops before any figure.
let finished = 0
meas tran finished max time > /dev/null
if finished < 4.599n
  echo "drive_check: the analysis failed"
  quit 1
end

* EDGES
* Rising edge of the warm-up pulse (symbol 4) and the clock edge after it
let clock1 = v(clk1p) - v(clk1n)
let clock2 = v(clk2p) - v(clk2n)
let clock3 = v(clk3p) - v(clk3n)
let lane1 = v(d16_1p) - v(d16_1n)
let lane2 = v(d16_2p) - v(d16_2n)
let lane3 = v(d16_3p) - v(d16_3n)
meas tran clock_time1 when clock1=0 rise=5 > /dev/null
meas tran clock_time2 when clock2=0 rise=5 > /dev/null
meas tran clock_time3 when clock3=0 rise=5 > /dev/null
meas tran lane_time1 when lane1=0 rise=1 > /dev/null
meas tran lane_time2 when lane2=0 rise=1 > /dev/null
meas tran lane_time3 when lane3=0 rise=1 > /dev/null
let clock_rise_1_ps = clock_time1 * 1e12
let clock_rise_2_ps = clock_time2 * 1e12
let clock_rise_3_ps = clock_time3 * 1e12
let lane_edge_1_ps = lane_time1 * 1e12
let lane_edge_2_ps = lane_time2 * 1e12
let lane_edge_3_ps = lane_time3 * 1e12
print clock_rise_1_ps clock_rise_2_ps clock_rise_3_ps
print lane_edge_1_ps lane_edge_2_ps lane_edge_3_ps

* EXPECTED CODES
linearize v(d16_1p) v(d16_1n) v(d4_1p) v(d4_1n) v(d1_1p) v(d1_1n) v(d16_2p) v(d16_2n) v(d4_2p) v(d4_2n)
+ v(d1_2p) v(d1_2n) v(d16_3p) v(d16_3n) v(d4_3p) v(d4_3n) v(d1_3p) v(d1_3n)
let codes = vector(72) - 8
let codes[0] = 0
let codes[1] = 0
let codes[2] = 0
let codes[3] = 0
let codes[4] = 63
let codes[5] = 63
let codes[6] = 0
let codes[7] = 0

* LANES AT MID-SYMBOL
* A weight's count bit 1 is expected in cells 1 and 3, its bit 0 in cell 2.
let step = 0.25e-12
let symbol = 62.5e-12
let cell_delay = 7.5e-12
let lane_errors = 0
let n = 0
while n < 72
  let code = codes[n]
  let count16 = floor(code / 16)
  let count4 = floor(code / 4) - 4 * count16
  let count1 = code - 4 * floor(code / 4)
  let outer16 = floor(count16 / 2)
  let outer4 = floor(count4 / 2)
  let outer1 = floor(count1 / 2)
  let middle16 = count16 - 2 * outer16
  let middle4 = count4 - 2 * outer4
  let middle1 = count1 - 2 * outer1
  let at1 = floor((n + 0.5) * symbol / step + 0.5)
  let at2 = floor(((n + 0.5) * symbol + cell_delay) / step + 0.5)
  let at3 = floor(((n + 0.5) * symbol + 2 * cell_delay) / step + 0.5)
  let lane_errors = lane_errors + abs((v(d16_1p)[at1] gt v(d16_1n)[at1]) - outer16)
  let lane_errors = lane_errors + abs((v(d4_1p)[at1] gt v(d4_1n)[at1]) - outer4)
  let lane_errors = lane_errors + abs((v(d1_1p)[at1] gt v(d1_1n)[at1]) - outer1)
  let lane_errors = lane_errors + abs((v(d16_2p)[at2] gt v(d16_2n)[at2]) - middle16)
  let lane_errors = lane_errors + abs((v(d4_2p)[at2] gt v(d4_2n)[at2]) - middle4)
  let lane_errors = lane_errors + abs((v(d1_2p)[at2] gt v(d1_2n)[at2]) - middle1)
  let lane_errors = lane_errors + abs((v(d16_3p)[at3] gt v(d16_3n)[at3]) - outer16)
  let lane_errors = lane_errors + abs((v(d4_3p)[at3] gt v(d4_3n)[at3]) - outer4)
  let lane_errors = lane_errors + abs((v(d1_3p)[at3] gt v(d1_3n)[at3]) - outer1)
  let n = n + 1
end
let lanes_checked = 9 * n
print lane_errors lanes_checked
.endc
.end
