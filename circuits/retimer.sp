.subckt retimer vdd vss dp dn clkp clkn qp qn vbn

* The bleed resistors keep the idle pair of each latch near 0.2 mA, so its
* emitters can't float up and pull its VCE under 0.45 V at ff_hot. The master's
* data pair sits on the lanes, whose high level may be 100 mV above VDD. Its
* single emitters and 250 ohm bleed raise its Vbe in both phases by about 20 mV
* each, which keeps its VCE at 0.45 V there.

* MASTER, TRANSPARENT WHILE CLOCK LOW
xmasterloadp vdd masterp vss rppd w=3u l=0.75u       ; 84 ohm, 0.21 V swing
xmasterloadn vdd mastern vss rppd w=3u l=0.75u
xmasterdatap mastern dp masterdata vss npn13G2 Nx=1 m=1      ; 2 mA an emitter
xmasterdatan masterp dn masterdata vss npn13G2 Nx=1 m=1
xmasterlatchp mastern masterp masterlatch vss npn13G2 Nx=1 m=2    ; 1 mA an emitter
xmasterlatchn masterp mastern masterlatch vss npn13G2 Nx=1 m=2
xmasterclockn masterdata clkn mastertail vss npn13G2 Nx=1    ; VCE near 0.9 V, no saturation risk
xmasterclockp masterlatch clkp mastertail vss npn13G2 Nx=1
xmastertail mastertail vbn vss vss sg13_hv_nmos w=100u l=0.5u ng=10    ; 2 mA
xmasterbleed masterdata masterlatch vss rppd w=1u l=0.7u                 ; 250 ohm bleed

* SLAVE, TRANSPARENT WHILE CLOCK HIGH
xslaveloadp vdd qp vss rppd w=3u l=0.75u
xslaveloadn vdd qn vss rppd w=3u l=0.75u
xslavedatap qn masterp slavedata vss npn13G2 Nx=1 m=2
xslavedatan qp mastern slavedata vss npn13G2 Nx=1 m=2
xslavelatchp qn qp slavelatch vss npn13G2 Nx=1 m=2
xslavelatchn qp qn slavelatch vss npn13G2 Nx=1 m=2
xslaveclockp slavedata clkp slavetail vss npn13G2 Nx=1
xslaveclockn slavelatch clkn slavetail vss npn13G2 Nx=1
xslavetail slavetail vbn vss vss sg13_hv_nmos w=100u l=0.5u ng=10
xslavebleed slavedata slavelatch vss rppd w=1u l=1.66u

.ends retimer
