* Bias, lane sources, three cells and the output line, for the static and small-signal decks
vdd vdd 0 {vdd}
iref vdd iref dc 100u

* LANE SOURCES
* Retimer levels through 50 ohm, decoded from the code as the lane map does.
* Between whole codes the lanes are blended linearly, so the code node can ramp from
* one code to the next. Newton fails too often when up to nine lanes flip in one step.
* The deck drives the code node.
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

* CODE SCHEDULE
* The static decks sweep a source through code_at(held(sweep)). Each code steps to the next
* through 0.25, 0.375, 0.5, 0.625 and 0.75 of the way, where the lane drivers switch, and
* every step is held for two sweep points. The decks set maxord=1, which leaves ngspice three
* state vectors, and a DC point starts from device states two points old. Without the hold
* those states belong to the step before, and at 0 C most points fell back to gmin stepping.
* Without the eighth-code steps the HBTs' self-heating diverged at some steps at 85 C.
.func held(sweep) {floor(sweep / 2 + 1e-3)}
.func code_at(step) {floor(step / 6 + 1e-3) + 0.125 * (step - 6 * floor(step / 6 + 1e-3) + 1) * u(step - 6 * floor(step / 6 + 1e-3) - 0.5)}

* BIAS
xbias vdd 0 iref vtail vcg vcas vbn bias

* CELLS
* Lane sources, lane drivers and cores, wired as the top level wires its cells. Each lane
* source drives its top-level lane nets (d16_1p, ...), and a zero-volt source between each
* core and its tap reads that side's current.
.include $ROOT/build/static/cells.inc

* LINE
xline vdd 0 tap1p tap1n tap2p tap2n tap3p tap3n outp outn output_line
