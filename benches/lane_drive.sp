lane_drive: swing and edges of the three lane drivers at output_core's steering bases, driven by the retimers
.include $ROOT/circuits/bias.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref dc 100u
xbias vdd 0 iref vtail vcg vcas vbn bias

* CLOCK, 16 GHZ, 1 VPPD
* Rising edges are centred on n * 62.5 ps and both sources start at their common mode.
vclockp clocksourcep 0 pwl(0 0 7.5p 0.25 23.75p 0.25 38.75p -0.25 55p -0.25 70p 0.25) r=7.5p
vclockn clocksourcen 0 pwl(0 0 7.5p -0.25 23.75p -0.25 38.75p 0.25 55p 0.25 70p -0.25) r=7.5p
rclockp clocksourcep clkinp 50
rclockn clocksourcen clkinn 50
xclock vdd 0 clkinp clkinn ckp ckn vbn clock_buffer

* SPINE
* The cell floorplan's wire from the buffer to the three retimers. The blocks' own
* drawn wiring comes with their merged extractions.
cspinep ckp 0 16.7f
cspinen ckn 0 19.3f

* INITIAL GUESS
* Newton must start near the real operating point, or an HBT thermal node goes to NaN
* a second time and ngspice no longer repairs it. The values follow the corner through vdd.
.nodeset v(vbn)={1.02 - 0.3 * (vdd - 3.3)} v(vtail)=0.58 v(vcg)=1.40 v(vcas)={0.824 * vdd}
.nodeset v(ckp)={1.5 * vdd - 2.77} v(ckn)={1.5 * vdd - 2.77}
+ v(xclock.vcascode)={0.821 * vdd} v(xclock.vgate)={0.498 * vdd} v(xclock.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xclock.loadp)={vdd - 0.2} v(xclock.loadn)={vdd - 0.2}
+ v(xclock.drainp)={1.142 * vdd - 1.968} v(xclock.drainn)={1.142 * vdd - 1.968}

* LANE DATA
* Bit n is centred on rising clock edge n and changes at the falling edges, 15 ps ramps,
* from VDD to VDD - 0.3 V through 50 ohm a side. Eight bits of warm-up, then four zeros,
* four ones and zeros to the end, the same on all three lanes.
vbit bitp vdd pwl(0p 0 23.75p 0 38.75p -0.3 86.25p -0.3 101.25p 0 211.25p 0 226.25p -0.3
+ 336.25p -0.3 351.25p 0 398.75p 0 413.75p -0.3 711.25p -0.3 726.25p 0 961.25p 0 976.25p -0.3)
vlow low vdd -0.3
ebar bitn low vdd bitp 1
rdata16p bitp d16p 50
rdata16n bitn d16n 50
rdata4p bitp d4p 50
rdata4n bitn d4n 50
rdata1p bitp d1p 50
rdata1n bitn d1n 50

* RETIMERS
xret16 vdd 0 d16p d16n ckp ckn q16p q16n vbn retimer
xret4 vdd 0 d4p d4n ckp ckn q4p q4n vbn retimer
xret1 vdd 0 d1p d1n ckp ckn q1p q1n vbn retimer

* RETIMER TO DRIVER
* The floorplan's wire from each retimer to its lane driver.
cq16p q16p 0 5.7f
cq16n q16n 0 5.7f
cq4p q4p 0 4.9f
cq4n q4n 0 5.2f
cq1p q1p 0 4.9f
cq1n q1n 0 5.2f

* DRIVERS AND CORE
xdrv16 vdd 0 q16p q16n s16p s16n vbn lane_driver_x16
xdrv4 vdd 0 q4p q4n s4p s4n vbn lane_driver_x4
xdrv1 vdd 0 q1p q1n s1p s1n vbn lane_driver_x1
cs16p s16p 0 6.8f
cs16n s16n 0 7.5f
cs4p s4p 0 12.6f
cs4n s4n 0 13.2f
cs1p s1p 0 13.0f
cs1n s1n 0 14.2f
xcore outp outn s16p s16n s4p s4n s1p s1n vcas vcg vtail 0 output_core

* LOADS
* 25 ohm a side is the back-terminated line at DC.
rloadp outp vdd 25
rloadn outn vdd 25

.control
save vbn vtail vcg vcas ckp ckn q16p q16n q4p q4n q1p q1n s16p s16n s4p s4n s1p s1n
tran 0.5p 1.3n 0 0.5p

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let bias_vbn_v = 0
let bias_vcas_v = 0
meas tran finished max time > /dev/null
meas tran bias_vbn_v find v(vbn) at=0 > /dev/null
meas tran bias_vcas_v find v(vcas) at=0 > /dev/null
if finished < 1.299n or not (bias_vbn_v > 0.5 and bias_vcas_v > 2)
  echo "lane_drive: the analysis failed"
  quit 1
end
print bias_vbn_v bias_vcas_v

* EDGES AT THE STEERING BASES
* The lanes rise at bit 12 and fall at bit 16. Each level is read at the source clock's
* rising edge that retimes the next bit, which is before the buffered edge reaches the
* retimer, so it is the level held over the four bits before. The edge time is printed
* twice under one name, rise first, so that both edges are judged.
let period = 62.5p
let rise_at = 12 * period
let fall_at = 16 * period
let end_at = 20 * period
foreach weight 16 4 1
  let drive = v(s{$weight}p) - v(s{$weight}n)
  let input = v(q{$weight}p) - v(q{$weight}n)
  meas tran low find drive at=$&rise_at > /dev/null
  meas tran high find drive at=$&fall_at > /dev/null
  meas tran input_low find input at=$&rise_at > /dev/null
  meas tran input_high find input at=$&fall_at > /dev/null
  let swing = high - low
  let low20 = low + 0.2 * swing
  let low80 = low + 0.8 * swing
  meas tran rise trig drive val=$&low20 rise=1 td=$&rise_at targ drive val=$&low80 rise=1 td=$&rise_at > /dev/null
  meas tran fall trig drive val=$&low80 fall=1 td=$&fall_at targ drive val=$&low20 fall=1 td=$&fall_at > /dev/null
  let input_swing = input_high - input_low
  let input20 = input_low + 0.2 * input_swing
  let input80 = input_low + 0.8 * input_swing
  meas tran input_rise trig input val=$&input20 rise=1 td=$&rise_at targ input val=$&input80 rise=1 td=$&rise_at > /dev/null
  meas tran peak max drive from=$&rise_at to=$&fall_at > /dev/null
  meas tran trough min drive from=$&fall_at to=$&end_at > /dev/null
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  let input_rise_ps = input_rise * 1e12
  let over_rise = (peak - high) / swing
  let over_fall = (low - trough) / swing
  let overshoot_pct = 100 * over_rise
  if over_fall > over_rise
    let overshoot_pct = 100 * over_fall
  end
  echo "swing_x{$weight}_vppd = $&swing"
  echo "edge_x{$weight}_ps = $&rise_ps"
  echo "edge_x{$weight}_ps = $&fall_ps"
  echo "overshoot_x{$weight}_pct = $&overshoot_pct"
  echo "input_swing_x{$weight}_vppd = $&input_swing"
  echo "input_edge_x{$weight}_ps = $&input_rise_ps"

  * A failed measure would keep the last driver's value, so none is left over.
  unlet low high rise fall peak trough input_low input_high input_rise
end
rusage totalcputime
.endc
.end
