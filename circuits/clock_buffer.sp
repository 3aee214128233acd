.subckt clock_buffer vdd vss clkinp clkinn clkp clkn vbn

* BIAS DIVIDER
* The gates sit at half the supply so that the common source stays near 0.9 V,
* which keeps the pair's drain-source voltage under 1.32 V at 3.465 V.
xrbias1 vdd vcascode vss rppd w=1u l=12u             ; cascode base at 0.82 VDD, pair VDS under 1.2 V
xrbias2 vcascode vgate vss rppd w=1u l=23.3u
xrbias3 vgate vss vss rppd w=1u l=31.6u              ; 0.2 mA in all
xcbias1 vcascode vdd cap_cmim w=20u l=20u           ; 600 fF, follows supply steps
xcbias2 vgate vss cap_cmim w=20u l=20u

* INPUT COUPLING
xcouplep clkinp gatep cap_cmim w=13u l=13u           ; 250 fF, well above the gate
xcouplen clkinn gaten cap_cmim w=13u l=13u
xrgatep gatep vgate vss rppd w=2u l=1.8u             ; 260 ohm, R C near 75 ps
xrgaten gaten vgate vss rppd w=2u l=1.8u

* PAIR AND CASCODES
xpairp drainp gatep source vss sg13_lv_nmos w=30u l=0.13u ng=12   ; steers fully on 0.8 Vppd
xpairn drainn gaten source vss sg13_lv_nmos w=30u l=0.13u ng=12
xtail source vbn vss vss sg13_hv_nmos w=250u l=0.5u ng=25    ; 5 mA
xcascodep loadn vcascode drainp vss npn13G2 Nx=1 m=2          ; 2.5 mA an emitter
xcascoden loadp vcascode drainn vss npn13G2 Nx=1 m=2

* LOADS
xloadp vdd loadp vss rppd w=6u l=1.8u                ; 85 ohm, 0.42 V swing
xloadn vdd loadn vss rppd w=6u l=1.8u

* OUTPUT FOLLOWERS
xfollowerp vdd loadp clkp vss npn13G2 Nx=1 m=2       ; 1.5 mA an emitter
xfollowern vdd loadn clkn vss npn13G2 Nx=1 m=2
xsinkp clkp vbn vss vss sg13_hv_nmos w=150u l=0.5u ng=20     ; 3 mA
xsinkn clkn vbn vss vss sg13_hv_nmos w=150u l=0.5u ng=20

.ends clock_buffer
