Pailine PAM-4 eye on PRBS7 at 16 GBd
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+eye"] delay=1p
.include $ROOT/benches/drive.inc
.include $ROOT/benches/whole.inc

.control
tran 1p 16.7n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp)-v(outn)
rusage totalcputime
.endc
.end
