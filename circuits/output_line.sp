.subckt output_line vdd vss tap1p tap1n tap2p tap2n tap3p tap3n outp outn

* NEAR-END TERMINATIONS
* 50 ohm each, five short rppd segments of 20 um in series (up to 18 mA a side).
* Short segments put 35% of the resistance in the contacts, which have no corner, so
* R_T moves 6.5% over the corners instead of 9.6% and stays closer to the line's Z0.
xrt1p vdd rtp1 vss rppd w=10u l=0.5u m=2
xrt2p rtp1 rtp2 vss rppd w=10u l=0.5u m=2
xrt3p rtp2 rtp3 vss rppd w=10u l=0.5u m=2
xrt4p rtp3 rtp4 vss rppd w=10u l=0.5u m=2
xrt5p rtp4 endp vss rppd w=10u l=0.5u m=2
xrt1n vdd rtn1 vss rppd w=10u l=0.5u m=2
xrt2n rtn1 rtn2 vss rppd w=10u l=0.5u m=2
xrt3n rtn2 rtn3 vss rppd w=10u l=0.5u m=2
xrt4n rtn3 rtn4 vss rppd w=10u l=0.5u m=2
xrt5n rtn4 endn vss rppd w=10u l=0.5u m=2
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
* makes each tap 150 fF with the extracted cell's own 61 fF (outport, tt)
xc1p tap1p vss cap_cmim w=7.62u l=7.62u
xc2p tap2p vss cap_cmim w=7.62u l=7.62u
xc3p tap3p vss cap_cmim w=7.62u l=7.62u
xc1n tap1n vss cap_cmim w=7.62u l=7.62u
xc2n tap2n vss cap_cmim w=7.62u l=7.62u
xc3n tap3n vss cap_cmim w=7.62u l=7.62u

* OUTPUT PADS
cpadp outp vss 40f        ; pad and its ESD, estimated
cpadn outn vss 40f

.ends output_line
