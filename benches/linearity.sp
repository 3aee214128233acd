linearity: static transfer of three cells over the 64 codes
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vcode code 0 dc 0

* LANE SOURCES
* Retimer levels through 50 ohm, decoded from the code as the lane map does.
* Between whole codes the lanes are blended linearly, and the sweep runs in
* quarter codes. Newton fails too often when up to nine lanes flip in one
* step, and only the whole codes are measured.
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
rloadp outp vdd 50
rloadn outn vdd 50

.control
dc vcode 0 63 0.25
let transfer = v(outp) - v(outn)
if length(transfer) < 253
  echo "linearity: the sweep stopped before code 63"
  quit 1
end

* TRANSFER
let output = vector(64)
let index = 0
while index < 64
  let output[index] = transfer[4 * index]
  let index = index + 1
end
let codes = vector(64)
let lsb = (output[63] - output[0]) / 63
let dnl = (output[1,63] - output[0,62]) / lsb - 1
let inl = (output - output[0]) / lsb - codes
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let swing_dc_vppd = output[63] - output[0]

* Points between codes are half-switched lanes, so they are masked off.
let fraction = v(code) - floor(v(code) + 1e-6)
let oncode = fraction lt 1e-3
define larger(a, b) (a + b + abs(a - b)) / 2
define atcodes(a) a * oncode - (1 - oncode) * 10

* FOLLOWERS
let followers = v(xdrive16c1.common) - v(s16c1p)
let followers = larger(followers, v(xdrive16c1.common) - v(s16c1n))
let followers = larger(followers, v(xdrive4c1.common) - v(s4c1p))
let followers = larger(followers, v(xdrive4c1.common) - v(s4c1n))
let followers = larger(followers, v(xdrive1c1.common) - v(s1c1p))
let followers = larger(followers, v(xdrive1c1.common) - v(s1c1n))
let followers = larger(followers, v(xdrive16c2.common) - v(s16c2p))
let followers = larger(followers, v(xdrive16c2.common) - v(s16c2n))
let followers = larger(followers, v(xdrive4c2.common) - v(s4c2p))
let followers = larger(followers, v(xdrive4c2.common) - v(s4c2n))
let followers = larger(followers, v(xdrive1c2.common) - v(s1c2p))
let followers = larger(followers, v(xdrive1c2.common) - v(s1c2n))
let followers = larger(followers, v(xdrive16c3.common) - v(s16c3p))
let followers = larger(followers, v(xdrive16c3.common) - v(s16c3n))
let followers = larger(followers, v(xdrive4c3.common) - v(s4c3p))
let followers = larger(followers, v(xdrive4c3.common) - v(s4c3n))
let followers = larger(followers, v(xdrive1c3.common) - v(s1c3p))
let followers = larger(followers, v(xdrive1c3.common) - v(s1c3n))

* STEERING PAIRS
let steering = v(xcore1.mid16p) - v(xcore1.tail16)
let steering = larger(steering, v(xcore1.mid16n) - v(xcore1.tail16))
let steering = larger(steering, v(xcore1.mid4p) - v(xcore1.tail4))
let steering = larger(steering, v(xcore1.mid4n) - v(xcore1.tail4))
let steering = larger(steering, v(xcore1.mid1p) - v(xcore1.tail1))
let steering = larger(steering, v(xcore1.mid1n) - v(xcore1.tail1))
let steering = larger(steering, v(xcore2.mid16p) - v(xcore2.tail16))
let steering = larger(steering, v(xcore2.mid16n) - v(xcore2.tail16))
let steering = larger(steering, v(xcore2.mid4p) - v(xcore2.tail4))
let steering = larger(steering, v(xcore2.mid4n) - v(xcore2.tail4))
let steering = larger(steering, v(xcore2.mid1p) - v(xcore2.tail1))
let steering = larger(steering, v(xcore2.mid1n) - v(xcore2.tail1))
let steering = larger(steering, v(xcore3.mid16p) - v(xcore3.tail16))
let steering = larger(steering, v(xcore3.mid16n) - v(xcore3.tail16))
let steering = larger(steering, v(xcore3.mid4p) - v(xcore3.tail4))
let steering = larger(steering, v(xcore3.mid4n) - v(xcore3.tail4))
let steering = larger(steering, v(xcore3.mid1p) - v(xcore3.tail1))
let steering = larger(steering, v(xcore3.mid1n) - v(xcore3.tail1))

* CASCODES
let cascodes = v(tap1p) - v(xcore1.mid16p)
let cascodes = larger(cascodes, v(tap1n) - v(xcore1.mid16n))
let cascodes = larger(cascodes, v(tap1p) - v(xcore1.mid4p))
let cascodes = larger(cascodes, v(tap1n) - v(xcore1.mid4n))
let cascodes = larger(cascodes, v(tap1p) - v(xcore1.mid1p))
let cascodes = larger(cascodes, v(tap1n) - v(xcore1.mid1n))
let cascodes = larger(cascodes, v(tap2p) - v(xcore2.mid16p))
let cascodes = larger(cascodes, v(tap2n) - v(xcore2.mid16n))
let cascodes = larger(cascodes, v(tap2p) - v(xcore2.mid4p))
let cascodes = larger(cascodes, v(tap2n) - v(xcore2.mid4n))
let cascodes = larger(cascodes, v(tap2p) - v(xcore2.mid1p))
let cascodes = larger(cascodes, v(tap2n) - v(xcore2.mid1n))
let cascodes = larger(cascodes, v(tap3p) - v(xcore3.mid16p))
let cascodes = larger(cascodes, v(tap3n) - v(xcore3.mid16n))
let cascodes = larger(cascodes, v(tap3p) - v(xcore3.mid4p))
let cascodes = larger(cascodes, v(tap3n) - v(xcore3.mid4n))
let cascodes = larger(cascodes, v(tap3p) - v(xcore3.mid1p))
let cascodes = larger(cascodes, v(tap3n) - v(xcore3.mid1n))

* OTHER LANE DRIVER DEVICES
let others = v(vdd) - v(xdrive16c1.shiftp)
let others = larger(others, v(xdrive16c1.loadp) - v(xdrive16c1.tail))
let others = larger(others, v(vdd) - v(xdrive16c1.shiftn))
let others = larger(others, v(xdrive16c1.loadn) - v(xdrive16c1.tail))
let others = larger(others, v(vdd) - v(xdrive4c1.shiftp))
let others = larger(others, v(xdrive4c1.loadp) - v(xdrive4c1.tail))
let others = larger(others, v(vdd) - v(xdrive4c1.shiftn))
let others = larger(others, v(xdrive4c1.loadn) - v(xdrive4c1.tail))
let others = larger(others, v(vdd) - v(xdrive1c1.shiftp))
let others = larger(others, v(xdrive1c1.loadp) - v(xdrive1c1.tail))
let others = larger(others, v(vdd) - v(xdrive1c1.shiftn))
let others = larger(others, v(xdrive1c1.loadn) - v(xdrive1c1.tail))
let others = larger(others, v(vdd) - v(xdrive16c2.shiftp))
let others = larger(others, v(xdrive16c2.loadp) - v(xdrive16c2.tail))
let others = larger(others, v(vdd) - v(xdrive16c2.shiftn))
let others = larger(others, v(xdrive16c2.loadn) - v(xdrive16c2.tail))
let others = larger(others, v(vdd) - v(xdrive4c2.shiftp))
let others = larger(others, v(xdrive4c2.loadp) - v(xdrive4c2.tail))
let others = larger(others, v(vdd) - v(xdrive4c2.shiftn))
let others = larger(others, v(xdrive4c2.loadn) - v(xdrive4c2.tail))
let others = larger(others, v(vdd) - v(xdrive1c2.shiftp))
let others = larger(others, v(xdrive1c2.loadp) - v(xdrive1c2.tail))
let others = larger(others, v(vdd) - v(xdrive1c2.shiftn))
let others = larger(others, v(xdrive1c2.loadn) - v(xdrive1c2.tail))
let others = larger(others, v(vdd) - v(xdrive16c3.shiftp))
let others = larger(others, v(xdrive16c3.loadp) - v(xdrive16c3.tail))
let others = larger(others, v(vdd) - v(xdrive16c3.shiftn))
let others = larger(others, v(xdrive16c3.loadn) - v(xdrive16c3.tail))
let others = larger(others, v(vdd) - v(xdrive4c3.shiftp))
let others = larger(others, v(xdrive4c3.loadp) - v(xdrive4c3.tail))
let others = larger(others, v(vdd) - v(xdrive4c3.shiftn))
let others = larger(others, v(xdrive4c3.loadn) - v(xdrive4c3.tail))
let others = larger(others, v(vdd) - v(xdrive1c3.shiftp))
let others = larger(others, v(xdrive1c3.loadp) - v(xdrive1c3.tail))
let others = larger(others, v(vdd) - v(xdrive1c3.shiftn))
let others = larger(others, v(xdrive1c3.loadn) - v(xdrive1c3.tail))

* SG13_LV DEVICES
let drain = v(xbias.replica)
let drain = larger(drain, v(xcore1.sink16))
let drain = larger(drain, v(xcore1.sink4))
let drain = larger(drain, v(xcore1.sink1))
let drain = larger(drain, v(xcore2.sink16))
let drain = larger(drain, v(xcore2.sink4))
let drain = larger(drain, v(xcore2.sink1))
let drain = larger(drain, v(xcore3.sink16))
let drain = larger(drain, v(xcore3.sink4))
let drain = larger(drain, v(xcore3.sink1))

* The gate sits above every drain, so the lowest drain sets the drain-gate stress.
define smaller(a, b) (a + b - abs(a - b)) / 2
let lowest = v(xbias.replica)
let lowest = smaller(lowest, v(xcore1.sink16))
let lowest = smaller(lowest, v(xcore1.sink4))
let lowest = smaller(lowest, v(xcore1.sink1))
let lowest = smaller(lowest, v(xcore2.sink16))
let lowest = smaller(lowest, v(xcore2.sink4))
let lowest = smaller(lowest, v(xcore2.sink1))
let lowest = smaller(lowest, v(xcore3.sink16))
let lowest = smaller(lowest, v(xcore3.sink4))
let lowest = smaller(lowest, v(xcore3.sink1))
let lv_vds_max_v = vecmax(atcodes(drain))
let lv_vdg_max_v = vecmax(atcodes(larger(abs(drain - v(vtail)), abs(lowest - v(vtail)))))

let vce_followers_v = vecmax(atcodes(followers))
let vce_steering_v = vecmax(atcodes(steering))
let vce_cascodes_v = vecmax(atcodes(cascodes))
let vce_max_v = vecmax(atcodes(larger(larger(followers, steering), larger(cascodes, others))))

print dnl_lsb inl_lsb swing_dc_vppd
print vce_max_v vce_followers_v vce_steering_v vce_cascodes_v
print lv_vds_max_v lv_vdg_max_v
rusage totalcputime
.endc
.end
