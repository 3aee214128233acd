core_ratio: 16:4:1 stage currents of output_core with its bases at the lane levels
.include $ROOT/circuits/bias.sp

* POWER-UP
* Every state starts from 0 V and ramps up in a transient, because a plain op lost
* its solution to a NaN at ff_hot (mismatch sample 8) and a supply sweep stalled
* cold (ss_cold, sample 4). The tail currents carry no self-heating, so they are
* settled long before the end of the run.
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref pwl(0 0 200n 0 300n 100u)

* BIAS AND CORE
xbias vdd 0 iref vtail vcg vcas vbn bias
xdut outp outn d16p d16n d4p d4n d1p d1n vcas vcg vtail 0 output_core

* LOADS
* 25 ohm a side is the back-terminated line at DC; the sense sources read each side's current.
rloadp outp sensep 25
rloadn outn sensen 25
vsensep vdd sensep 0
vsensen vdd sensen 0

* LANES
* Each base sits 1.35 V (high) or 1.70 V (low) under VDD, through the follower's output resistance.
.param high = 1.35 low = 1.70
.param on16 = 1 on4 = 0 on1 = 0
vlane16p vdd lane16p pwl(0 0 100n {on16 * high + (1 - on16) * low})
vlane16n vdd lane16n pwl(0 0 100n {on16 * low + (1 - on16) * high})
vlane4p vdd lane4p pwl(0 0 100n {on4 * high + (1 - on4) * low})
vlane4n vdd lane4n pwl(0 0 100n {on4 * low + (1 - on4) * high})
vlane1p vdd lane1p pwl(0 0 100n {on1 * high + (1 - on1) * low})
vlane1n vdd lane1n pwl(0 0 100n {on1 * low + (1 - on1) * high})
rlane16p lane16p d16p 100
rlane16n lane16n d16n 100
rlane4p lane4p d4p 100
rlane4n lane4n d4n 100
rlane1p lane1p d1p 100
rlane1n lane1n d1n 100
.save i(vsensen)

.control
* ONE STAGE AT A TIME INTO OUTN
* Each run makes a plot of its own, so every reading is kept in a shell variable.
tran 1n 1.5u uic
let reading = i(vsensen)[length(i(vsensen)) - 1]
set i16 = "$&reading"
alterparam on16 = 0
alterparam on4 = 1
reset
tran 1n 1.5u uic
let reading = i(vsensen)[length(i(vsensen)) - 1]
set i4 = "$&reading"
alterparam on4 = 0
alterparam on1 = 1
reset
tran 1n 1.5u uic
let reading = i(vsensen)[length(i(vsensen)) - 1]
set i1 = "$&reading"

* RATIOS TO THE UNIT
let stage16_ma = $i16 * 1e3
let stage4_ma = $i4 * 1e3
let stage1_ma = $i1 * 1e3
let ratio16 = $i16 / $i1
let ratio4 = $i4 / $i1
let error16 = abs(ratio16 / 16 - 1)
let error4 = abs(ratio4 / 4 - 1)
let ratio_error_pct = 100 * error16
if error4 > error16
  let ratio_error_pct = 100 * error4
end
print stage16_ma stage4_ma stage1_ma
print ratio16 ratio4
print ratio_error_pct
.endc
.end
