* Spiral inductor of the output line. The kit has no inductor model, so the
* loss is given here: Q = 15 at 16 GHz from a shunt resistor, 0.5 ohm in series.
.subckt line_inductor a b l=375p
.param q=15 fq=16g rs=0.5
lcoil a mid {l}
rshunt a mid {q*2*3.14159265*fq*l}
rseries mid b {rs}
.ends line_inductor
