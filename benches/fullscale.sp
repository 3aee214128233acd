Pailine full-scale holds at 16 GS/s
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+fullscale"] delay=1p
.include $ROOT/benches/drive.inc
.include $ROOT/benches/whole.inc

.control
tran 1p 1.7n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp)-v(outn)
meas tran supply_a avg i(vdd) from=0.5n to=1.5n > /dev/null
let power_mw = -supply_a * v(vdd)[0] * 1e3
print power_mw
print power_mw > power.txt
rusage totalcputime
.endc
.include $ROOT/build/probes/fullscale.inc
.end
