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

$(STATIC_CELLS): benches/static_cells.py benches/probes.py circuits/pailine.sp circuits/dac_cell.sp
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

# ENCODER BENCHES
# Both rebuild on every call, so that a patched copy is never judged by an old binary.
ENCODER := rtl/lane_map.sv rtl/encoder.sv
MODEL_SOURCE := model/pailine_model.sv
MODEL_IDEAL := tests/cases/model_ideal.txt
LOGIC_BENCH_DIR := build/logic/logic_bench
RESET_TEST_BINARY := build/logic/reset_test.vvp

.PHONY: logic_bench reset_test

logic_bench: benches/logic/logic_bench.sv $(ENCODER) $(MODEL_SOURCE) $(MODEL_IDEAL)
	rm -rf $(LOGIC_BENCH_DIR)
	mkdir -p $(LOGIC_BENCH_DIR)
	verilator --binary --timing --sched-zero-delay --timescale 1ps/100fs -j 2 --top-module logic_bench --Mdir $(LOGIC_BENCH_DIR) -o logic_bench \
	  $(filter %.sv,$^) > $(LOGIC_BENCH_DIR)/build.log 2>&1 || { cat $(LOGIC_BENCH_DIR)/build.log >&2; exit 1; }
	$(LOGIC_BENCH_DIR)/logic_bench +verilator+quiet +parameters=$(MODEL_IDEAL)

reset_test: benches/logic/reset_test.sv $(ENCODER)
	mkdir -p $(dir $(RESET_TEST_BINARY))
	iverilog -g2012 -Wall -Wno-timescale -o $(RESET_TEST_BINARY) -s reset_test $^
	vvp -n $(RESET_TEST_BINARY)
