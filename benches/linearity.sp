linearity: static transfer of three cells over the 64 codes
.include $ROOT/benches/static.inc

* CODE STAIRCASE
* Each code is held 36 ns and then ramps to the next in 6 ns, so every code settles for
* 30 ns, six thermal time constants of an npn13G2. A DC sweep of the same codes fell back
* to gmin stepping at most points and took up to 10 minutes a sample, or lost its
* operating point. Faster ramps or a step limit above 1 ns lose the timestep at ff_hot.
vcode code 0 pwl(
+ 0 0 30n 0 36n 1 66n 1 72n 2 102n 2 108n 3 138n 3
+ 144n 4 174n 4 180n 5 210n 5 216n 6 246n 6 252n 7 282n 7
+ 288n 8 318n 8 324n 9 354n 9 360n 10 390n 10 396n 11 426n 11
+ 432n 12 462n 12 468n 13 498n 13 504n 14 534n 14 540n 15 570n 15
+ 576n 16 606n 16 612n 17 642n 17 648n 18 678n 18 684n 19 714n 19
+ 720n 20 750n 20 756n 21 786n 21 792n 22 822n 22 828n 23 858n 23
+ 864n 24 894n 24 900n 25 930n 25 936n 26 966n 26 972n 27 1002n 27
+ 1008n 28 1038n 28 1044n 29 1074n 29 1080n 30 1110n 30 1116n 31 1146n 31
+ 1152n 32 1182n 32 1188n 33 1218n 33 1224n 34 1254n 34 1260n 35 1290n 35
+ 1296n 36 1326n 36 1332n 37 1362n 37 1368n 38 1398n 38 1404n 39 1434n 39
+ 1440n 40 1470n 40 1476n 41 1506n 41 1512n 42 1542n 42 1548n 43 1578n 43
+ 1584n 44 1614n 44 1620n 45 1650n 45 1656n 46 1686n 46 1692n 47 1722n 47
+ 1728n 48 1758n 48 1764n 49 1794n 49 1800n 50 1830n 50 1836n 51 1866n 51
+ 1872n 52 1902n 52 1908n 53 1938n 53 1944n 54 1974n 54 1980n 55 2010n 55
+ 2016n 56 2046n 56 2052n 57 2082n 57 2088n 58 2118n 58 2124n 59 2154n 59
+ 2160n 60 2190n 60 2196n 61 2226n 61 2232n 62 2262n 62 2268n 63)

* LOADS
rloadp outp vdd 50
rloadn outn vdd 50
.save v(outp) v(outn) v(code) v(vbn) v(vtail) v(vcg) v(vcas)

.control
* ANALYSIS
* At 27 C a DC sweep in quarter codes converges at every point in under a minute, while the
* staircase loses its timestep in a ramp in about half the mismatch samples. At 0 C and 85 C
* it is the other way round: most sweep points fall back to gmin stepping, up to 10 minutes
* a sample, and the staircase runs through. Both read the same settled codes.
let temperature = $temp
let swept = abs(temperature - 27) lt 1
if swept
  dc vcode 0 63 0.25
  let transfer = v(outp) - v(outn)
  let finished = length(transfer) ge 253
  let largest = vecmax(abs(transfer))
  let bias_vbn_v = v(vbn)[0]
  let bias_vtail_v = v(vtail)[0]
  let bias_vcg_v = v(vcg)[0]
  let bias_vcas_v = v(vcas)[0]
else
  tran 0.1n 2304n 0 0.25n
  let transfer = v(outp) - v(outn)

  * A failed meas keeps the value set here, so a failed run stops before any figure.
  let finished = 0
  let largest = 0
  let bias_vbn_v = 0
  let bias_vtail_v = 0
  let bias_vcg_v = 0
  let bias_vcas_v = 0
  let magnitude = abs(transfer)
  let stop = 0
  meas tran stop max time > /dev/null
  let finished = stop gt 2303.9n
  meas tran largest max magnitude > /dev/null
  meas tran bias_vbn_v find v(vbn) at=0 > /dev/null
  meas tran bias_vtail_v find v(vtail) at=0 > /dev/null
  meas tran bias_vcg_v find v(vcg) at=0 > /dev/null
  meas tran bias_vcas_v find v(vcas) at=0 > /dev/null
end

* OPERATING POINT CHECK
if not (finished and largest < 5 and bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "linearity: the analysis failed"
  quit 1
end
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v

* TRANSFER
* The sweep reads every fourth point. The staircase reads each code at the end of its hold,
* just before the ramp.
let output = vector(64)
let index = 0
while index < 64
  if swept
    let output[index] = transfer[4 * index]
  else
    let moment = (index + 1) * 36n - 6n
    meas tran level find transfer at=$&moment > /dev/null
    let output[index] = level
  end
  let index = index + 1
end
let codes = vector(64)
let lsb = (output[63] - output[0]) / 63
let dnl = (output[1,63] - output[0,62]) / lsb - 1
let inl = (output - output[0]) / lsb - codes
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let swing_dc_vppd = output[63] - output[0]

* The stress probes judge whole codes of the sweep, and the last 2.5 ns before each ramp of
* the staircase.
if swept
  let settled = (v(code) - floor(v(code) + 1e-6)) lt 1e-3
else
  let phase = time - 36n * floor(time / 36n)
  let settled = (phase gt 27.5n) * (phase lt 30.01n)
end

print dnl_lsb inl_lsb swing_dc_vppd
rusage totalcputime
.endc
.include $ROOT/build/probes/linearity.inc
.end
