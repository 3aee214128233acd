* The cells of bench outport
* output_line
.subckt line_inductor a b l=375p
.param q=15 fq=16g rs=0.5
lcoil a mid {l}
rshunt a mid {q*2*3.14159265*fq*l}
rseries mid b {rs}
.ends line_inductor

.subckt output_line vdd vss tap1p tap1n tap2p tap2n tap3p tap3n outp outn
xrtp vdd endp vss rppd w=12u l=6.35u m=3
xrtn vdd endn vss rppd w=12u l=6.35u m=3
ctermp endp vss 12f
ctermn endn vss 12f
xl0p endp tap1p line_inductor l=187.5p
xl1p tap1p tap2p line_inductor l=375p
xl2p tap2p tap3p line_inductor l=375p
xl3p tap3p outp line_inductor l=187.5p
xl0n endn tap1n line_inductor l=187.5p
xl1n tap1n tap2n line_inductor l=375p
xl2n tap2n tap3n line_inductor l=375p
xl3n tap3n outn line_inductor l=187.5p
xc1p tap1p vss cap_cmim w=5.8u l=5.8u
xc2p tap2p vss cap_cmim w=5.8u l=5.8u
xc3p tap3p vss cap_cmim w=5.8u l=5.8u
xc1n tap1n vss cap_cmim w=5.8u l=5.8u
xc2n tap2n vss cap_cmim w=5.8u l=5.8u
xc3n tap3n vss cap_cmim w=5.8u l=5.8u
cpadp outp vss 40f
cpadn outn vss 40f
.ends output_line
