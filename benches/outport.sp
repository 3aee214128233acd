outport: termination check
xline vdd 0 t1p t1n t2p t2n t3p t3n outp outn output_line
vdd vdd 0 {vdd}
rlp outp vdd 50
rln outn vdd 50
itest vdd t1p dc 10m
.control
op
let rterm = (v(vdd) - v(t1p)) / 10m
print rterm
.endc
.end
