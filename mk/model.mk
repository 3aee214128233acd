.PHONY: model

# TIMED MODEL
# A zero delay is real here (cell 1's switching, cell 3's wave), so the scheduler keeps #0.
MODEL_SOURCES := model/pailine_model.sv model/pailine_bench.sv rtl/lane_map.sv
MODEL_BINARY := build/model/pailine_bench

all: model

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary --timing --sched-zero-delay -Wall -Wno-DECLFILENAME -j 2 \
	  --top-module pailine_bench -Mdir build/model/obj -o pailine_bench $(MODEL_SOURCES) \
	  > build/model/verilator.log 2>&1 || (cat build/model/verilator.log; exit 1)
	cp build/model/obj/pailine_bench $@
