PYTHON ?= python3

# STIMULUS
STIMULUS := build/stim/stimulus.vvp

.PHONY: stim static probes test-post

stim: $(STIMULUS)

$(STIMULUS): benches/stim/stimulus.sv rtl/lane_map.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s stimulus $^

# STATIC WIRING
# The static decks take their cell wiring from the top level, so a slip there shows in them too.
STATIC_CELLS := build/static/cells.inc

static: $(STATIC_CELLS)

$(STATIC_CELLS): benches/static_cells.py circuits/pailine.sp circuits/dac_cell.sp
	$(PYTHON) benches/static_cells.py --top circuits/pailine.sp --cell circuits/dac_cell.sp --out $@

# STRESS PROBES
# Every deck that includes build/probes/NAME.inc gets one made from its own top-level instances.
PROBE_DECKS := $(shell grep -l 'build/probes/' benches/*.sp 2>/dev/null)
PROBE_FILES := $(patsubst benches/%.sp,build/probes/%.inc,$(PROBE_DECKS))
CIRCUITS := $(wildcard circuits/*.sp circuits/*.lib)

probes: $(PROBE_FILES)

# The linearity staircase is judged at the end of each hold only.
PROBE_OPTIONS_linearity := --points settled --most 'followers=*.xoutput[pn]'
PROBE_OPTIONS_linearity += --most 'steering=*.xsteer*' --most 'cascodes=*.xcascode*'

build/probes/%.inc: benches/%.sp benches/probes.py $(CIRCUITS) $(wildcard benches/*.inc) $(STATIC_CELLS)
	$(PYTHON) benches/probes.py --deck $< --out $@ $(PROBE_OPTIONS_$*) $(CIRCUITS)

# SCRIPT TESTS
POST_TESTS := tests/test_lane_map.py tests/test_stimulus.py tests/test_probes.py tests/test_post.py
POST_TESTS += tests/test_static_cells.py

test-post:
	$(PYTHON) -m pytest -q $(POST_TESTS)
