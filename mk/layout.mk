# LAYOUT
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-picture

BLOCKS := output_core retimer clock_buffer lane_driver_x16 lane_driver_x4 lane_driver_x1

all: layout

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd output=$@ -r $<

# One script draws every size, named by the file's suffix.
build/gds/lane_driver_x%.gds: layout/lane_driver.py layout/kit.py
	mkdir -p $(@D)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd size=$* -rd output=$@ -r $<

layout-picture: $(BLOCKS:%=doc/%.png)

doc/%.png: build/gds/%.gds layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd output=$@ -r layout/picture.py

# MERGED EXTRACTIONS
# The whole circuit simulates each drawn block from Magic's netlist with its parallel copies merged.
EXTRACT_CONFIG_output_core := signoff/output_core.toml
EXTRACT_CONFIG_retimer := signoff/retimer.toml
EXTRACT_CONFIG_clock_buffer := signoff/clock_buffer.toml
EXTRACT_CONFIG_lane_driver_x16 := signoff/lane_drivers.toml
EXTRACT_CONFIG_lane_driver_x4 := signoff/lane_drivers.toml
EXTRACT_CONFIG_lane_driver_x1 := signoff/lane_drivers.toml

.PHONY: merged
.SECONDARY: $(BLOCKS:%=build/extracted/%.spice)

all: merged

merged: $(BLOCKS:%=build/merged/%.spice)

# The configurations simulate the merged netlists, so Magic's is taken from a copy without them.
build/extracted/%.spice: build/gds/%.gds circuits/%.sp
	mkdir -p build/extracted/$*.config
	sed '/^extracted = /d' $(EXTRACT_CONFIG_$*) > build/extracted/$*.config/$*.toml
	signoff extract build/extracted/$*.config/$*.toml $* --out build/extracted/$*.config/log

build/merged/%.spice: build/extracted/%.spice benches/merge_devices.py benches/probes.py
	$(PYTHON) benches/merge_devices.py $< --out $@
