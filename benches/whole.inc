* Whole DAC at the corner's supply, with its far-end loads, for the transient decks
.include $ROOT/circuits/pailine.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref dc 100u

* DAC AND LOADS
* Each output returns to VDD through its 50 ohm load, as the port table requires.
xdut vdd 0 iref clk1p clk1n clk2p clk2n clk3p clk3n
+ d16_1p d16_1n d4_1p d4_1n d1_1p d1_1n
+ d16_2p d16_2n d4_2p d4_2n d1_2p d1_2n
+ d16_3p d16_3n d4_3p d4_3n d1_3p d1_3n
+ outp outn pailine
rloadp outp vdd 50
rloadn outn vdd 50
.save v(outp) v(outn) i(vdd) v(xdut.vbn) v(xdut.vtail) v(xdut.vcg) v(xdut.vcas)

* INITIAL GUESS
* Newton must start near the real operating point. From all nodes at 0 V the kit's HBT
* self-heating sends a thermal node to NaN a second time, which ngspice no longer repairs.
* The values follow the corner through vdd (0.96 to 1.09 V on vbn, for example).
.nodeset v(xdut.vbn)={1.02 - 0.3 * (vdd - 3.3)} v(xdut.vtail)=0.58 v(xdut.vcg)=1.40 v(xdut.vcas)={0.824 * vdd}
.nodeset v(xdut.xcell1.xclock.vcascode)={0.821 * vdd} v(xdut.xcell1.xclock.vgate)={0.498 * vdd} v(xdut.xcell1.xclock.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xdut.xcell1.xclock.loadp)={vdd - 0.2} v(xdut.xcell1.xclock.loadn)={vdd - 0.2}
+ v(xdut.xcell1.xclock.drainp)={1.142 * vdd - 1.968} v(xdut.xcell1.xclock.drainn)={1.142 * vdd - 1.968}
+ v(xdut.xcell1.ckp)={1.5 * vdd - 2.77} v(xdut.xcell1.ckn)={1.5 * vdd - 2.77}
.nodeset v(xdut.xcell2.xclock.vcascode)={0.821 * vdd} v(xdut.xcell2.xclock.vgate)={0.498 * vdd} v(xdut.xcell2.xclock.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xdut.xcell2.xclock.loadp)={vdd - 0.2} v(xdut.xcell2.xclock.loadn)={vdd - 0.2}
+ v(xdut.xcell2.xclock.drainp)={1.142 * vdd - 1.968} v(xdut.xcell2.xclock.drainn)={1.142 * vdd - 1.968}
+ v(xdut.xcell2.ckp)={1.5 * vdd - 2.77} v(xdut.xcell2.ckn)={1.5 * vdd - 2.77}
.nodeset v(xdut.xcell3.xclock.vcascode)={0.821 * vdd} v(xdut.xcell3.xclock.vgate)={0.498 * vdd} v(xdut.xcell3.xclock.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xdut.xcell3.xclock.loadp)={vdd - 0.2} v(xdut.xcell3.xclock.loadn)={vdd - 0.2}
+ v(xdut.xcell3.xclock.drainp)={1.142 * vdd - 1.968} v(xdut.xcell3.xclock.drainn)={1.142 * vdd - 1.968}
+ v(xdut.xcell3.ckp)={1.5 * vdd - 2.77} v(xdut.xcell3.ckn)={1.5 * vdd - 2.77}
