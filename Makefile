# GUNSAR build and checks

CONFIG  := signoff/gunsar.toml
ENGINE  := build/engine/gunsar_engine.vvp
SEARCH  := build/engine/comparator_search.vvp
RTL     := rtl/gunsar_engine.sv rtl/gunsar_engine_cosim.sv
CORNER  ?= typical

.PHONY: all engine run check test pending plots review tracking cdac_settle comparator_step trim_steps clean

all: engine

# Compile the engine for co-simulation, alone and with the comparator bench's search
engine: $(ENGINE) $(SEARCH)

$(ENGINE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

$(SEARCH): $(RTL) benches/logic/comparator_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s comparator_search_cosim -o $@ $(RTL) benches/logic/comparator_search.sv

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

clean:
	rm -rf build
