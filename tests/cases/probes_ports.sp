.subckt inner a b vss
xq1 a b e1 vss npn13G2 Nx=1
.ends inner

.subckt middle p q vss
xa p q inner
.ends middle
