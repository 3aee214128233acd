linearity: static transfer of three cells over the 64 codes
.include $ROOT/benches/static.inc

* CODE SWEEP
* Twelve points a code, as benches/static.inc schedules them; whole code c at points 12c and 12c + 1.
vsweep sweep 0 dc 0
bcode code 0 v = code_at(held(v(sweep)))
.options maxord=1
* Looser than the configuration's 1e-4: at 1e-3 no figure moved by 1% of its margin (design notes)
.options reltol=1e-3

* LOADS
rloadp outp vdd 50
rloadn outn vdd 50
.save v(outp) v(outn) v(code) v(vbn) v(vtail) v(vcg) v(vcas) i(vdd)
.save i(vsense1p) i(vsense1n) i(vsense2p) i(vsense2n) i(vsense3p) i(vsense3n)

.control
* ANALYSIS
* Every name of the check below is set first, so that a sweep that stops early quits there.
let finished = 0
let largest = 0
let bias_vbn_v = 0
let bias_vtail_v = 0
let bias_vcg_v = 0
let bias_vcas_v = 0
dc vsweep 0 757 1
let transfer = v(outp) - v(outn)
if length(transfer) ge 758
  let finished = abs(v(code)[757] - 63) lt 1e-6
end
let largest = vecmax(abs(transfer))
let bias_vbn_v = v(vbn)[0]
let bias_vtail_v = v(vtail)[0]
let bias_vcg_v = v(vcg)[0]
let bias_vcas_v = v(vcas)[0]

* Supply and core currents at code 0, for the power table
let supply_static_ma = -i(vdd)[0] * 1e3
let cores_ma = (i(vsense1p)[0] + i(vsense1n)[0] + i(vsense2p)[0] + i(vsense2n)[0] + i(vsense3p)[0] + i(vsense3n)[0]) * 1e3

* OPERATING POINT CHECK
if not (finished and largest < 5 and bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "linearity: the analysis failed"
  quit 1
end
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v

* TRANSFER
* Each whole code is read at the second point of its hold.
let output = vector(64)
let index = 0
while index < 64
  let output[index] = transfer[12 * index + 1]
  let index = index + 1
end
let codes = vector(64)
let lsb = (output[63] - output[0]) / 63
let dnl = (output[1,63] - output[0,62]) / lsb - 1
let inl = (output - output[0]) / lsb - codes
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let swing_dc_vppd = output[63] - output[0]

* The stress probes judge the whole codes.
let settled = (v(code) - floor(v(code) + 1e-6)) lt 1e-3

print dnl_lsb inl_lsb swing_dc_vppd
print supply_static_ma cores_ma

* LEVELS FOR THE DATASHEET
let index = 0
while index < 64
  let value = output[index]
  echo "level $&index $&value"
  let index = index + 1
end
rusage totalcputime
.endc
.include $ROOT/build/probes/linearity.inc
.end
