probes test deck with resistor stand-ins for the kit devices
.param rtail = 9k
vtop top 0 2.0
vbase base 0 0.4
xtop top base 0 middle
xret top base 0 retimer

* STAND-INS
.subckt npn13g2 c b e s nx=1
rce c e 1k
.ends npn13g2
.subckt sg13_lv_nmos d g s b w=1u l=1u
rds d s 2k
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u
rds d s 1g
.ends sg13_lv_pmos
.subckt sg13_hv_nmos d g s b w=1u l=1u
rds d s {rtail}
.ends sg13_hv_nmos
.subckt rppd a b s w=1u l=1u
r a b 1k
.ends rppd

.control
tran 1n 4n
.endc
