.subckt lane_driver_x4 vdd vss inp inn outp outn vbn

* INPUT FOLLOWERS
xinputp vdd inp shiftp vss npn13G2 Nx=1 m=1
xinputn vdd inn shiftn vss npn13G2 Nx=1 m=1
xsourceinp shiftp vbn vss vss sg13_hv_nmos w=12.5u l=0.5u ng=1    ; 0.25 mA
xsourceinn shiftn vbn vss vss sg13_hv_nmos w=12.5u l=0.5u ng=1

* SWITCHING PAIR
xpairp loadn shiftp tail vss npn13G2 Nx=1 m=1
xpairn loadp shiftn tail vss npn13G2 Nx=1 m=1
xsourcetail tail vbn vss vss sg13_hv_nmos w=40u l=0.5u ng=4       ; 0.8 mA
xloadp common loadp vss rppd w=1u l=1.42u                         ; 0.35 V swing
xloadn common loadn vss rppd w=1u l=1.42u

* Every collector current except the input followers' passes the common-mode
* resistor, so the output followers see VCE of Vbe to Vbe + 0.35 V.
xcommon vdd common vss rppd w=3u l=2.04u                          ; 0.5 V at 2.5 mA

* OUTPUT FOLLOWERS
xoutputp common loadp outp vss npn13G2 Nx=1 m=1
xoutputn common loadn outn vss npn13G2 Nx=1 m=1
xsourceoutp outp vbn vss vss sg13_hv_nmos w=42.5u l=0.5u ng=4     ; 0.85 mA
xsourceoutn outn vbn vss vss sg13_hv_nmos w=42.5u l=0.5u ng=4

* EDGE SHAPING
* Stretches the load time constant by 12 ps, 3 ps more than the 16 driver, so that at a
* major carry this stage turns off no earlier than the 16 stage turns on.
xshape loadp loadn cap_cmim w=3.07u l=3.07u

.ends lane_driver_x4
