linearity: static transfer of three cells over the 64 codes
.include $ROOT/benches/static.inc

* CODE STAIRCASE
* Each code is held 36 ns and then ramps to the next in 6 ns, so every code settles for
* 30 ns, six thermal time constants of an npn13G2. The ramps carry a PWL corner every
* 0.5 ns to keep the step short there, because ngspice restarts at a tenth of the corner
* spacing after every corner. With 1 ns steps a ramp can lose its timestep at 0 C and 85 C.
vcode code 0 pwl(
+ 0n 0 30n 0 30.5n 0.0833333 31n 0.166667 31.5n 0.25 32n 0.333333 32.5n 0.416667 33n 0.5
+ 33.5n 0.583333 34n 0.666667 34.5n 0.75 35n 0.833333 35.5n 0.916667 36n 1 66n 1 66.5n 1.08333
+ 67n 1.16667 67.5n 1.25 68n 1.33333 68.5n 1.41667 69n 1.5 69.5n 1.58333 70n 1.66667 70.5n 1.75
+ 71n 1.83333 71.5n 1.91667 72n 2 102n 2 102.5n 2.08333 103n 2.16667 103.5n 2.25 104n 2.33333
+ 104.5n 2.41667 105n 2.5 105.5n 2.58333 106n 2.66667 106.5n 2.75 107n 2.83333 107.5n 2.91667 108n 3
+ 138n 3 138.5n 3.08333 139n 3.16667 139.5n 3.25 140n 3.33333 140.5n 3.41667 141n 3.5 141.5n 3.58333
+ 142n 3.66667 142.5n 3.75 143n 3.83333 143.5n 3.91667 144n 4 174n 4 174.5n 4.08333 175n 4.16667
+ 175.5n 4.25 176n 4.33333 176.5n 4.41667 177n 4.5 177.5n 4.58333 178n 4.66667 178.5n 4.75 179n 4.83333
+ 179.5n 4.91667 180n 5 210n 5 210.5n 5.08333 211n 5.16667 211.5n 5.25 212n 5.33333 212.5n 5.41667
+ 213n 5.5 213.5n 5.58333 214n 5.66667 214.5n 5.75 215n 5.83333 215.5n 5.91667 216n 6 246n 6
+ 246.5n 6.08333 247n 6.16667 247.5n 6.25 248n 6.33333 248.5n 6.41667 249n 6.5 249.5n 6.58333 250n 6.66667
+ 250.5n 6.75 251n 6.83333 251.5n 6.91667 252n 7 282n 7 282.5n 7.08333 283n 7.16667 283.5n 7.25
+ 284n 7.33333 284.5n 7.41667 285n 7.5 285.5n 7.58333 286n 7.66667 286.5n 7.75 287n 7.83333 287.5n 7.91667
+ 288n 8 318n 8 318.5n 8.08333 319n 8.16667 319.5n 8.25 320n 8.33333 320.5n 8.41667 321n 8.5
+ 321.5n 8.58333 322n 8.66667 322.5n 8.75 323n 8.83333 323.5n 8.91667 324n 9 354n 9 354.5n 9.08333
+ 355n 9.16667 355.5n 9.25 356n 9.33333 356.5n 9.41667 357n 9.5 357.5n 9.58333 358n 9.66667 358.5n 9.75
+ 359n 9.83333 359.5n 9.91667 360n 10 390n 10 390.5n 10.0833 391n 10.1667 391.5n 10.25 392n 10.3333
+ 392.5n 10.4167 393n 10.5 393.5n 10.5833 394n 10.6667 394.5n 10.75 395n 10.8333 395.5n 10.9167 396n 11
+ 426n 11 426.5n 11.0833 427n 11.1667 427.5n 11.25 428n 11.3333 428.5n 11.4167 429n 11.5 429.5n 11.5833
+ 430n 11.6667 430.5n 11.75 431n 11.8333 431.5n 11.9167 432n 12 462n 12 462.5n 12.0833 463n 12.1667
+ 463.5n 12.25 464n 12.3333 464.5n 12.4167 465n 12.5 465.5n 12.5833 466n 12.6667 466.5n 12.75 467n 12.8333
+ 467.5n 12.9167 468n 13 498n 13 498.5n 13.0833 499n 13.1667 499.5n 13.25 500n 13.3333 500.5n 13.4167
+ 501n 13.5 501.5n 13.5833 502n 13.6667 502.5n 13.75 503n 13.8333 503.5n 13.9167 504n 14 534n 14
+ 534.5n 14.0833 535n 14.1667 535.5n 14.25 536n 14.3333 536.5n 14.4167 537n 14.5 537.5n 14.5833 538n 14.6667
+ 538.5n 14.75 539n 14.8333 539.5n 14.9167 540n 15 570n 15 570.5n 15.0833 571n 15.1667 571.5n 15.25
+ 572n 15.3333 572.5n 15.4167 573n 15.5 573.5n 15.5833 574n 15.6667 574.5n 15.75 575n 15.8333 575.5n 15.9167
+ 576n 16 606n 16 606.5n 16.0833 607n 16.1667 607.5n 16.25 608n 16.3333 608.5n 16.4167 609n 16.5
+ 609.5n 16.5833 610n 16.6667 610.5n 16.75 611n 16.8333 611.5n 16.9167 612n 17 642n 17 642.5n 17.0833
+ 643n 17.1667 643.5n 17.25 644n 17.3333 644.5n 17.4167 645n 17.5 645.5n 17.5833 646n 17.6667 646.5n 17.75
+ 647n 17.8333 647.5n 17.9167 648n 18 678n 18 678.5n 18.0833 679n 18.1667 679.5n 18.25 680n 18.3333
+ 680.5n 18.4167 681n 18.5 681.5n 18.5833 682n 18.6667 682.5n 18.75 683n 18.8333 683.5n 18.9167 684n 19
+ 714n 19 714.5n 19.0833 715n 19.1667 715.5n 19.25 716n 19.3333 716.5n 19.4167 717n 19.5 717.5n 19.5833
+ 718n 19.6667 718.5n 19.75 719n 19.8333 719.5n 19.9167 720n 20 750n 20 750.5n 20.0833 751n 20.1667
+ 751.5n 20.25 752n 20.3333 752.5n 20.4167 753n 20.5 753.5n 20.5833 754n 20.6667 754.5n 20.75 755n 20.8333
+ 755.5n 20.9167 756n 21 786n 21 786.5n 21.0833 787n 21.1667 787.5n 21.25 788n 21.3333 788.5n 21.4167
+ 789n 21.5 789.5n 21.5833 790n 21.6667 790.5n 21.75 791n 21.8333 791.5n 21.9167 792n 22 822n 22
+ 822.5n 22.0833 823n 22.1667 823.5n 22.25 824n 22.3333 824.5n 22.4167 825n 22.5 825.5n 22.5833 826n 22.6667
+ 826.5n 22.75 827n 22.8333 827.5n 22.9167 828n 23 858n 23 858.5n 23.0833 859n 23.1667 859.5n 23.25
+ 860n 23.3333 860.5n 23.4167 861n 23.5 861.5n 23.5833 862n 23.6667 862.5n 23.75 863n 23.8333 863.5n 23.9167
+ 864n 24 894n 24 894.5n 24.0833 895n 24.1667 895.5n 24.25 896n 24.3333 896.5n 24.4167 897n 24.5
+ 897.5n 24.5833 898n 24.6667 898.5n 24.75 899n 24.8333 899.5n 24.9167 900n 25 930n 25 930.5n 25.0833
+ 931n 25.1667 931.5n 25.25 932n 25.3333 932.5n 25.4167 933n 25.5 933.5n 25.5833 934n 25.6667 934.5n 25.75
+ 935n 25.8333 935.5n 25.9167 936n 26 966n 26 966.5n 26.0833 967n 26.1667 967.5n 26.25 968n 26.3333
+ 968.5n 26.4167 969n 26.5 969.5n 26.5833 970n 26.6667 970.5n 26.75 971n 26.8333 971.5n 26.9167 972n 27
+ 1002n 27 1002.5n 27.0833 1003n 27.1667 1003.5n 27.25 1004n 27.3333 1004.5n 27.4167 1005n 27.5 1005.5n 27.5833
+ 1006n 27.6667 1006.5n 27.75 1007n 27.8333 1007.5n 27.9167 1008n 28 1038n 28 1038.5n 28.0833 1039n 28.1667
+ 1039.5n 28.25 1040n 28.3333 1040.5n 28.4167 1041n 28.5 1041.5n 28.5833 1042n 28.6667 1042.5n 28.75 1043n 28.8333
+ 1043.5n 28.9167 1044n 29 1074n 29 1074.5n 29.0833 1075n 29.1667 1075.5n 29.25 1076n 29.3333 1076.5n 29.4167
+ 1077n 29.5 1077.5n 29.5833 1078n 29.6667 1078.5n 29.75 1079n 29.8333 1079.5n 29.9167 1080n 30 1110n 30
+ 1110.5n 30.0833 1111n 30.1667 1111.5n 30.25 1112n 30.3333 1112.5n 30.4167 1113n 30.5 1113.5n 30.5833 1114n 30.6667
+ 1114.5n 30.75 1115n 30.8333 1115.5n 30.9167 1116n 31 1146n 31 1146.5n 31.0833 1147n 31.1667 1147.5n 31.25
+ 1148n 31.3333 1148.5n 31.4167 1149n 31.5 1149.5n 31.5833 1150n 31.6667 1150.5n 31.75 1151n 31.8333 1151.5n 31.9167
+ 1152n 32 1182n 32 1182.5n 32.0833 1183n 32.1667 1183.5n 32.25 1184n 32.3333 1184.5n 32.4167 1185n 32.5
+ 1185.5n 32.5833 1186n 32.6667 1186.5n 32.75 1187n 32.8333 1187.5n 32.9167 1188n 33 1218n 33 1218.5n 33.0833
+ 1219n 33.1667 1219.5n 33.25 1220n 33.3333 1220.5n 33.4167 1221n 33.5 1221.5n 33.5833 1222n 33.6667 1222.5n 33.75
+ 1223n 33.8333 1223.5n 33.9167 1224n 34 1254n 34 1254.5n 34.0833 1255n 34.1667 1255.5n 34.25 1256n 34.3333
+ 1256.5n 34.4167 1257n 34.5 1257.5n 34.5833 1258n 34.6667 1258.5n 34.75 1259n 34.8333 1259.5n 34.9167 1260n 35
+ 1290n 35 1290.5n 35.0833 1291n 35.1667 1291.5n 35.25 1292n 35.3333 1292.5n 35.4167 1293n 35.5 1293.5n 35.5833
+ 1294n 35.6667 1294.5n 35.75 1295n 35.8333 1295.5n 35.9167 1296n 36 1326n 36 1326.5n 36.0833 1327n 36.1667
+ 1327.5n 36.25 1328n 36.3333 1328.5n 36.4167 1329n 36.5 1329.5n 36.5833 1330n 36.6667 1330.5n 36.75 1331n 36.8333
+ 1331.5n 36.9167 1332n 37 1362n 37 1362.5n 37.0833 1363n 37.1667 1363.5n 37.25 1364n 37.3333 1364.5n 37.4167
+ 1365n 37.5 1365.5n 37.5833 1366n 37.6667 1366.5n 37.75 1367n 37.8333 1367.5n 37.9167 1368n 38 1398n 38
+ 1398.5n 38.0833 1399n 38.1667 1399.5n 38.25 1400n 38.3333 1400.5n 38.4167 1401n 38.5 1401.5n 38.5833 1402n 38.6667
+ 1402.5n 38.75 1403n 38.8333 1403.5n 38.9167 1404n 39 1434n 39 1434.5n 39.0833 1435n 39.1667 1435.5n 39.25
+ 1436n 39.3333 1436.5n 39.4167 1437n 39.5 1437.5n 39.5833 1438n 39.6667 1438.5n 39.75 1439n 39.8333 1439.5n 39.9167
+ 1440n 40 1470n 40 1470.5n 40.0833 1471n 40.1667 1471.5n 40.25 1472n 40.3333 1472.5n 40.4167 1473n 40.5
+ 1473.5n 40.5833 1474n 40.6667 1474.5n 40.75 1475n 40.8333 1475.5n 40.9167 1476n 41 1506n 41 1506.5n 41.0833
+ 1507n 41.1667 1507.5n 41.25 1508n 41.3333 1508.5n 41.4167 1509n 41.5 1509.5n 41.5833 1510n 41.6667 1510.5n 41.75
+ 1511n 41.8333 1511.5n 41.9167 1512n 42 1542n 42 1542.5n 42.0833 1543n 42.1667 1543.5n 42.25 1544n 42.3333
+ 1544.5n 42.4167 1545n 42.5 1545.5n 42.5833 1546n 42.6667 1546.5n 42.75 1547n 42.8333 1547.5n 42.9167 1548n 43
+ 1578n 43 1578.5n 43.0833 1579n 43.1667 1579.5n 43.25 1580n 43.3333 1580.5n 43.4167 1581n 43.5 1581.5n 43.5833
+ 1582n 43.6667 1582.5n 43.75 1583n 43.8333 1583.5n 43.9167 1584n 44 1614n 44 1614.5n 44.0833 1615n 44.1667
+ 1615.5n 44.25 1616n 44.3333 1616.5n 44.4167 1617n 44.5 1617.5n 44.5833 1618n 44.6667 1618.5n 44.75 1619n 44.8333
+ 1619.5n 44.9167 1620n 45 1650n 45 1650.5n 45.0833 1651n 45.1667 1651.5n 45.25 1652n 45.3333 1652.5n 45.4167
+ 1653n 45.5 1653.5n 45.5833 1654n 45.6667 1654.5n 45.75 1655n 45.8333 1655.5n 45.9167 1656n 46 1686n 46
+ 1686.5n 46.0833 1687n 46.1667 1687.5n 46.25 1688n 46.3333 1688.5n 46.4167 1689n 46.5 1689.5n 46.5833 1690n 46.6667
+ 1690.5n 46.75 1691n 46.8333 1691.5n 46.9167 1692n 47 1722n 47 1722.5n 47.0833 1723n 47.1667 1723.5n 47.25
+ 1724n 47.3333 1724.5n 47.4167 1725n 47.5 1725.5n 47.5833 1726n 47.6667 1726.5n 47.75 1727n 47.8333 1727.5n 47.9167
+ 1728n 48 1758n 48 1758.5n 48.0833 1759n 48.1667 1759.5n 48.25 1760n 48.3333 1760.5n 48.4167 1761n 48.5
+ 1761.5n 48.5833 1762n 48.6667 1762.5n 48.75 1763n 48.8333 1763.5n 48.9167 1764n 49 1794n 49 1794.5n 49.0833
+ 1795n 49.1667 1795.5n 49.25 1796n 49.3333 1796.5n 49.4167 1797n 49.5 1797.5n 49.5833 1798n 49.6667 1798.5n 49.75
+ 1799n 49.8333 1799.5n 49.9167 1800n 50 1830n 50 1830.5n 50.0833 1831n 50.1667 1831.5n 50.25 1832n 50.3333
+ 1832.5n 50.4167 1833n 50.5 1833.5n 50.5833 1834n 50.6667 1834.5n 50.75 1835n 50.8333 1835.5n 50.9167 1836n 51
+ 1866n 51 1866.5n 51.0833 1867n 51.1667 1867.5n 51.25 1868n 51.3333 1868.5n 51.4167 1869n 51.5 1869.5n 51.5833
+ 1870n 51.6667 1870.5n 51.75 1871n 51.8333 1871.5n 51.9167 1872n 52 1902n 52 1902.5n 52.0833 1903n 52.1667
+ 1903.5n 52.25 1904n 52.3333 1904.5n 52.4167 1905n 52.5 1905.5n 52.5833 1906n 52.6667 1906.5n 52.75 1907n 52.8333
+ 1907.5n 52.9167 1908n 53 1938n 53 1938.5n 53.0833 1939n 53.1667 1939.5n 53.25 1940n 53.3333 1940.5n 53.4167
+ 1941n 53.5 1941.5n 53.5833 1942n 53.6667 1942.5n 53.75 1943n 53.8333 1943.5n 53.9167 1944n 54 1974n 54
+ 1974.5n 54.0833 1975n 54.1667 1975.5n 54.25 1976n 54.3333 1976.5n 54.4167 1977n 54.5 1977.5n 54.5833 1978n 54.6667
+ 1978.5n 54.75 1979n 54.8333 1979.5n 54.9167 1980n 55 2010n 55 2010.5n 55.0833 2011n 55.1667 2011.5n 55.25
+ 2012n 55.3333 2012.5n 55.4167 2013n 55.5 2013.5n 55.5833 2014n 55.6667 2014.5n 55.75 2015n 55.8333 2015.5n 55.9167
+ 2016n 56 2046n 56 2046.5n 56.0833 2047n 56.1667 2047.5n 56.25 2048n 56.3333 2048.5n 56.4167 2049n 56.5
+ 2049.5n 56.5833 2050n 56.6667 2050.5n 56.75 2051n 56.8333 2051.5n 56.9167 2052n 57 2082n 57 2082.5n 57.0833
+ 2083n 57.1667 2083.5n 57.25 2084n 57.3333 2084.5n 57.4167 2085n 57.5 2085.5n 57.5833 2086n 57.6667 2086.5n 57.75
+ 2087n 57.8333 2087.5n 57.9167 2088n 58 2118n 58 2118.5n 58.0833 2119n 58.1667 2119.5n 58.25 2120n 58.3333
+ 2120.5n 58.4167 2121n 58.5 2121.5n 58.5833 2122n 58.6667 2122.5n 58.75 2123n 58.8333 2123.5n 58.9167 2124n 59
+ 2154n 59 2154.5n 59.0833 2155n 59.1667 2155.5n 59.25 2156n 59.3333 2156.5n 59.4167 2157n 59.5 2157.5n 59.5833
+ 2158n 59.6667 2158.5n 59.75 2159n 59.8333 2159.5n 59.9167 2160n 60 2190n 60 2190.5n 60.0833 2191n 60.1667
+ 2191.5n 60.25 2192n 60.3333 2192.5n 60.4167 2193n 60.5 2193.5n 60.5833 2194n 60.6667 2194.5n 60.75 2195n 60.8333
+ 2195.5n 60.9167 2196n 61 2226n 61 2226.5n 61.0833 2227n 61.1667 2227.5n 61.25 2228n 61.3333 2228.5n 61.4167
+ 2229n 61.5 2229.5n 61.5833 2230n 61.6667 2230.5n 61.75 2231n 61.8333 2231.5n 61.9167 2232n 62 2262n 62
+ 2262.5n 62.0833 2263n 62.1667 2263.5n 62.25 2264n 62.3333 2264.5n 62.4167 2265n 62.5 2265.5n 62.5833 2266n 62.6667
+ 2266.5n 62.75 2267n 62.8333 2267.5n 62.9167 2268n 63)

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
  tran 0.1n 2304n 0 1n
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
