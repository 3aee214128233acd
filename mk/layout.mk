# LAYOUT
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture

LANE_DRIVERS := build/gds/lane_driver_x16.gds build/gds/lane_driver_x4.gds build/gds/lane_driver_x1.gds

all: layout

layout: build/gds/output_core.gds $(LANE_DRIVERS)

build/gds/output_core.gds: layout/output_core.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd output=$@ -r $<

# One script draws every size, named by the file's suffix.
build/gds/lane_driver_x%.gds: layout/lane_driver.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd size=$* -rd output=$@ -r $<

layout-picture: doc/output_core.png doc/lane_driver_x16.png doc/lane_driver_x4.png doc/lane_driver_x1.png

doc/output_core.png: build/gds/output_core.gds layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd output=$@ -r layout/picture.py

doc/lane_driver_x%.png: build/gds/lane_driver_x%.gds layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd output=$@ -r layout/picture.py
