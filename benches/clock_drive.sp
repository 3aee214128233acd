clock_drive: clock buffer into three retimers at 16 GHz, amplitude and duty cycle at the retimers
.include $ROOT/circuits/retimer.sp

* SUPPLY AND TAIL BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u

* CLOCK, 16 GHZ, 1 VPPD
* Rising edges are centred on n * 62.5 ps and both sources start at their common mode.
vclockp clocksourcep 0 pwl(0 0 7.5p 0.25 23.75p 0.25 38.75p -0.25 55p -0.25 70p 0.25) r=7.5p
vclockn clocksourcen 0 pwl(0 0 7.5p -0.25 23.75p -0.25 38.75p 0.25 55p 0.25 70p -0.25) r=7.5p
rclockp clocksourcep clkinp 50
rclockn clocksourcen clkinn 50
xdut vdd 0 clkinp clkinn ckp ckn vbn clock_buffer
cspinep ckp 0 16.7f
cspinen ckn 0 19.3f

* The retimers' schematics carry no clock wiring, so their drawn clock lines (17.9 and
* 17.5 fF in the retimer's extraction) are added here, three retimers a net.
cretimerwirep ckp 0 54f
cretimerwiren ckn 0 53f

* INITIAL GUESS
* The nodesets of the clock_retimer bench, which keep the HBT thermal nodes away
* from NaN. The values follow the corner through vdd.
.nodeset v(vbn)={1.02 - 0.3 * (vdd - 3.3)} v(ckp)={1.5 * vdd - 2.77} v(ckn)={1.5 * vdd - 2.77}
.nodeset v(xdut.vcascode)={0.821 * vdd} v(xdut.vgate)={0.498 * vdd} v(xdut.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xdut.loadp)={vdd - 0.2} v(xdut.loadn)={vdd - 0.2}
+ v(xdut.drainp)={1.142 * vdd - 1.968} v(xdut.drainn)={1.142 * vdd - 1.968}

* LANE DATA
* PRBS7, high at VDD and low at VDD - 0.3 V, 15 ps edges, through 50 ohm a side.
* The three retimers take the same sequence one symbol apart.
.param period = 62.5p
.subckt prbs_source vdd outp outn delay=0
vbit bitp vdd pwl(
+ 0p 0 211.25p 0 226.25p -0.3 273.75p -0.3 288.75p 0 398.75p 0 413.75p -0.3 586.25p -0.3
+ 601.25p 0 711.25p 0 726.25p -0.3 773.75p -0.3 788.75p 0 836.25p 0 851.25p -0.3 961.25p -0.3
+ 976.25p 0 1023.75p 0 1038.75p -0.3 1086.25p -0.3 1101.25p 0 1273.75p 0 1288.75p -0.3 1336.25p -0.3
+ 1351.25p 0 1523.75p 0 1538.75p -0.3 1648.75p -0.3 1663.75p 0 1773.75p 0 1788.75p -0.3 1898.75p -0.3
+ 1913.75p 0 1961.25p 0 1976.25p -0.3 2023.75p -0.3 2038.75p 0 2086.25p 0 2101.25p -0.3 2148.75p -0.3
+ 2163.75p 0 2211.25p 0 2226.25p -0.3 2273.75p -0.3 2288.75p 0) td={delay}
vlow low vdd -0.3
ebar bitn low vdd bitp 1
rsourcep bitp outp 50
rsourcen bitn outn 50
.ends prbs_source

* RETIMERS AND LANE DRIVER INPUTS
xdata1 vdd d_p1 d_n1 prbs_source delay={period}
xdata2 vdd d_p2 d_n2 prbs_source delay={2 * period}
xdata3 vdd d_p3 d_n3 prbs_source delay={3 * period}
xretimer1 vdd 0 d_p1 d_n1 ckp ckn q_p1 q_n1 vbn retimer
xretimer2 vdd 0 d_p2 d_n2 ckp ckn q_p2 q_n2 vbn retimer
xretimer3 vdd 0 d_p3 d_n3 ckp ckn q_p3 q_n3 vbn retimer
xfollower1p vdd q_p1 shift_p1 0 npn13G2 Nx=1
xfollower1n vdd q_n1 shift_n1 0 npn13G2 Nx=1
xfollower2p vdd q_p2 shift_p2 0 npn13G2 Nx=1
xfollower2n vdd q_n2 shift_n2 0 npn13G2 Nx=1
xfollower3p vdd q_p3 shift_p3 0 npn13G2 Nx=1
xfollower3n vdd q_n3 shift_n3 0 npn13G2 Nx=1
xsink1p shift_p1 vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=2
xsink1n shift_n1 vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=2
xsink2p shift_p2 vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=2
xsink2n shift_n2 vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=2
xsink3p shift_p3 vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=2
xsink3n shift_n3 vbn 0 0 sg13_hv_nmos w=20u l=0.5u ng=2

.control
save vbn ckp ckn
tran 1p 1.6n 0 1p

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let bias_vbn_v = 0
meas tran finished max time > /dev/null
meas tran bias_vbn_v find v(vbn) at=0 > /dev/null
if finished < 1.599n or not (bias_vbn_v > 0.5)
  echo "clock_drive: the analysis failed"
  quit 1
end
print bias_vbn_v

define lower(x, y) (x + y - abs(x - y)) / 2
define higher(x, y) (x + y + abs(x - y)) / 2
let period = 62.5p
let first = 8
let periods = 16

* PER PERIOD
* From the rising crossing after first * period, each period gives its swing and the
* time the differential clock spends above zero.
let clockdiff = v(ckp) - v(ckn)
let search = (first - 0.5) * period
unlet start
meas tran start when clockdiff=0 rise=1 td=$&search > /dev/null
let buffer_delay_ps = (start - first * period) * 1e12
let swing_min = 10
let swing_max = 0
let high_time = 0
let k = 0
while k lt periods
  let search = start + (k - 0.25) * period
  unlet rise fall high low
  meas tran rise when clockdiff=0 rise=1 td=$&search > /dev/null
  meas tran fall when clockdiff=0 fall=1 td=$&rise > /dev/null
  let to = rise + period
  meas tran high max clockdiff from=$&rise to=$&to > /dev/null
  meas tran low min clockdiff from=$&rise to=$&to > /dev/null
  let swing_min = lower(swing_min, high - low)
  let swing_max = higher(swing_max, high - low)
  let high_time = high_time + (fall - rise)
  let k = k + 1
end
let clock_vppd = swing_min
let clock_vppd_max = swing_max
let duty_pct = 100 * high_time / (periods * period)
let duty_error_pct = abs(duty_pct - 50)

* LEVELS
let check_start = start
let check_stop = start + periods * period
meas tran high_level max v(ckp) from=$&check_start to=$&check_stop > /dev/null
meas tran low_level min v(ckp) from=$&check_start to=$&check_stop > /dev/null
let clock_high_v = high_level
let clock_low_v = low_level

* FIGURES
print clock_vppd clock_vppd_max duty_pct duty_error_pct
print buffer_delay_ps clock_high_v clock_low_v
rusage totalcputime
.endc
.end
