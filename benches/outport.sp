outport: output return loss and line cutoff with the cells on the line
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vcode code 0 dc 0

* LANE SOURCES
* Retimer levels through 50 ohm, decoded from the code as the lane map does.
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

* PROBE CELL
* A fourth cell whose outputs sit on sources at the tap level, to read the
* cell's own capacitance at its output.
xlane16c4 code vdd in16c4p in16c4n lane_source weight=16 outer=0
xlane4c4 code vdd in4c4p in4c4n lane_source weight=4 outer=0
xlane1c4 code vdd in1c4p in1c4n lane_source weight=1 outer=0
xdrive16c4 vdd 0 in16c4p in16c4n s16c4p s16c4n vbn lane_driver_x16
xdrive4c4 vdd 0 in4c4p in4c4n s4c4p s4c4n vbn lane_driver_x4
xdrive1c4 vdd 0 in1c4p in1c4n s1c4p s1c4n vbn lane_driver_x1
xcore4 probep proben s16c4p s16c4n s4c4p s4c4n s1c4p s1c4n vcas vcg vtail 0 output_core
vprobep probep vdd dc -0.45 ac 0
vproben proben vdd dc -0.45 ac 0

* LINE
xline vdd 0 tap1p tap1n tap2p tap2n tap3p tap3n outp outn output_line

* PORTS
* Each port is also its side's 50 ohm load and DC return to vdd.
vportp outp vdd dc 0 portnum 1 z0 50
vportn outn vdd dc 0 portnum 2 z0 50
itap tap1n tap1p dc 0 ac 0

.control

* RETURN LOSS
set worst = -1000
foreach code 0 31 63
  alter vcode dc = $code
  sp dec 20 100meg 12g
  let sdd22 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
  let level = vecmax(db(sdd22))
  if level > $worst
    set worst = "$&level"
  end
end

* CUTOFF
alter vcode dc = 31
alter itap acmag = 1
ac dec 50 100meg 100g
let transimpedance = db(v(outp) - v(outn))
let edge = transimpedance[0] - 3
meas ac cutoff_hz when transimpedance=$&edge fall=1
set cutoff = "$&cutoff_hz"
alter itap acmag = 0

* CELL CAPACITANCE
* Each probe side is read alone at 2 GHz, and the larger one is kept.
alter vprobep acmag = 1
ac lin 1 2g 2g
let capacitance = abs(imag(i(vprobep))) / (2 * pi * 2e9)
set capp = "$&capacitance"
alter vprobep acmag = 0
alter vproben acmag = 1
ac lin 1 2g 2g
let capacitance = abs(imag(i(vproben))) / (2 * pi * 2e9)
set capn = "$&capacitance"

let s22_db = $worst
let cutoff_ghz = $cutoff / 1e9
let cell_cap_ff = 1e15 * ($capp + $capn + abs($capp - $capn)) / 2
print s22_db cutoff_ghz cell_cap_ff
rusage totalcputime
.endc
.end
