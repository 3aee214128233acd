Pailine PAM-8 eye on PRBS7 at 16 GBd
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+eye8"] delay=1p
.include $ROOT/benches/drive.inc
.include $ROOT/benches/whole.inc

.control
tran 1p 8.65n

* OPERATING POINT CHECK
* A failed analysis leaves these measures at zero, so the deck stops before any figure.
let finished = 0
let bias_vbn_v = 0
let bias_vtail_v = 0
let bias_vcg_v = 0
let bias_vcas_v = 0
meas tran finished max time > /dev/null
meas tran bias_vbn_v find v(xdut.vbn) at=0 > /dev/null
meas tran bias_vtail_v find v(xdut.vtail) at=0 > /dev/null
meas tran bias_vcg_v find v(xdut.vcg) at=0 > /dev/null
meas tran bias_vcas_v find v(xdut.vcas) at=0 > /dev/null
if finished < 8.649n or not (bias_vbn_v > 0.5 and bias_vtail_v > 0.3 and bias_vcg_v > 0.8 and bias_vcas_v > 2)
  echo "eye8: the analysis failed"
  quit 1
end
print bias_vbn_v bias_vtail_v bias_vcg_v bias_vcas_v

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp)-v(outn)
rusage totalcputime
.endc
.end
