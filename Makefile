# GUNSAR build and checks

CONFIG  := signoff/gunsar.toml
ENGINE  := build/engine/gunsar_engine.vvp
RTL     := rtl/gunsar_engine.sv rtl/gunsar_engine_cosim.sv
CORNER  ?= typical

.PHONY: all engine run check test pending plots review tracking cdac_settle comparator_step trim_steps calibration bottom_float clean

all: engine

# Compile the engine for co-simulation
engine: $(ENGINE)

$(ENGINE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Calibrate and convert at one corner, and print the codes
run: engine
	signoff sim $(CONFIG) converter --corner $(CORNER)
	@grep -h "^codes" build/signoff/gunsar.sim.converter/spec/converter/$(CORNER)/post.log

# Own tests, then the whole sign-off
check: engine
	bash scripts/check.sh

test: engine
	tclsh tests/test_measure.tcl

pending:
	@cat signoff/pending

# Datasheet plots from the last whole sign-off run, with gnuplot
plots:
	tclsh scripts/plots.tcl

# Review runs, one bench at one corner each
review: tracking comparator_step trim_steps

tracking:
	signoff sim $(CONFIG) tracking --corner slow

cdac_settle:
	signoff sim $(CONFIG) cdac_settle --corner slow

comparator_step:
	signoff sim $(CONFIG) comparator_step --corner slow

trim_steps: engine
	for corner in typical slow fast; do signoff sim $(CONFIG) trim_steps --corner $$corner; done

# Calibrate alone and print the final trim code
calibration: engine
	signoff sim $(CONFIG) calibration --corner $(CORNER)
	@grep -h "^cal_done" build/signoff/gunsar.sim.calibration/spec/calibration/$(CORNER)/engine.log

# Lowest and highest bottom plates while they float, inputs at both ends
bottom_float: engine
	signoff sim $(CONFIG) bottom_float --corner fast

clean:
	rm -rf build
