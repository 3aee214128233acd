Pailine start-up with the reference current arriving late
.include $ROOT/circuits/pailine.sp
* Looser than the configuration's 1e-4: at 1e-3 no figure moved by 1% of its margin (design notes)
.options reltol=1e-3

* SUPPLY AND LATE REFERENCE
vdd vdd 0 pwl(0 0 100n 3.465)
iref vdd iref pwl(0 0 300n 0 310n 100u)

* CLOCKS HELD AT COMMON MODE
rck1p clk1p 0 50
rck1n clk1n 0 50
rck2p clk2p 0 50
rck2n clk2n 0 50
rck3p clk3p 0 50
rck3n clk3n 0 50

* LANES AT CODE 0
* The low lane level follows the ramping supply so that no input sits above it.
blow lanelow 0 v=max(v(vdd)-0.3, 0)
r16_1p d16_1p lanelow 50
r16_1n d16_1n vdd 50
r4_1p d4_1p lanelow 50
r4_1n d4_1n vdd 50
r1_1p d1_1p lanelow 50
r1_1n d1_1n vdd 50
r16_2p d16_2p lanelow 50
r16_2n d16_2n vdd 50
r4_2p d4_2p lanelow 50
r4_2n d4_2n vdd 50
r1_2p d1_2p lanelow 50
r1_2n d1_2n vdd 50
r16_3p d16_3p lanelow 50
r16_3n d16_3n vdd 50
r4_3p d4_3p lanelow 50
r4_3n d4_3n vdd 50
r1_3p d1_3p lanelow 50
r1_3n d1_3n vdd 50

* DAC AND LOADS
xdut vdd 0 iref clk1p clk1n clk2p clk2n clk3p clk3n
+ d16_1p d16_1n d4_1p d4_1n d1_1p d1_1n
+ d16_2p d16_2n d4_2p d4_2n d1_2p d1_2n
+ d16_3p d16_3n d4_3p d4_3n d1_3p d1_3n
+ outp outn pailine
rloadp outp vdd 50
rloadn outn vdd 50
.save v(outp) v(outn) i(vdd) v(xdut.vbn) v(xdut.vtail) v(xdut.vcg) v(xdut.vcas)

.control
tran 0.1n 800n

* END STATE CHECK
* The run powers up from 0 V, so the bias is read at the end. At ff_hot the bias and the
* supply current take about 400 ns after iref arrives to settle.
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let bias_vbn_v = 0
let bias_vtail_v = 0
let bias_vcg_v = 0
let bias_vcas_v = 0
meas tran finished max time > /dev/null
meas tran bias_vbn_v find v(xdut.vbn) at=800n > /dev/null
meas tran bias_vtail_v find v(xdut.vtail) at=800n > /dev/null
meas tran bias_vcg_v find v(xdut.vcg) at=800n > /dev/null
meas tran bias_vcas_v find v(xdut.vcas) at=800n > /dev/null
if finished < 799.9n or not (bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "startup: the analysis failed"
  quit 1
end
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v

meas tran supply_a avg i(vdd) from=790n to=800n > /dev/null
let supply_end_ma = -supply_a * 1e3
print supply_end_ma
rusage totalcputime
.endc
.include $ROOT/build/probes/startup.inc
.end
