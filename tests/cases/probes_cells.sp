.subckt inner a b vss
xq1 a b e1 vss npn13G2 Nx=1
xq2 a b e1 vss npn13G2 Nx=1           ; same pair as xq1
xm1 e1 b vss vss sg13_lv_nmos w=1u l=0.13u
xp1 e1 vss a a sg13_lv_pmos w=1u l=0.13u
.ends inner

.subckt middle p q
+ vss
xa p q vss inner
cwire p vss 1f                        ; wire load
.ends middle

.subckt retimer c b vss
xq1 c b
+ e1 vss npn13G2 Nx=1
xtail e1 b vss vss sg13_hv_nmos w = 1u l = 0.5u
xq2 c b e2 vss npn13G2 Nx=1
xload e2 vss vss rppd w=1u l=1u
.ends retimer
