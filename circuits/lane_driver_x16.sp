.subckt lane_driver_x16 vdd vss inp inn outp outn vbn

* INPUT FOLLOWERS
xinputp vdd inp shiftp vss npn13G2 Nx=1 m=1
xinputn vdd inn shiftn vss npn13G2 Nx=1 m=1
xsourceinp shiftp vbn vss vss sg13_hv_nmos w=20u l=0.5u ng=2       ; 0.4 mA
xsourceinn shiftn vbn vss vss sg13_hv_nmos w=20u l=0.5u ng=2

* SWITCHING PAIR
xpairp loadn shiftp tail vss npn13G2 Nx=1 m=2                     ; 0.8 mA an emitter
xpairn loadp shiftn tail vss npn13G2 Nx=1 m=2
xsourcetail tail vbn vss vss sg13_hv_nmos w=80u l=0.5u ng=8       ; 1.6 mA
xloadp common loadp vss rppd w=2u l=1.42u                         ; 0.35 V swing
xloadn common loadn vss rppd w=2u l=1.42u

* Every collector current except the input followers' passes the common-mode
* resistor, so the output followers see VCE of Vbe to Vbe + 0.35 V.
xcommon vdd common vss rppd w=6u l=1.95u                          ; 0.5 V at 5.2 mA

* OUTPUT FOLLOWERS
xoutputp common loadp outp vss npn13G2 Nx=1 m=2                   ; 0.9 mA an emitter
xoutputn common loadn outn vss npn13G2 Nx=1 m=2
xsourceoutp outp vbn vss vss sg13_hv_nmos w=90u l=0.5u ng=9       ; 1.8 mA, slews the steering bases
xsourceoutn outn vbn vss vss sg13_hv_nmos w=90u l=0.5u ng=9

* EDGE SHAPING
* Stretches the load time constant by 9 ps, so the ringing of the line after an edge
* has died down at the eye centre. The 4 and 1 drivers get 12 ps, so that at a major
* carry their stages turn off no earlier than the 16 stage turns on.
xshape loadp loadn cap_cmim w=3.63u l=3.63u

.ends lane_driver_x16
