outport: output return loss and line cutoff with the cells on the line
.include $ROOT/benches/static.inc

* CODE
vcode code 0 dc 0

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

* PORTS
* Each port is also its side's 50 ohm load and DC return to vdd.
vportp outp vdd dc 0 portnum 1 z0 50
vportn outn vdd dc 0 portnum 2 z0 50
itap1 tap1n tap1p dc 0 ac 0
itap2 tap2n tap2p dc 0 ac 0
itap3 tap3n tap3p dc 0 ac 0

.control

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
dc vcode 0 1 1
let bias_vbn_v = 0
let bias_vtail_v = 0
let bias_vcg_v = 0
let bias_vcas_v = 0
meas dc bias_vbn_v find v(vbn) at=0 > /dev/null
meas dc bias_vtail_v find v(vtail) at=0 > /dev/null
meas dc bias_vcg_v find v(vcg) at=0 > /dev/null
meas dc bias_vcas_v find v(vcas) at=0 > /dev/null
if not (bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "outport: the operating point failed"
  quit 1
end
set vbn = "$&bias_vbn_v"
set vtail = "$&bias_vtail_v"
set vcg = "$&bias_vcg_v"
set vcas = "$&bias_vcas_v"

* RETURN LOSS
set worst = -1000
foreach code 0 31 63
  alter vcode dc = $code
  sp dec 20 100meg 12g
  let level = -2000
  let sdd22 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
  let level = vecmax(db(sdd22))
  wrdata s22_code_$code db(sdd22)
  if level < -1000
    echo "outport: the analysis at code $code failed"
    quit 1
  end
  if level > $worst
    set worst = "$&level"
  end
end

* CUTOFF
alter vcode dc = 31
alter itap1 acmag = 1
ac dec 50 100meg 100g
let transimpedance = db(v(outp) - v(outn))
let edge = transimpedance[0] - 3
let cutoff_hz = 0
meas ac cutoff_hz when transimpedance=$&edge fall=1
if not (cutoff_hz > 1e9 and cutoff_hz < 1e12)
  echo "outport: the cutoff was not found"
  quit 1
end
set cutoff = "$&cutoff_hz"
alter itap1 acmag = 0

* SECTION DELAY
* Group delay from each tap to the load, averaged over 0.5 to 8 GHz (the first Nyquist
* band at 16 GBd). The cells' inputs must arrive the difference between taps apart.
foreach tap 1 2 3
  alter itap$tap acmag = 1
  ac lin 321 50meg 16.05g
  let phase = cph(v(outp) - v(outn))
  let delay = -deriv(phase) / (2 * pi)
  let tap_delay = 0
  meas ac tap_delay avg delay from=0.5g to=8g > /dev/null
  if not (tap_delay > 1e-12 and tap_delay < 1e-10)
    echo "outport: the group delay from tap $tap was not found"
    quit 1
  end
  set delay$tap = "$&tap_delay"
  alter itap$tap acmag = 0
end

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
let bias_vbn_v = $vbn
let bias_vtail_v = $vtail
let bias_vcg_v = $vcg
let bias_vcas_v = $vcas
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v
let delay_12_ps = ($delay1 - $delay2) * 1e12
let delay_23_ps = ($delay2 - $delay3) * 1e12
let section_delay_ps = (delay_12_ps + delay_23_ps) / 2
print s22_db cutoff_ghz cell_cap_ff
print delay_12_ps delay_23_ps section_delay_ps
rusage totalcputime
.endc
.end
