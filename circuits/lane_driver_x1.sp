.subckt lane_driver_x1 vdd vss inp inn outp outn vbn

* INPUT FOLLOWERS
xinputp vdd inp shiftp vss npn13G2 Nx=1 m=1
xinputn vdd inn shiftn vss npn13G2 Nx=1 m=1
xsourceinp shiftp vbn vss vss sg13_hv_nmos w=10u l=0.5u ng=1      ; 0.2 mA
xsourceinn shiftn vbn vss vss sg13_hv_nmos w=10u l=0.5u ng=1

* SWITCHING PAIR
xpairp loadn shiftp tail vss npn13G2 Nx=1 m=1
xpairn loadp shiftn tail vss npn13G2 Nx=1 m=1
xsourcetail tail vbn vss vss sg13_hv_nmos w=30u l=0.5u ng=3       ; 0.6 mA
xloadp common loadp vss rppd w=1u l=1.99u                         ; 0.35 V swing
xloadn common loadn vss rppd w=1u l=1.99u

* Every collector current except the input followers' passes the common-mode
* resistor, so the output followers see VCE of Vbe to Vbe + 0.35 V.
xcommon vdd common vss rppd w=2u l=2.14u                          ; 0.5 V at 1.6 mA

* OUTPUT FOLLOWERS
xoutputp common loadp outp vss npn13G2 Nx=1 m=1
xoutputn common loadn outn vss npn13G2 Nx=1 m=1
xsourceoutp outp vbn vss vss sg13_hv_nmos w=25u l=0.5u ng=2       ; 0.5 mA
xsourceoutn outn vbn vss vss sg13_hv_nmos w=25u l=0.5u ng=2

* EDGE SHAPING
* Stretches the load time constant by 12 ps, 3 ps more than the 16 driver, so that at a
* major carry this stage turns off no earlier than the 16 stage turns on.
xshape loadp loadn cap_cmim w=2.62u l=2.62u

.ends lane_driver_x1
