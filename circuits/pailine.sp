.include dac_cell.sp

.subckt pailine vdd vss iref clk1p clk1n clk2p clk2n clk3p clk3n
+ d16_1p d16_1n d4_1p d4_1n d1_1p d1_1n
+ d16_2p d16_2n d4_2p d4_2n d1_2p d1_2n
+ d16_3p d16_3n d4_3p d4_3n d1_3p d1_3n
+ outp outn

* BIAS
xbias vdd vss iref vtail vcg vcas vbn bias
cvtail vtail vss 60f      ; bias lines along three cells, estimated
cvcg vcg vss 60f
cvcas vcas vss 60f
cvbn vbn vss 60f

* CELLS
xcell1 vdd vss clk1p clk1n d16_1p d16_1n d4_1p d4_1n d1_1p d1_1n tap1p tap1n vtail vcg vcas vbn dac_cell
xcell2 vdd vss clk2p clk2n d16_2p d16_2n d4_2p d4_2n d1_2p d1_2n tap2p tap2n vtail vcg vcas vbn dac_cell
xcell3 vdd vss clk3p clk3n d16_3p d16_3n d4_3p d4_3n d1_3p d1_3n tap3p tap3n vtail vcg vcas vbn dac_cell

* LINE
xline vdd vss tap1p tap1n tap2p tap2n tap3p tap3n outp outn output_line

.ends pailine
