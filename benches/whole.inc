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
.save v(outp) v(outn) i(vdd)
