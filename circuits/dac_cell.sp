.subckt dac_cell vdd vss clkp clkn d16p d16n d4p d4n d1p d1n tapp tapn vtail vcg vcas vbn

* CLOCK
xclock vdd vss clkp clkn ckp ckn vbn clock_buffer
cckp ckp vss 30f          ; clock spine to three retimers, estimated
cckn ckn vss 30f

* RETIMERS
xret16 vdd vss d16p d16n ckp ckn q16p q16n vbn retimer
xret4 vdd vss d4p d4n ckp ckn q4p q4n vbn retimer
xret1 vdd vss d1p d1n ckp ckn q1p q1n vbn retimer
cq16p q16p vss 15f        ; retimer to lane driver, estimated
cq16n q16n vss 15f
cq4p q4p vss 15f
cq4n q4n vss 15f
cq1p q1p vss 15f
cq1n q1n vss 15f

* LANE DRIVERS
xdrv16 vdd vss q16p q16n s16p s16n vbn lane_driver_x16
xdrv4 vdd vss q4p q4n s4p s4n vbn lane_driver_x4
xdrv1 vdd vss q1p q1n s1p s1n vbn lane_driver_x1
cs16p s16p vss 20f        ; lane driver to steering bases, estimated
cs16n s16n vss 20f
cs4p s4p vss 10f
cs4n s4n vss 10f
cs1p s1p vss 10f
cs1n s1n vss 10f

* OUTPUT STAGES
xcore tapp tapn s16p s16n s4p s4n s1p s1n vcas vcg vtail vss output_core

.ends dac_cell
