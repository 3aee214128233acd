retimer_window: data phase window of the retimer at 16 Gb/s, twelve phases across one symbol
.include $ROOT/circuits/lane_driver_x16.sp

* SUPPLY AND TAIL BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xbias vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u

* CLOCK, 16 GHZ, 1 VPPD
* Rising edges are centred on n * 62.5 ps and both sources start at their common mode.
* Each clock buffer drives three retimers and the spine's wiring, as in dac_cell.
vclockp clocksourcep 0 pwl(0 0 7.5p 0.25 23.75p 0.25 38.75p -0.25 55p -0.25 70p 0.25) r=7.5p
vclockn clocksourcen 0 pwl(0 0 7.5p -0.25 23.75p -0.25 38.75p 0.25 55p 0.25 70p -0.25) r=7.5p
rclock1p clocksourcep clkin_p1 50
rclock1n clocksourcen clkin_n1 50
xclock1 vdd 0 clkin_p1 clkin_n1 ck_p1 ck_n1 vbn clock_buffer
cspine1p ck_p1 0 16.7f
cspine1n ck_n1 0 19.3f

rclock2p clocksourcep clkin_p2 50
rclock2n clocksourcen clkin_n2 50
xclock2 vdd 0 clkin_p2 clkin_n2 ck_p2 ck_n2 vbn clock_buffer
cspine2p ck_p2 0 16.7f
cspine2n ck_n2 0 19.3f

rclock3p clocksourcep clkin_p3 50
rclock3n clocksourcen clkin_n3 50
xclock3 vdd 0 clkin_p3 clkin_n3 ck_p3 ck_n3 vbn clock_buffer
cspine3p ck_p3 0 16.7f
cspine3n ck_n3 0 19.3f

rclock4p clocksourcep clkin_p4 50
rclock4n clocksourcen clkin_n4 50
xclock4 vdd 0 clkin_p4 clkin_n4 ck_p4 ck_n4 vbn clock_buffer
cspine4p ck_p4 0 16.7f
cspine4n ck_n4 0 19.3f

* INITIAL GUESS
* The clock buffers' nodesets of the clock_retimer bench, which keep the HBT thermal
* nodes away from NaN. The values follow the corner through vdd.
.nodeset v(vbn)={1.02 - 0.3 * (vdd - 3.3)}
.nodeset v(ck_p1)={1.5 * vdd - 2.77} v(ck_n1)={1.5 * vdd - 2.77}
+ v(xclock1.vcascode)={0.821 * vdd} v(xclock1.vgate)={0.498 * vdd} v(xclock1.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xclock1.loadp)={vdd - 0.2} v(xclock1.loadn)={vdd - 0.2}
+ v(xclock1.drainp)={1.142 * vdd - 1.968} v(xclock1.drainn)={1.142 * vdd - 1.968}

.nodeset v(ck_p2)={1.5 * vdd - 2.77} v(ck_n2)={1.5 * vdd - 2.77}
+ v(xclock2.vcascode)={0.821 * vdd} v(xclock2.vgate)={0.498 * vdd} v(xclock2.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xclock2.loadp)={vdd - 0.2} v(xclock2.loadn)={vdd - 0.2}
+ v(xclock2.drainp)={1.142 * vdd - 1.968} v(xclock2.drainn)={1.142 * vdd - 1.968}

.nodeset v(ck_p3)={1.5 * vdd - 2.77} v(ck_n3)={1.5 * vdd - 2.77}
+ v(xclock3.vcascode)={0.821 * vdd} v(xclock3.vgate)={0.498 * vdd} v(xclock3.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xclock3.loadp)={vdd - 0.2} v(xclock3.loadn)={vdd - 0.2}
+ v(xclock3.drainp)={1.142 * vdd - 1.968} v(xclock3.drainn)={1.142 * vdd - 1.968}

.nodeset v(ck_p4)={1.5 * vdd - 2.77} v(ck_n4)={1.5 * vdd - 2.77}
+ v(xclock4.vcascode)={0.821 * vdd} v(xclock4.vgate)={0.498 * vdd} v(xclock4.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xclock4.loadp)={vdd - 0.2} v(xclock4.loadn)={vdd - 0.2}
+ v(xclock4.drainp)={1.142 * vdd - 1.968} v(xclock4.drainn)={1.142 * vdd - 1.968}

* LANE DATA
* PRBS7, high at VDD and low at VDD - 0.3 V, 15 ps edges, through 50 ohm a side. Bit n
* is centred on the clock edge n + 1 when the delay is one symbol, the nominal phase.
.param period = 62.5p
.param step = {period / 12}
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

* PHASES
* Phase k is delayed (k - 6) * period / 12 from the nominal one, so the twelve phases
* span one symbol. Each retimer drives the input of a lane driver, as in dac_cell.
xdata0 vdd d_p0 d_n0 prbs_source delay={6 * step}
xretimer0 vdd 0 d_p0 d_n0 ck_p1 ck_n1 q_p0 q_n0 vbn retimer
cwire0p q_p0 0 5.7f
cwire0n q_n0 0 5.7f
xdriver0 vdd 0 q_p0 q_n0 s_p0 s_n0 vbn lane_driver_x16
cbase0p s_p0 0 6.8f
cbase0n s_n0 0 7.5f

xdata1 vdd d_p1 d_n1 prbs_source delay={7 * step}
xretimer1 vdd 0 d_p1 d_n1 ck_p1 ck_n1 q_p1 q_n1 vbn retimer
cwire1p q_p1 0 5.7f
cwire1n q_n1 0 5.7f
xdriver1 vdd 0 q_p1 q_n1 s_p1 s_n1 vbn lane_driver_x16
cbase1p s_p1 0 6.8f
cbase1n s_n1 0 7.5f

xdata2 vdd d_p2 d_n2 prbs_source delay={8 * step}
xretimer2 vdd 0 d_p2 d_n2 ck_p1 ck_n1 q_p2 q_n2 vbn retimer
cwire2p q_p2 0 5.7f
cwire2n q_n2 0 5.7f
xdriver2 vdd 0 q_p2 q_n2 s_p2 s_n2 vbn lane_driver_x16
cbase2p s_p2 0 6.8f
cbase2n s_n2 0 7.5f

xdata3 vdd d_p3 d_n3 prbs_source delay={9 * step}
xretimer3 vdd 0 d_p3 d_n3 ck_p2 ck_n2 q_p3 q_n3 vbn retimer
cwire3p q_p3 0 5.7f
cwire3n q_n3 0 5.7f
xdriver3 vdd 0 q_p3 q_n3 s_p3 s_n3 vbn lane_driver_x16
cbase3p s_p3 0 6.8f
cbase3n s_n3 0 7.5f

xdata4 vdd d_p4 d_n4 prbs_source delay={10 * step}
xretimer4 vdd 0 d_p4 d_n4 ck_p2 ck_n2 q_p4 q_n4 vbn retimer
cwire4p q_p4 0 5.7f
cwire4n q_n4 0 5.7f
xdriver4 vdd 0 q_p4 q_n4 s_p4 s_n4 vbn lane_driver_x16
cbase4p s_p4 0 6.8f
cbase4n s_n4 0 7.5f

xdata5 vdd d_p5 d_n5 prbs_source delay={11 * step}
xretimer5 vdd 0 d_p5 d_n5 ck_p2 ck_n2 q_p5 q_n5 vbn retimer
cwire5p q_p5 0 5.7f
cwire5n q_n5 0 5.7f
xdriver5 vdd 0 q_p5 q_n5 s_p5 s_n5 vbn lane_driver_x16
cbase5p s_p5 0 6.8f
cbase5n s_n5 0 7.5f

xdata6 vdd d_p6 d_n6 prbs_source delay={12 * step}
xretimer6 vdd 0 d_p6 d_n6 ck_p3 ck_n3 q_p6 q_n6 vbn retimer
cwire6p q_p6 0 5.7f
cwire6n q_n6 0 5.7f
xdriver6 vdd 0 q_p6 q_n6 s_p6 s_n6 vbn lane_driver_x16
cbase6p s_p6 0 6.8f
cbase6n s_n6 0 7.5f

xdata7 vdd d_p7 d_n7 prbs_source delay={13 * step}
xretimer7 vdd 0 d_p7 d_n7 ck_p3 ck_n3 q_p7 q_n7 vbn retimer
cwire7p q_p7 0 5.7f
cwire7n q_n7 0 5.7f
xdriver7 vdd 0 q_p7 q_n7 s_p7 s_n7 vbn lane_driver_x16
cbase7p s_p7 0 6.8f
cbase7n s_n7 0 7.5f

xdata8 vdd d_p8 d_n8 prbs_source delay={14 * step}
xretimer8 vdd 0 d_p8 d_n8 ck_p3 ck_n3 q_p8 q_n8 vbn retimer
cwire8p q_p8 0 5.7f
cwire8n q_n8 0 5.7f
xdriver8 vdd 0 q_p8 q_n8 s_p8 s_n8 vbn lane_driver_x16
cbase8p s_p8 0 6.8f
cbase8n s_n8 0 7.5f

xdata9 vdd d_p9 d_n9 prbs_source delay={15 * step}
xretimer9 vdd 0 d_p9 d_n9 ck_p4 ck_n4 q_p9 q_n9 vbn retimer
cwire9p q_p9 0 5.7f
cwire9n q_n9 0 5.7f
xdriver9 vdd 0 q_p9 q_n9 s_p9 s_n9 vbn lane_driver_x16
cbase9p s_p9 0 6.8f
cbase9n s_n9 0 7.5f

xdata10 vdd d_p10 d_n10 prbs_source delay={16 * step}
xretimer10 vdd 0 d_p10 d_n10 ck_p4 ck_n4 q_p10 q_n10 vbn retimer
cwire10p q_p10 0 5.7f
cwire10n q_n10 0 5.7f
xdriver10 vdd 0 q_p10 q_n10 s_p10 s_n10 vbn lane_driver_x16
cbase10p s_p10 0 6.8f
cbase10n s_n10 0 7.5f

xdata11 vdd d_p11 d_n11 prbs_source delay={17 * step}
xretimer11 vdd 0 d_p11 d_n11 ck_p4 ck_n4 q_p11 q_n11 vbn retimer
cwire11p q_p11 0 5.7f
cwire11n q_n11 0 5.7f
xdriver11 vdd 0 q_p11 q_n11 s_p11 s_n11 vbn lane_driver_x16
cbase11p s_p11 0 6.8f
cbase11n s_n11 0 7.5f

.control
save vbn ck_p1 ck_n1 q_p0 q_n0 q_p1 q_n1 q_p2 q_n2 q_p3 q_n3 q_p4 q_n4 q_p5 q_n5 q_p6 q_n6 q_p7 q_n7 q_p8 q_n8 q_p9 q_n9 q_p10 q_n10 q_p11 q_n11
+ xretimer6.masterp xretimer6.mastern xretimer6.masterdata xretimer6.masterlatch xretimer6.mastertail
+ xretimer6.slavedata xretimer6.slavelatch xretimer6.slavetail
tran 1p 2.55n 0 1p

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let bias_vbn_v = 0
meas tran finished max time > /dev/null
meas tran bias_vbn_v find v(vbn) at=0 > /dev/null
if finished < 2.549n or not (bias_vbn_v > 0.5)
  echo "retimer_window: the analysis failed"
  quit 1
end
print bias_vbn_v

define lower(x, y) (x + y - abs(x - y)) / 2
define higher(x, y) (x + y + abs(x - y)) / 2
let period = 62.5p
let step = period / 12
let phases = 12
let nominal = 6
let first = 8
let last = 39

* CLOCK DELAY
* Every output is read three quarters of a symbol after its buffered clock edge, which
* is after the slave has settled and before the next bit, whatever the data phase.
let clockdiff = v(ck_p1) - v(ck_n1)
let edge_search = (first - 0.5) * period
unlet clock_edge
meas tran clock_edge when clockdiff=0 rise=1 td=$&edge_search > /dev/null
let clock_delay = clock_edge - first * period
let buffer_delay_ps = clock_delay * 1e12

* BIT CHECK
* Edge n retimes bit n - 1. A bit counts as wrong unless its output is at least
* 0.1 V on the correct side.
compose bits values 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
let errors = vector(phases) * 0
foreach phase 0 1 2 3 4 5 6 7 8 9 10 11
  let q = v(q_p$phase) - v(q_n$phase)
  let wrong = 0
  let n = first
  while n le last
    let sample = (n + 0.75) * period + clock_delay
    unlet level
    meas tran level find q at=$&sample > /dev/null
    let wrong = wrong + ((bits[n - 1] eq 1) & (level lt 0.1)) + ((bits[n - 1] eq 0) & (level gt -0.1))
    let n = n + 1
  end
  let errors[$phase] = wrong
end

* LONGEST RUN OF CLEAN PHASES
* Each phase stands for one step of data phase, so the window is the run's length
* times the step. Its edges are the first and last clean phase from the nominal one.
let run = 0
let best = 0
let best_end = -1
let k = 0
while k lt phases
  if errors[k] eq 0
    let run = run + 1
    if run gt best
      let best = run
      let best_end = k
    end
  else
    let run = 0
  end
  let k = k + 1
end
let window_ps = best * step * 1e12
let window_early_ps = (best_end - best + 1 - nominal) * step * 1e12
let window_late_ps = (best_end - nominal) * step * 1e12
let nominal_bit_errors = errors[nominal]
let checked_bits = last - first + 1

* CLOCK TO OUTPUT, NOMINAL PHASE
* Bit 10 is the first 0 to 1 step of the checked bits, retimed at edge 11.
let qnominal = v(q_p6) - v(q_n6)
let output_search = 11 * period + clock_delay - 20p
unlet output_edge
meas tran output_edge when qnominal=0 rise=1 td=$&output_search > /dev/null
let clock_to_output_ps = (output_edge - 11 * period - clock_delay) * 1e12

* RETIMER VCE, NOMINAL PHASE
* Pairs on one clock device share their collectors, so a group's lowest VCE is
* its lowest collector less its highest emitter.
let warmup = time lt first * period
let vcelow = lower(v(xretimer6.mastern), v(xretimer6.masterp)) - higher(v(xretimer6.masterdata), v(xretimer6.masterlatch))
let vcelow = lower(vcelow, lower(v(xretimer6.masterdata), v(xretimer6.masterlatch)) - v(xretimer6.mastertail))
let vcelow = lower(vcelow, lower(v(q_n6), v(q_p6)) - higher(v(xretimer6.slavedata), v(xretimer6.slavelatch)))
let vcelow = lower(vcelow, lower(v(xretimer6.slavedata), v(xretimer6.slavelatch)) - v(xretimer6.slavetail))
let retimer_vce_min_v = vecmin(vcelow + 10 * warmup)

* FIGURES
echo "bit errors by phase, earliest first: $&errors"
print window_ps window_early_ps window_late_ps nominal_bit_errors checked_bits
print buffer_delay_ps clock_to_output_ps retimer_vce_min_v
rusage totalcputime
.endc
.end
