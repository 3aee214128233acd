# Pailine build, tests and benches
PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup check test signoff eye clean

all: setup stim static probes

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

# TOOLS
setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# TESTS
test: all
	$(VENV)/bin/python -m pytest -q tests

# pailine and the block configurations run side by side, with at most SIGNOFF_JOBS + BLOCK_JOBS
# ngspice runs at once. Each writes its own log, printed when all are done.
SIGNOFF_JOBS ?= 6
BLOCK_JOBS ?= 2
BLOCK_CONFIGS := $(filter-out signoff/pailine.toml,$(CONFIGS))
# The flow's own make and the faults' builds must not inherit -j and -k from make check.
SIGNOFF := env -u MAKEFLAGS -u MFLAGS signoff

signoff: all
	@mkdir -p build/logs; status=0; \
	$(SIGNOFF) run signoff/pailine.toml -j $(SIGNOFF_JOBS) > build/logs/pailine.log 2>&1 & pailine=$$!; \
	( status=0; for config in $(BLOCK_CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(BLOCK_JOBS) > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	  done; exit $$status ) & blocks=$$!; \
	wait $$pailine || status=1; wait $$blocks || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; exit $$status

# The tests take one or two cores beside the sign-off runs.
check: all
	$(MAKE) -k -j 2 test signoff

# EYE
# The two eye benches run side by side, one core each.
eye: all
	status=0; \
	signoff sim signoff/pailine.toml eye --corner tt --samples 0 --out build/eye/pam4 -j 1 & pam4=$$!; \
	signoff sim signoff/pailine.toml eye8 --corner tt --samples 0 --out build/eye/pam8 -j 1 & pam8=$$!; \
	wait $$pam4 || status=1; wait $$pam8 || status=1; exit $$status
	$(VENV)/bin/python benches/post/eye.py build/eye/pam4/spec/eye/tt build/eye/pam8/spec/eye8/tt build/eye/eye.png

clean:
	rm -rf build

# CROSSED CORNERS
# Outside CI. The four corners run side by side, each on CROSSED_JOBS cores.
CROSSED_CORNERS := slow_cold_high fast_hot_low fast_wcs_passives slow_bcs_passives
CROSSED_BENCHES := clock_retimer drive_check outport linearity startup fullscale
CROSSED_JOBS ?= 2
CROSSED_RUNS := $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_CORNERS)))

.PHONY: crossed
crossed: all
	rm -f $(CROSSED_RUNS)
	$(MAKE) -j 4 $(CROSSED_RUNS)
	$(VENV)/bin/python tools/crossed.py build/crossed --corners "$(CROSSED_CORNERS)" \
	  --benches "$(CROSSED_BENCHES)" --config benches/crossed/crossed.toml --out doc/crossed_corners.md

build/crossed/%.log:
	mkdir -p $(@D)
	echo "signoff sim benches/crossed/crossed.toml $(CROSSED_BENCHES) --corner $* --samples 0" > build/crossed/$*.cmd
	-signoff sim benches/crossed/crossed.toml $(CROSSED_BENCHES) --corner $* --samples 0 \
	  --out build/crossed/$* -j $(CROSSED_JOBS) > $@ 2>&1

# WIRE CURRENTS
.PHONY: currents
currents: all
	$(SIGNOFF) sim signoff/pailine.toml held_currents --corner ff_hot --samples 0 -j 1 --out build/currents
