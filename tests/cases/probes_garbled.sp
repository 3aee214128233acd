.subckt broken a b vss
xq1 a b e1 vss npn13G2 Nx=1
