# GUNSAR build and checks

CONFIG  := signoff/gunsar.toml
ENGINE  := build/engine/gunsar_engine.vvp
RTL     := rtl/gunsar_engine.sv rtl/gunsar_engine_cosim.sv
CORNER  ?= typical

.PHONY: all engine run check test pending plots review tracking cdac_settle comparator_step trim_steps clean

all: engine

# Compile the engine for co-simulation
engine: $(ENGINE)

$(ENGINE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Calibrate and convert at one corner, and print the codes
run: engine
	tclsh scripts/run.tcl $(CORNER)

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

clean:
	rm -rf build
