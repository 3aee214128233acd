Pailine PAM-4 on PRBS7 at 16 GBd
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+pam4"] delay=1p
.include $ROOT/benches/drive.inc
.include $ROOT/benches/whole.inc

.control
tran 1p 4.7n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp)-v(outn)
rusage totalcputime
.endc
.include $ROOT/build/probes/pam4.inc
.end
