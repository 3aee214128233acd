# Pailine build, tests and benches
PYTHON ?= python3
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup check test signoff eye clean

all: setup stim probes

include mk/logic.mk
include mk/layout.mk

# TOOLS
setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# TESTS
test: all
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# EYE
eye: all
	signoff sim signoff/pailine.toml eye --corner tt --samples 0 --out build/eye/pam4 -j 1
	signoff sim signoff/pailine.toml eye8 --corner tt --samples 0 --out build/eye/pam8 -j 1
	$(VENV)/bin/python benches/post/eye.py build/eye/pam4/spec/eye/tt build/eye/pam8/spec/eye8/tt build/eye/eye.png

clean:
	rm -rf build
