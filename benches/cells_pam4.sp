Pailine lane drivers, output cores and line on PRBS7 PAM-4 at 16 GBd, without clocks or retimers
.model stim d_cosim simulation="ivlng" sim_args=["$ROOT/build/stim/stimulus.vvp" "+pam4"] delay=1p
.include $ROOT/benches/drive.inc

* The lanes reach the lane drivers straight from the bench's CML bridges, so this deck
* shows the settling of the analog path alone in about a tenth of the pam4 bench's time.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref dc 100u
xbias vdd 0 iref vtail vcg vcas vbn bias
cvtail vtail 0 60f
cvcg vcg 0 60f
cvcas vcas 0 60f
cvbn vbn 0 60f

* CELL 1
cq16_1p d16_1p 0 5.7f
cq16_1n d16_1n 0 5.7f
cq4_1p d4_1p 0 4.9f
cq4_1n d4_1n 0 5.2f
cq1_1p d1_1p 0 4.9f
cq1_1n d1_1n 0 5.2f
xdrive16_1 vdd 0 d16_1p d16_1n s16_1p s16_1n vbn lane_driver_x16
xdrive4_1 vdd 0 d4_1p d4_1n s4_1p s4_1n vbn lane_driver_x4
xdrive1_1 vdd 0 d1_1p d1_1n s1_1p s1_1n vbn lane_driver_x1
cs16_1p s16_1p 0 6.8f
cs16_1n s16_1n 0 7.5f
cs4_1p s4_1p 0 12.6f
cs4_1n s4_1n 0 13.2f
cs1_1p s1_1p 0 13.0f
cs1_1n s1_1n 0 14.2f
xcore1 tap1p tap1n s16_1p s16_1n s4_1p s4_1n s1_1p s1_1n vcas vcg vtail 0 output_core

* CELL 2
cq16_2p d16_2p 0 5.7f
cq16_2n d16_2n 0 5.7f
cq4_2p d4_2p 0 4.9f
cq4_2n d4_2n 0 5.2f
cq1_2p d1_2p 0 4.9f
cq1_2n d1_2n 0 5.2f
xdrive16_2 vdd 0 d16_2p d16_2n s16_2p s16_2n vbn lane_driver_x16
xdrive4_2 vdd 0 d4_2p d4_2n s4_2p s4_2n vbn lane_driver_x4
xdrive1_2 vdd 0 d1_2p d1_2n s1_2p s1_2n vbn lane_driver_x1
cs16_2p s16_2p 0 6.8f
cs16_2n s16_2n 0 7.5f
cs4_2p s4_2p 0 12.6f
cs4_2n s4_2n 0 13.2f
cs1_2p s1_2p 0 13.0f
cs1_2n s1_2n 0 14.2f
xcore2 tap2p tap2n s16_2p s16_2n s4_2p s4_2n s1_2p s1_2n vcas vcg vtail 0 output_core

* CELL 3
cq16_3p d16_3p 0 5.7f
cq16_3n d16_3n 0 5.7f
cq4_3p d4_3p 0 4.9f
cq4_3n d4_3n 0 5.2f
cq1_3p d1_3p 0 4.9f
cq1_3n d1_3n 0 5.2f
xdrive16_3 vdd 0 d16_3p d16_3n s16_3p s16_3n vbn lane_driver_x16
xdrive4_3 vdd 0 d4_3p d4_3n s4_3p s4_3n vbn lane_driver_x4
xdrive1_3 vdd 0 d1_3p d1_3n s1_3p s1_3n vbn lane_driver_x1
cs16_3p s16_3p 0 6.8f
cs16_3n s16_3n 0 7.5f
cs4_3p s4_3p 0 12.6f
cs4_3n s4_3n 0 13.2f
cs1_3p s1_3p 0 13.0f
cs1_3n s1_3n 0 14.2f
xcore3 tap3p tap3n s16_3p s16_3n s4_3p s4_3n s1_3p s1_3n vcas vcg vtail 0 output_core

* LINE AND LOADS
xline vdd 0 tap1p tap1n tap2p tap2n tap3p tap3n outp outn output_line
rloadp outp vdd 50
rloadn outn vdd 50
.nodeset v(vbn)=1.02 v(vtail)=0.58 v(vcg)=1.40 v(vcas)=2.70
.save v(outp) v(outn)

.control
tran 1p 4.7n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(outp)-v(outn)
rusage totalcputime
.endc
.end
