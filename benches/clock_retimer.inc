* SUPPLIES
vdd vdd 0 {vdd}
vddclock vddclock 0 {vdd}
vddretimer vddretimer 0 {vdd}

* TAIL BIAS
ibias vdd vbn 100u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u

* CLOCK, 16 GHZ, 1 VPPD
* Rising edges are centred on n * 62.5 ps and both sources start at their common mode.
vclockp clocksourcep 0 pwl(0 0 7.5p 0.25 23.75p 0.25 38.75p -0.25 55p -0.25 70p 0.25) r=7.5p
vclockn clocksourcen 0 pwl(0 0 7.5p -0.25 23.75p -0.25 38.75p 0.25 55p 0.25 70p -0.25) r=7.5p
rclockp clocksourcep clkinp 50
rclockn clocksourcen clkinn 50
xclock vddclock 0 clkinp clkinn clkp clkn vbn clock_buffer
cwirep clkp 0 16.7f
cwiren clkn 0 19.3f

* INITIAL GUESS
* Newton must start near the real operating point, or an HBT thermal node goes to NaN
* a second time and ngspice no longer repairs it. The values follow the corner through vdd.
.nodeset v(vbn)={1.02 - 0.3 * (vdd - 3.3)} v(clkp)={1.5 * vdd - 2.77} v(clkn)={1.5 * vdd - 2.77}
.nodeset v(xclock.vcascode)={0.821 * vdd} v(xclock.vgate)={0.498 * vdd} v(xclock.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xclock.loadp)={vdd - 0.2} v(xclock.loadn)={vdd - 0.2}
+ v(xclock.drainp)={1.142 * vdd - 1.968} v(xclock.drainn)={1.142 * vdd - 1.968}

* LANE DATA
* The lane sources hang from lanetop, lane_offset above the DAC's own VDD.
vlanetop lanetop vdd {lane_offset}
* Each bit is centred on a rising clock edge and changes at the falling edge between.
* retimer 1
vdata1p data1ps lanetop pwl(
+ 0p 0 86.25p 0 101.25p -0.3 148.75p -0.3 163.75p 0 398.75p 0 413.75p -0.3 461.25p -0.3
+ 476.25p 0 586.25p 0 601.25p -0.3 773.75p -0.3 788.75p 0 898.75p 0 913.75p -0.3 961.25p -0.3
+ 976.25p 0 1023.75p 0 1038.75p -0.3 1148.75p -0.3 1163.75p 0 1211.25p 0 1226.25p -0.3 1273.75p -0.3
+ 1288.75p 0 1461.25p 0 1476.25p -0.3 1523.75p -0.3 1538.75p 0 1711.25p 0 1726.25p -0.3 1836.25p -0.3
+ 1851.25p 0 1961.25p 0 1976.25p -0.3)
vdata1n data1ns lanetop pwl(
+ 0p -0.3 86.25p -0.3 101.25p 0 148.75p 0 163.75p -0.3 398.75p -0.3 413.75p 0 461.25p 0
+ 476.25p -0.3 586.25p -0.3 601.25p 0 773.75p 0 788.75p -0.3 898.75p -0.3 913.75p 0 961.25p 0
+ 976.25p -0.3 1023.75p -0.3 1038.75p 0 1148.75p 0 1163.75p -0.3 1211.25p -0.3 1226.25p 0 1273.75p 0
+ 1288.75p -0.3 1461.25p -0.3 1476.25p 0 1523.75p 0 1538.75p -0.3 1711.25p -0.3 1726.25p 0 1836.25p 0
+ 1851.25p -0.3 1961.25p -0.3 1976.25p 0)
* retimer 2
vdata2p data2ps lanetop pwl(
+ 0p -0.3 23.75p -0.3 38.75p 0 148.75p 0 163.75p -0.3 211.25p -0.3 226.25p 0 273.75p 0
+ 288.75p -0.3 336.25p -0.3 351.25p 0 461.25p 0 476.25p -0.3 523.75p -0.3 538.75p 0 773.75p 0
+ 788.75p -0.3 836.25p -0.3 851.25p 0 961.25p 0 976.25p -0.3 1148.75p -0.3 1163.75p 0 1273.75p 0
+ 1288.75p -0.3 1336.25p -0.3 1351.25p 0 1398.75p 0 1413.75p -0.3 1523.75p -0.3 1538.75p 0 1586.25p 0
+ 1601.25p -0.3 1648.75p -0.3 1663.75p 0 1836.25p 0 1851.25p -0.3 1898.75p -0.3 1913.75p 0)
vdata2n data2ns lanetop pwl(
+ 0p 0 23.75p 0 38.75p -0.3 148.75p -0.3 163.75p 0 211.25p 0 226.25p -0.3 273.75p -0.3
+ 288.75p 0 336.25p 0 351.25p -0.3 461.25p -0.3 476.25p 0 523.75p 0 538.75p -0.3 773.75p -0.3
+ 788.75p 0 836.25p 0 851.25p -0.3 961.25p -0.3 976.25p 0 1148.75p 0 1163.75p -0.3 1273.75p -0.3
+ 1288.75p 0 1336.25p 0 1351.25p -0.3 1398.75p -0.3 1413.75p 0 1523.75p 0 1538.75p -0.3 1586.25p -0.3
+ 1601.25p 0 1648.75p 0 1663.75p -0.3 1836.25p -0.3 1851.25p 0 1898.75p 0 1913.75p -0.3)
* retimer 3
vdata3p data3ps lanetop pwl(
+ 0p -0.3 86.25p -0.3 101.25p 0 148.75p 0 163.75p -0.3 273.75p -0.3 288.75p 0 398.75p 0
+ 413.75p -0.3 461.25p -0.3 476.25p 0 586.25p 0 601.25p -0.3 648.75p -0.3 663.75p 0 711.25p 0
+ 726.25p -0.3 773.75p -0.3 788.75p 0 898.75p 0 913.75p -0.3 961.25p -0.3 976.25p 0 1211.25p 0
+ 1226.25p -0.3 1273.75p -0.3 1288.75p 0 1398.75p 0 1413.75p -0.3 1586.25p -0.3 1601.25p 0 1711.25p 0
+ 1726.25p -0.3 1773.75p -0.3 1788.75p 0 1836.25p 0 1851.25p -0.3 1961.25p -0.3 1976.25p 0 2023.75p 0
+ 2038.75p -0.3)
vdata3n data3ns lanetop pwl(
+ 0p 0 86.25p 0 101.25p -0.3 148.75p -0.3 163.75p 0 273.75p 0 288.75p -0.3 398.75p -0.3
+ 413.75p 0 461.25p 0 476.25p -0.3 586.25p -0.3 601.25p 0 648.75p 0 663.75p -0.3 711.25p -0.3
+ 726.25p 0 773.75p 0 788.75p -0.3 898.75p -0.3 913.75p 0 961.25p 0 976.25p -0.3 1211.25p -0.3
+ 1226.25p 0 1273.75p 0 1288.75p -0.3 1398.75p -0.3 1413.75p 0 1586.25p 0 1601.25p -0.3 1711.25p -0.3
+ 1726.25p 0 1773.75p 0 1788.75p -0.3 1836.25p -0.3 1851.25p 0 1961.25p 0 1976.25p -0.3 2023.75p -0.3
+ 2038.75p 0)
rdata1p data1ps data1p 50
rdata1n data1ns data1n 50
rdata2p data2ps data2p 50
rdata2n data2ns data2n 50
rdata3p data3ps data3p 50
rdata3n data3ns data3n 50

* RETIMERS
* The first one has a supply of its own to read its current.
xretimer1 vddretimer 0 data1p data1n clkp clkn q1p q1n vbn retimer
xretimer2 vdd 0 data2p data2n clkp clkn q2p q2n vbn retimer
xretimer3 vdd 0 data3p data3n clkp clkn q3p q3n vbn retimer

* LANE DRIVER INPUT LOADS
xload1p vdd q1p load1p 0 npn13G2 Nx=1
xload1n vdd q1n load1n 0 npn13G2 Nx=1
xload2p vdd q2p load2p 0 npn13G2 Nx=1
xload2n vdd q2n load2n 0 npn13G2 Nx=1
xload3p vdd q3p load3p 0 npn13G2 Nx=1
xload3n vdd q3n load3n 0 npn13G2 Nx=1
xsink1p load1p vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=5
xsink1n load1n vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=5
xsink2p load2p vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=5
xsink2n load2n vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=5
xsink3p load3p vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=5
xsink3n load3n vbn 0 0 sg13_hv_nmos w=50u l=0.5u ng=5
cwire1p q1p 0 5.7f
cwire1n q1n 0 5.7f
cwire2p q2p 0 4.9f
cwire2n q2n 0 5.2f
cwire3p q3p 0 4.9f
cwire3n q3n 0 5.2f

.control
save vbn vddclock clkp clkn q1p q1n q2p q2n q3p q3n vddclock#branch vddretimer#branch
+ xclock.gatep xclock.gaten xclock.drainp xclock.drainn xclock.source xclock.loadp xclock.loadn
+ xretimer1.masterp xretimer1.mastern xretimer1.masterdata xretimer1.masterlatch xretimer1.mastertail
+ xretimer1.slavedata xretimer1.slavelatch xretimer1.slavetail
+ xretimer2.masterp xretimer2.mastern xretimer2.masterdata xretimer2.masterlatch xretimer2.mastertail
+ xretimer2.slavedata xretimer2.slavelatch xretimer2.slavetail
+ xretimer3.masterp xretimer3.mastern xretimer3.masterdata xretimer3.masterlatch xretimer3.mastertail
+ xretimer3.slavedata xretimer3.slavelatch xretimer3.slavetail
tran 0.5p 2.1n 0 0.5p

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let bias_vbn_v = 0
meas tran finished max time > /dev/null
meas tran bias_vbn_v find v(vbn) at=0 > /dev/null
if finished < 2.099n or not (bias_vbn_v > 0.5)
  echo "retimers: the analysis failed"
  quit 1
end
print bias_vbn_v

define lower(x, y) (x + y - abs(x - y)) / 2
define higher(x, y) (x + y + abs(x - y)) / 2
let period = 62.5p
let checkstart = 8 * period
let warmup = time lt checkstart
let clockdiff = v(clkp) - v(clkn)
let q1 = v(q1p) - v(q1n)
let q2 = v(q2p) - v(q2n)
let q3 = v(q3p) - v(q3n)

* LATENCY
* Retimer 1 goes from 0 to 1 at bit 8, the first checked bit.
meas tran clock_edge when clockdiff=0 rise=1 td=490p > /dev/null
meas tran output_edge when q1=0 rise=1 td=490p > /dev/null
let buffer_delay_ps = (clock_edge - checkstart) * 1e12
let latency_ps = (output_edge - checkstart) * 1e12
let clock_to_output_ps = latency_ps - buffer_delay_ps

* BIT CHECK
* A bit counts as wrong unless its output is at least 0.1 V on the correct side.
compose bits1 values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0
compose bits2 values 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1
compose bits3 values 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0
let bit_errors = 0
let n = 8
while n lt 32
  let sample = n * period + latency_ps * 1p + 0.7 * period
  unlet level1 level2 level3
  meas tran level1 find q1 at=$&sample > /dev/null
  meas tran level2 find q2 at=$&sample > /dev/null
  meas tran level3 find q3 at=$&sample > /dev/null
  let bit_errors = bit_errors + ((bits1[n] eq 1) & (level1 lt 0.1)) + ((bits1[n] eq 0) & (level1 gt -0.1))
  let bit_errors = bit_errors + ((bits2[n] eq 1) & (level2 lt 0.1)) + ((bits2[n] eq 0) & (level2 gt -0.1))
  let bit_errors = bit_errors + ((bits3[n] eq 1) & (level3 lt 0.1)) + ((bits3[n] eq 0) & (level3 gt -0.1))
  let n = n + 1
end

* RETIMER VCE
* Pairs on one clock device share their collectors, so a group's lowest VCE is
* its lowest collector less its highest emitter.
let vcelow = lower(v(xretimer1.mastern), v(xretimer1.masterp)) - higher(v(xretimer1.masterdata), v(xretimer1.masterlatch))
let vcehigh = higher(v(xretimer1.mastern), v(xretimer1.masterp)) - lower(v(xretimer1.masterdata), v(xretimer1.masterlatch))
let vcelow = lower(vcelow, lower(v(xretimer1.masterdata), v(xretimer1.masterlatch)) - v(xretimer1.mastertail))
let vcehigh = higher(vcehigh, higher(v(xretimer1.masterdata), v(xretimer1.masterlatch)) - v(xretimer1.mastertail))
let vcelow = lower(vcelow, lower(v(q1n), v(q1p)) - higher(v(xretimer1.slavedata), v(xretimer1.slavelatch)))
let vcehigh = higher(vcehigh, higher(v(q1n), v(q1p)) - lower(v(xretimer1.slavedata), v(xretimer1.slavelatch)))
let vcelow = lower(vcelow, lower(v(xretimer1.slavedata), v(xretimer1.slavelatch)) - v(xretimer1.slavetail))
let vcehigh = higher(vcehigh, higher(v(xretimer1.slavedata), v(xretimer1.slavelatch)) - v(xretimer1.slavetail))
let vcelow = lower(vcelow, lower(v(xretimer2.mastern), v(xretimer2.masterp)) - higher(v(xretimer2.masterdata), v(xretimer2.masterlatch)))
let vcehigh = higher(vcehigh, higher(v(xretimer2.mastern), v(xretimer2.masterp)) - lower(v(xretimer2.masterdata), v(xretimer2.masterlatch)))
let vcelow = lower(vcelow, lower(v(xretimer2.masterdata), v(xretimer2.masterlatch)) - v(xretimer2.mastertail))
let vcehigh = higher(vcehigh, higher(v(xretimer2.masterdata), v(xretimer2.masterlatch)) - v(xretimer2.mastertail))
let vcelow = lower(vcelow, lower(v(q2n), v(q2p)) - higher(v(xretimer2.slavedata), v(xretimer2.slavelatch)))
let vcehigh = higher(vcehigh, higher(v(q2n), v(q2p)) - lower(v(xretimer2.slavedata), v(xretimer2.slavelatch)))
let vcelow = lower(vcelow, lower(v(xretimer2.slavedata), v(xretimer2.slavelatch)) - v(xretimer2.slavetail))
let vcehigh = higher(vcehigh, higher(v(xretimer2.slavedata), v(xretimer2.slavelatch)) - v(xretimer2.slavetail))
let vcelow = lower(vcelow, lower(v(xretimer3.mastern), v(xretimer3.masterp)) - higher(v(xretimer3.masterdata), v(xretimer3.masterlatch)))
let vcehigh = higher(vcehigh, higher(v(xretimer3.mastern), v(xretimer3.masterp)) - lower(v(xretimer3.masterdata), v(xretimer3.masterlatch)))
let vcelow = lower(vcelow, lower(v(xretimer3.masterdata), v(xretimer3.masterlatch)) - v(xretimer3.mastertail))
let vcehigh = higher(vcehigh, higher(v(xretimer3.masterdata), v(xretimer3.masterlatch)) - v(xretimer3.mastertail))
let vcelow = lower(vcelow, lower(v(q3n), v(q3p)) - higher(v(xretimer3.slavedata), v(xretimer3.slavelatch)))
let vcehigh = higher(vcehigh, higher(v(q3n), v(q3p)) - lower(v(xretimer3.slavedata), v(xretimer3.slavelatch)))
let vcelow = lower(vcelow, lower(v(xretimer3.slavedata), v(xretimer3.slavelatch)) - v(xretimer3.slavetail))
let vcehigh = higher(vcehigh, higher(v(xretimer3.slavedata), v(xretimer3.slavelatch)) - v(xretimer3.slavetail))
let retimer_vce_min_v = vecmin(vcelow + 10 * warmup)

* LARGEST VCE
let vce = higher(v(xclock.loadn) - v(xclock.drainp), v(xclock.loadp) - v(xclock.drainn))
let vce = higher(vce, v(vddclock) - lower(v(clkp), v(clkn)))
let vce = higher(vce, vcehigh)
let vce_max_v = vecmax(vce)

* CLOCK BUFFER MOS
let vds = higher(v(xclock.drainp), v(xclock.drainn)) - v(xclock.source)
let lv_vds_max_v = vecmax(vds)
let vdg = higher(v(xclock.drainp) - v(xclock.gatep), v(xclock.drainn) - v(xclock.gaten))
let lv_vdg_max_v = vecmax(vdg)

* CLOCK LEVELS
meas tran clock_high max v(clkp) from=$&checkstart to=2.1n > /dev/null
meas tran clock_low min v(clkp) from=$&checkstart to=2.1n > /dev/null
let clk_swing_v = clock_high - clock_low
let gatediff = v(xclock.gatep) - v(xclock.gaten)
let lastwarmup = checkstart - period
meas tran gate_mean avg gatediff from=$&lastwarmup to=$&checkstart > /dev/null
meas tran gate_high max gatediff from=$&lastwarmup to=$&checkstart > /dev/null
meas tran gate_low min gatediff from=$&lastwarmup to=$&checkstart > /dev/null
let clk_offset_pct = 100 * abs(gate_mean) / ((gate_high - gate_low) / 2)

* SUPPLY CURRENTS
let clockcurrent = -i(vddclock)
let retimercurrent = -i(vddretimer)
meas tran clock_current avg clockcurrent from=$&checkstart to=2.1n > /dev/null
meas tran retimer_current avg retimercurrent from=$&checkstart to=2.1n > /dev/null
let i_clock_buffer_ma = clock_current * 1e3
let i_retimer_ma = retimer_current * 1e3

* FIGURES
echo "bit_errors = $&bit_errors"
print retimer_vce_min_v vce_max_v lv_vds_max_v lv_vdg_max_v clk_swing_v clk_offset_pct
print i_clock_buffer_ma i_retimer_ma buffer_delay_ps clock_to_output_ps
rusage totalcputime
.endc
