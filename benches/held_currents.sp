held_currents: operating point of one cell with every lane held high, for the wire current table
.include $ROOT/circuits/dac_cell.sp
.include $ROOT/circuits/bias.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 100u
xbias vdd 0 iref vtail vcg vcas vbn bias

* CLOCK AT ITS COMMON MODE
* The coupling MIMs hold the pair's gates at vgate, so the pair splits its tail, which
* is the average of a running clock.
rclockp clkp 0 50
rclockn clkn 0 50

* LANES HELD AT 1
* The other code is the mirror image of this one.
vlane16p d16p vdd 0
vlane16n d16n vdd -0.3
vlane4p d4p vdd 0
vlane4n d4n vdd -0.3
vlane1p d1p vdd 0
vlane1n d1n vdd -0.3

* CELL AND LOADS
* Each tap sees the back-terminated line at DC, 25 ohm to VDD.
xcell vdd 0 clkp clkn d16p d16n d4p d4n d1p d1n tapp tapn vtail vcg vcas vbn dac_cell
rtapp tapp vdd 25
rtapn tapn vdd 25

* INITIAL GUESS
* The clock_retimer bench's nodesets, which keep the HBT thermal nodes away from NaN.
.nodeset v(vbn)={1.02 - 0.3 * (vdd - 3.3)} v(vtail)=0.58 v(vcg)=1.40 v(vcas)=2.70
+ v(xcell.ckp)={1.5 * vdd - 2.77} v(xcell.ckn)={1.5 * vdd - 2.77}
+ v(xcell.xclock.vcascode)={0.821 * vdd} v(xcell.xclock.vgate)={0.498 * vdd}
+ v(xcell.xclock.source)={0.99 + 0.2 * (3.465 - vdd)}
+ v(xcell.xclock.loadp)={vdd - 0.2} v(xcell.xclock.loadn)={vdd - 0.2}
+ v(xcell.xclock.drainp)={1.142 * vdd - 1.968} v(xcell.xclock.drainn)={1.142 * vdd - 1.968}

.options savecurrents

.control
op
print all > held_currents.txt
* MOS CURRENTS
* savecurrents leaves out the OSDI devices, so their drain currents are printed by name.
print @n.xcell.xclock.xpairp.nsg13_lv_nmos[ids] @n.xcell.xclock.xpairn.nsg13_lv_nmos[ids] @n.xcell.xclock.xtail.nsg13_hv_nmos[ids] @n.xcell.xclock.xsinkp.nsg13_hv_nmos[ids] @n.xcell.xclock.xsinkn.nsg13_hv_nmos[ids] >> held_currents.txt
print @n.xcell.xret16.xmastertail.nsg13_hv_nmos[ids] @n.xcell.xret16.xslavetail.nsg13_hv_nmos[ids] >> held_currents.txt
print @n.xcell.xdrv16.xsourceinp.nsg13_hv_nmos[ids] @n.xcell.xdrv16.xsourceinn.nsg13_hv_nmos[ids] @n.xcell.xdrv16.xsourcetail.nsg13_hv_nmos[ids] @n.xcell.xdrv16.xsourceoutp.nsg13_hv_nmos[ids] @n.xcell.xdrv16.xsourceoutn.nsg13_hv_nmos[ids] >> held_currents.txt
print @n.xcell.xdrv4.xsourceinp.nsg13_hv_nmos[ids] @n.xcell.xdrv4.xsourceinn.nsg13_hv_nmos[ids] @n.xcell.xdrv4.xsourcetail.nsg13_hv_nmos[ids] @n.xcell.xdrv4.xsourceoutp.nsg13_hv_nmos[ids] @n.xcell.xdrv4.xsourceoutn.nsg13_hv_nmos[ids] >> held_currents.txt
print @n.xcell.xdrv1.xsourceinp.nsg13_hv_nmos[ids] @n.xcell.xdrv1.xsourceinn.nsg13_hv_nmos[ids] @n.xcell.xdrv1.xsourcetail.nsg13_hv_nmos[ids] @n.xcell.xdrv1.xsourceoutp.nsg13_hv_nmos[ids] @n.xcell.xdrv1.xsourceoutn.nsg13_hv_nmos[ids] >> held_currents.txt
let cell_supply_ma = -i(vdd) * 1e3
print cell_supply_ma
.endc
.end
