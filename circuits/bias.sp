.subckt bias vdd vss iref vtail vcg vcas vbn

* CML TAIL BIAS
xreference iref iref vss vss sg13_hv_nmos w=5u l=0.5u            ; 20 uA/um at 100 uA
xfilter iref vbn vss rppd w=1u l=7.47u                           ; 2 kohm
xdecouplebn vbn vss cap_cmim w=20u l=20u

* PMOS MIRROR
* The level device drops the sink's drain to about the reference's VDS, so the
* two carry the same current.
xsink level vbn vss vss sg13_hv_nmos w=5u l=0.5u
xlevel mirror mirror level vss sg13_hv_nmos w=5u l=0.5u
xmirror mirror mirror vdd vdd sg13_hv_pmos w=40u l=1u ng=4
xsourcetail vtail mirror vdd vdd sg13_hv_pmos w=57.1u l=1u ng=6
xsourcecg vcg mirror vdd vdd sg13_hv_pmos w=40u l=1u ng=4

* UNIT GATE
* The replica's common-gate device runs in triode with about 0.25 V across it.
* It is wider than a 15 uA/um copy, so that its source lands on the same
* voltage as the unit drains under the saturated common-gate devices.
xreplicagate vtail vcg replica vss sg13_hv_nmos w=11.4u l=0.5u
xreplica replica vtail vss vss sg13_lv_nmos w=8u l=1u ng=2        ; two of the unit's eight fingers, 143 uA

* COMMON-GATE BIAS
xcgdiode vcg vcg shift vss sg13_hv_nmos w=6.67u l=0.5u           ; 15 uA/um, as the core
xshift shift vss vss rppd w=1u l=13.27u                          ; 0.35 V at 100 uA
xdecouplecg vcg vss cap_cmim w=20u l=20u

* IREF ABSENT
* Without iref the vtail and vcg nodes would float on leakage, so both are
* clamped low while vbn is low.
xpresence absent vbn vss vss sg13_hv_nmos w=5u l=0.5u
xpullup vdd absent vss rppd w=0.5u l=194u                        ; 100 kohm
xclamptail vtail absent vss vss sg13_hv_nmos w=1u l=0.5u
xclampcg vcg absent vss vss sg13_hv_nmos w=1u l=0.5u

* CASCODE BASE DIVIDER
* A resistor ratio across the supply, so vcas sits 0.176 VDD under it at every
* resistor corner. The contact resistance of the two strips shifts that by
* under 2 mV over the corners.
xdividertop vdd vcas vss rppd w=6u l=6.44u                       ; 290 ohm
xdividerbottom vcas vss vss rppd w=6u l=31.14u                   ; 1360 ohm, 2 mA in all
xdecouplecas vdd vcas cap_cmim w=30u l=30u

.ends bias
