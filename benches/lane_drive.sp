lane_drive: swing and edges of the three lane drivers at output_core's steering bases
.include $ROOT/circuits/bias.sp

* POWER-UP
* The circuit starts from 0 V and ramps up in the transient, as in the core_ratio deck,
* because a plain op loses the bias in some mismatch samples.
vdd vdd 0 pwl(0 0 100n {vdd})
iref vdd iref pwl(0 0 200n 0 300n 100u)
xbias vdd 0 iref vtail vcg vcas vbn bias

* LANES
* Retimer levels: CML from VDD down by 0.25 V, 15 ps edges, through the 110 ohm of the
* retimer's loads. Every lane rises at 900 ns and falls 1 ns later.
.param swing = 0.25 edge = 15p rise_at = 900n hold = 1n
vlanep vdd lanep pwl(0 0 100n {swing} {rise_at} {swing} {rise_at + edge} 0
+ {rise_at + hold} 0 {rise_at + hold + edge} {swing})
vlanen vdd lanen pwl(0 0 {rise_at} 0 {rise_at + edge} {swing}
+ {rise_at + hold} {swing} {rise_at + hold + edge} 0)
rsource16p lanep q16p 110
rsource16n lanen q16n 110
rsource4p lanep q4p 110
rsource4n lanen q4n 110
rsource1p lanep q1p 110
rsource1n lanen q1n 110

* DRIVERS AND CORE
xdrv16 vdd 0 q16p q16n s16p s16n vbn lane_driver_x16
xdrv4 vdd 0 q4p q4n s4p s4n vbn lane_driver_x4
xdrv1 vdd 0 q1p q1n s1p s1n vbn lane_driver_x1
xcore outp outn s16p s16n s4p s4n s1p s1n vcas vcg vtail 0 output_core

* WIRES BETWEEN BLOCKS
* The estimates of the cell's netlist, retimer to driver and driver to steering bases.
cq16p q16p 0 15f
cq16n q16n 0 15f
cq4p q4p 0 15f
cq4n q4n 0 15f
cq1p q1p 0 15f
cq1n q1n 0 15f
cs16p s16p 0 20f
cs16n s16n 0 20f
cs4p s4p 0 10f
cs4n s4n 0 10f
cs1p s1p 0 10f
cs1n s1n 0 10f

* LOADS
* 25 ohm a side is the back-terminated line at DC.
rloadp outp vdd 25
rloadn outn vdd 25

.save v(s16p) v(s16n) v(s4p) v(s4n) v(s1p) v(s1n)

.control
tran 1n 902.5n uic

* ANALYSIS CHECK
let finished = 0
meas tran finished max time > /dev/null
if finished < 902.49n
  echo "lane_drive: the analysis failed"
  quit 1
end

* EDGES AT THE STEERING BASES
* Levels are read 20 ps before each edge, after 900 ns and 1 ns of hold. The edge time
* is printed twice under one name, rise first, so that both edges are judged.
foreach weight 16 4 1
  let drive = v(s{$weight}p) - v(s{$weight}n)
  meas tran low find drive at=899.98n > /dev/null
  meas tran high find drive at=900.98n > /dev/null
  let swing = high - low
  let low20 = low + 0.2 * swing
  let low80 = low + 0.8 * swing
  meas tran rise trig drive val=$&low20 rise=1 td=899.9n targ drive val=$&low80 rise=1 td=899.9n > /dev/null
  meas tran fall trig drive val=$&low80 fall=1 td=900.9n targ drive val=$&low20 fall=1 td=900.9n > /dev/null
  meas tran peak max drive from=900n to=900.98n > /dev/null
  meas tran trough min drive from=901n to=901.98n > /dev/null
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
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

  * A failed measure would keep the last driver's value, so none is left over.
  unlet low high rise fall peak trough
end
.endc
.end
