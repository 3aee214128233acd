linearity: static transfer of three cells over the 64 codes
.include $ROOT/benches/static.inc

* CODE STAIRCASE
* Each code is held 30 ns, six thermal time constants of an npn13G2, and the code then
* ramps to the next in 2 ns. A DC sweep of the same codes fell back to gmin stepping at
* most points and took up to 10 minutes a sample, or lost its operating point.
vcode code 0 pwl(
+ 0 0 28n 0 30n 1 58n 1 60n 2 88n 2 90n 3 118n 3
+ 120n 4 148n 4 150n 5 178n 5 180n 6 208n 6 210n 7 238n 7
+ 240n 8 268n 8 270n 9 298n 9 300n 10 328n 10 330n 11 358n 11
+ 360n 12 388n 12 390n 13 418n 13 420n 14 448n 14 450n 15 478n 15
+ 480n 16 508n 16 510n 17 538n 17 540n 18 568n 18 570n 19 598n 19
+ 600n 20 628n 20 630n 21 658n 21 660n 22 688n 22 690n 23 718n 23
+ 720n 24 748n 24 750n 25 778n 25 780n 26 808n 26 810n 27 838n 27
+ 840n 28 868n 28 870n 29 898n 29 900n 30 928n 30 930n 31 958n 31
+ 960n 32 988n 32 990n 33 1018n 33 1020n 34 1048n 34 1050n 35 1078n 35
+ 1080n 36 1108n 36 1110n 37 1138n 37 1140n 38 1168n 38 1170n 39 1198n 39
+ 1200n 40 1228n 40 1230n 41 1258n 41 1260n 42 1288n 42 1290n 43 1318n 43
+ 1320n 44 1348n 44 1350n 45 1378n 45 1380n 46 1408n 46 1410n 47 1438n 47
+ 1440n 48 1468n 48 1470n 49 1498n 49 1500n 50 1528n 50 1530n 51 1558n 51
+ 1560n 52 1588n 52 1590n 53 1618n 53 1620n 54 1648n 54 1650n 55 1678n 55
+ 1680n 56 1708n 56 1710n 57 1738n 57 1740n 58 1768n 58 1770n 59 1798n 59
+ 1800n 60 1828n 60 1830n 61 1858n 61 1860n 62 1888n 62 1890n 63)

* LOADS
rloadp outp vdd 50
rloadn outn vdd 50
.save v(outp) v(outn) v(code) v(vbn) v(vtail) v(vcg) v(vcas)

.control
tran 0.1n 1920n 0 1n
let transfer = v(outp) - v(outn)

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let largest = 0
let bias_vbn_v = 0
let bias_vtail_v = 0
let bias_vcg_v = 0
let bias_vcas_v = 0
let magnitude = abs(transfer)
meas tran finished max time > /dev/null
meas tran largest max magnitude > /dev/null
meas tran bias_vbn_v find v(vbn) at=0 > /dev/null
meas tran bias_vtail_v find v(vtail) at=0 > /dev/null
meas tran bias_vcg_v find v(vcg) at=0 > /dev/null
meas tran bias_vcas_v find v(vcas) at=0 > /dev/null
if finished < 1919.9n or not (largest < 5 and bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "linearity: the analysis failed"
  quit 1
end
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v

* TRANSFER
* Each code is read at the end of its hold, just before the ramp.
let output = vector(64)
let index = 0
while index < 64
  let moment = (index + 1) * 30n - 2n
  meas tran level find transfer at=$&moment > /dev/null
  let output[index] = level
  let index = index + 1
end
let codes = vector(64)
let lsb = (output[63] - output[0]) / 63
let dnl = (output[1,63] - output[0,62]) / lsb - 1
let inl = (output - output[0]) / lsb - codes
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let swing_dc_vppd = output[63] - output[0]

* The stress probes judge the last 2.5 ns of each hold only.
let phase = time - 30n * floor(time / 30n)
let settled = (phase gt 25.5n) * (phase lt 28.01n)

print dnl_lsb inl_lsb swing_dc_vppd
rusage totalcputime
.endc
.include $ROOT/build/probes/linearity.inc
.end
