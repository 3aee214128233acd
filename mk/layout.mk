# LAYOUT
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture

all: layout

layout: build/gds/output_core.gds build/gds/retimer.gds build/gds/clock_buffer.gds

build/gds/output_core.gds: layout/output_core.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd output=$@ -r $<

build/gds/retimer.gds: layout/retimer.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd output=$@ -r $<

build/gds/clock_buffer.gds: layout/clock_buffer.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd output=$@ -r $<

layout-picture: doc/output_core.png doc/retimer.png doc/clock_buffer.png

doc/output_core.png: build/gds/output_core.gds layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd output=$@ -r layout/picture.py

doc/retimer.png: build/gds/retimer.gds layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd output=$@ -r layout/picture.py

doc/clock_buffer.png: build/gds/clock_buffer.gds layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd output=$@ -r layout/picture.py
