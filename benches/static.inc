* Bias, lane sources, three cells and the output line, for the static and small-signal decks
vdd vdd 0 {vdd}
iref vdd iref dc 100u

* LANE SOURCES
* Retimer levels through 50 ohm, decoded from the code as the lane map does.
* Between whole codes the lanes are blended linearly, so the code node can ramp from
* one code to the next. Newton fails too often when up to nine lanes flip in one step.
* The deck drives the code node (vcode).
.func count(code, weight) {floor((code + 0.5) / weight) - 4 * floor((code + 0.5) / (4 * weight))}
.func state(code, weight, outer) {outer * floor(count(code, weight) / 2) + (1 - outer) * (count(code, weight) - 2 * floor(count(code, weight) / 2))}
.func blend(code, weight, outer) {state(floor(code + 1e-6), weight, outer)
+ + (code - floor(code + 1e-6)) * (state(floor(code + 1e-6) + 1, weight, outer) - state(floor(code + 1e-6), weight, outer))}
.subckt lane_source code vdd inp inn weight=16 outer=1
bsourcep sourcep 0 v = v(vdd) - 0.3 * (1 - blend(v(code), weight, outer))
bsourcen sourcen 0 v = v(vdd) - 0.3 * blend(v(code), weight, outer)
rsourcep sourcep inp 50
rsourcen sourcen inn 50
.ends lane_source

* BIAS
xbias vdd 0 iref vtail vcg vcas vbn bias

* CELL 1
xlane16c1 code vdd in16c1p in16c1n lane_source weight=16 outer=1
xlane4c1 code vdd in4c1p in4c1n lane_source weight=4 outer=1
xlane1c1 code vdd in1c1p in1c1n lane_source weight=1 outer=1
xdrive16c1 vdd 0 in16c1p in16c1n s16c1p s16c1n vbn lane_driver_x16
xdrive4c1 vdd 0 in4c1p in4c1n s4c1p s4c1n vbn lane_driver_x4
xdrive1c1 vdd 0 in1c1p in1c1n s1c1p s1c1n vbn lane_driver_x1
xcore1 tap1p tap1n s16c1p s16c1n s4c1p s4c1n s1c1p s1c1n vcas vcg vtail 0 output_core

* CELL 2
xlane16c2 code vdd in16c2p in16c2n lane_source weight=16 outer=0
xlane4c2 code vdd in4c2p in4c2n lane_source weight=4 outer=0
xlane1c2 code vdd in1c2p in1c2n lane_source weight=1 outer=0
xdrive16c2 vdd 0 in16c2p in16c2n s16c2p s16c2n vbn lane_driver_x16
xdrive4c2 vdd 0 in4c2p in4c2n s4c2p s4c2n vbn lane_driver_x4
xdrive1c2 vdd 0 in1c2p in1c2n s1c2p s1c2n vbn lane_driver_x1
xcore2 tap2p tap2n s16c2p s16c2n s4c2p s4c2n s1c2p s1c2n vcas vcg vtail 0 output_core

* CELL 3
xlane16c3 code vdd in16c3p in16c3n lane_source weight=16 outer=1
xlane4c3 code vdd in4c3p in4c3n lane_source weight=4 outer=1
xlane1c3 code vdd in1c3p in1c3n lane_source weight=1 outer=1
xdrive16c3 vdd 0 in16c3p in16c3n s16c3p s16c3n vbn lane_driver_x16
xdrive4c3 vdd 0 in4c3p in4c3n s4c3p s4c3n vbn lane_driver_x4
xdrive1c3 vdd 0 in1c3p in1c3n s1c3p s1c3n vbn lane_driver_x1
xcore3 tap3p tap3n s16c3p s16c3n s4c3p s4c3n s1c3p s1c3n vcas vcg vtail 0 output_core

* LINE
xline vdd 0 tap1p tap1n tap2p tap2n tap3p tap3n outp outn output_line
