.subckt dac_cell vdd vss clkp clkn d16p d16n d4p d4n d1p d1n tapp tapn vtail vcg vcas vbn

* Wires between blocks are estimated from the floorplan of the cell on the drawn blocks'
* pins (README, "Cell floorplan"), each net with its own length and crossings.

* CLOCK
xclock vdd vss clkp clkn ckp ckn vbn clock_buffer
cckp ckp vss 16.7f        ; spine to three retimers
cckn ckn vss 19.3f

* RETIMERS
xret16 vdd vss d16p d16n ckp ckn q16p q16n vbn retimer
xret4 vdd vss d4p d4n ckp ckn q4p q4n vbn retimer
xret1 vdd vss d1p d1n ckp ckn q1p q1n vbn retimer
cq16p q16p vss 5.7f       ; retimer to lane driver, one crossing a pair
cq16n q16n vss 5.7f
cq4p q4p vss 4.9f
cq4n q4n vss 5.2f
cq1p q1p vss 4.9f
cq1n q1n vss 5.2f

* LANE DRIVERS
xdrv16 vdd vss q16p q16n s16p s16n vbn lane_driver_x16
xdrv4 vdd vss q4p q4n s4p s4n vbn lane_driver_x4
xdrv1 vdd vss q1p q1n s1p s1n vbn lane_driver_x1
cs16p s16p vss 6.8f       ; lane driver to steering bases
cs16n s16n vss 7.5f
cs4p s4p vss 12.6f
cs4n s4n vss 13.2f
cs1p s1p vss 13.0f
cs1n s1n vss 14.2f

* OUTPUT STAGES
xcore tapp tapn s16p s16n s4p s4n s1p s1n vcas vcg vtail vss output_core

.ends dac_cell
