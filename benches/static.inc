* Bias, lane sources, three cells and the output line, for the static and small-signal decks
vdd vdd 0 {vdd}
iref vdd iref dc 100u

* LANE SOURCES
* Retimer levels through 50 ohm, decoded from the code as the lane map does.
* Between whole codes the lanes are blended linearly, so the code node can ramp from
* one code to the next. Newton fails too often when up to nine lanes flip in one step.
* The deck drives the code node (vcode).
.func count(code, weight) {floor((code + 0.5) / weight) - 4 * floor((code + 0.5) / (4 * weight))}
.func state(code, weight, outer) {outer * floor(count(code, weight) / 2) + (1 - outer) * (count(code, weight) - 2 * floor(count(code, weight) / 2))}
.func blend(code, weight, outer) {state(floor(code + 1e-6), weight, outer)
+ + (code - floor(code + 1e-6)) * (state(floor(code + 1e-6) + 1, weight, outer) - state(floor(code + 1e-6), weight, outer))}
.subckt lane_source code vdd inp inn weight=16 outer=1
bsourcep sourcep 0 v = v(vdd) - 0.3 * (1 - blend(v(code), weight, outer))
bsourcen sourcen 0 v = v(vdd) - 0.3 * blend(v(code), weight, outer)
rsourcep sourcep inp 50
rsourcen sourcen inn 50
.ends lane_source

* BIAS
xbias vdd 0 iref vtail vcg vcas vbn bias

* CELLS
* Lane sources, lane drivers and cores, wired as the top level wires its cells. Each lane
* source drives its top-level lane nets (d16_1p, ...), and a zero-volt source between each
* core and its tap reads that side's current.
.include $ROOT/build/static/cells.inc

* LINE
xline vdd 0 tap1p tap1n tap2p tap2n tap3p tap3n outp outn output_line
