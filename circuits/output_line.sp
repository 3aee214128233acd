.subckt output_line vdd vss tap1p tap1n tap2p tap2n tap3p tap3n outp outn

* NEAR-END TERMINATIONS
* 50 ohm each, 3 parallel rppd strips of 12 um (up to 18 mA a side, 1.2 mA/um)
xrtp vdd endp vss rppd w=12u l=6.66u m=3
xrtn vdd endn vss rppd w=12u l=6.66u m=3
ctermp endp vss 12f       ; termination and its wiring, estimated
ctermn endn vss 12f

* SECTIONS, P SIDE
xl0p endp tap1p line_inductor l=187.5p
xl1p tap1p tap2p line_inductor l=375p
xl2p tap2p tap3p line_inductor l=375p
xl3p tap3p outp line_inductor l=187.5p

* SECTIONS, N SIDE
xl0n endn tap1n line_inductor l=187.5p
xl1n tap1n tap2n line_inductor l=375p
xl2n tap2n tap3n line_inductor l=375p
xl3n tap3n outn line_inductor l=187.5p

* TAP PADDING
* makes each tap 150 fF with the cell's own capacitance
xc1p tap1p vss cap_cmim w=8.26u l=8.26u
xc2p tap2p vss cap_cmim w=8.26u l=8.26u
xc3p tap3p vss cap_cmim w=8.26u l=8.26u
xc1n tap1n vss cap_cmim w=8.26u l=8.26u
xc2n tap2n vss cap_cmim w=8.26u l=8.26u
xc3n tap3n vss cap_cmim w=8.26u l=8.26u

* OUTPUT PADS
cpadp outp vss 40f        ; pad and its ESD, estimated
cpadn outn vss 40f

.ends output_line
