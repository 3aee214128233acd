linearity: static transfer of three cells over the 64 codes
.include $ROOT/benches/static.inc

* LOADS
rloadp outp vdd 50
rloadn outn vdd 50
.save v(outp) v(outn) v(code) v(vbn) v(vtail) v(vcg) v(vcas)

.control
dc vcode 0 63 0.25
let transfer = v(outp) - v(outn)

* OPERATING POINT CHECK
* A failed sweep leaves these measures at zero, so the deck stops before any figure.
let last_code = 0
let largest = 0
let bias_vbn_v = 0
let bias_vtail_v = 0
let bias_vcg_v = 0
let bias_vcas_v = 0
meas dc last_code max v(code) > /dev/null
meas dc largest max abs(transfer) > /dev/null
meas dc bias_vbn_v find v(vbn) at=0 > /dev/null
meas dc bias_vtail_v find v(vtail) at=0 > /dev/null
meas dc bias_vcg_v find v(vcg) at=0 > /dev/null
meas dc bias_vcas_v find v(vcas) at=0 > /dev/null
if last_code < 62.99 or not (largest < 5 and bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "linearity: the sweep failed or stopped before code 63"
  quit 1
end
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v

* TRANSFER
let output = vector(64)
let index = 0
while index < 64
  let output[index] = transfer[4 * index]
  let index = index + 1
end
let codes = vector(64)
let lsb = (output[63] - output[0]) / 63
let dnl = (output[1,63] - output[0,62]) / lsb - 1
let inl = (output - output[0]) / lsb - codes
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let swing_dc_vppd = output[63] - output[0]

* The stress probes judge whole codes only, because points between codes are
* half-switched lanes.
let fraction = v(code) - floor(v(code) + 1e-6)
let oncode = fraction lt 1e-3

print dnl_lsb inl_lsb swing_dc_vppd
rusage totalcputime
.endc
.include $ROOT/build/probes/linearity.inc
.end
