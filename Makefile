# GUNSAR build and checks

CONFIG  := signoff/gunsar.toml
ENGINE  := build/engine/gunsar_engine.vvp
SEARCH  := build/engine/comparator_search.vvp
RTL     := rtl/gunsar_engine.sv rtl/gunsar_engine_cosim.sv
CORNER  ?= typical
RUN     ?= build/signoff/gunsar/spec
PLOTS   ?=

.PHONY: all engine layout picture run model check test logic flow pending plots review tracking cdac_settle comparator_step trim_steps calibration bottom_float wake request start_up power_up split_supply sine_record clean

all: engine

# Compile the engine for co-simulation, alone and with the comparator bench's search
engine: $(ENGINE) $(SEARCH)

$(ENGINE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

# Draw every analog leaf and write its GDS
LEAVES  := gunsar_cdac gunsar_cdac_drive gunsar_comparator gunsar_trim gunsar_bias
LAYOUTS := $(LEAVES:%=build/gds/%.gds)
REDUCED := build/reduced/gunsar_trim.spice build/reduced/gunsar_cdac_drive.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS) $(REDUCED)

# Start each leaf from an empty folder, since Magic would load and paint over its saved cells
build/gds/%.gds: layout/%.tcl
	rm -rf build/mag/$* && mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/$*.layout.log 2>&1 || { tail -20 build/$*.layout.log; exit 1; }
	@grep -q "wrote build/gds/$*.gds" build/$*.layout.log || { tail -20 build/$*.layout.log; exit 1; }
	@grep "units assigned\|block bounding box" build/$*.layout.log || true

# Drop the capacitors under 0.1 fF and the shorted dummies from Magic's extraction of the trim DAC
# and the drivers, which the configurations simulate. Empty the configuration's names of these
# netlists, since signoff extract would copy them back in place of Magic's own
build/reduced/%.spice: build/gds/%.gds spice/%.spice scripts/reduce_extraction.tcl
	signoff extract $(CONFIG) $* --to build/magic -D trim_extracted= -D drive_extracted=
	tclsh scripts/reduce_extraction.tcl build/magic/$*.spice $@ 0.1

# Every leaf shares the vias and the grid
$(LAYOUTS): layout/gunsar_layout.tcl

# The drivers check their outputs against the drawn DAC's gate wires
build/gds/gunsar_cdac_drive.gds: build/gds/gunsar_cdac.gds

# The trim layout reads its devices from the netlist
build/gds/gunsar_trim.gds: spice/gunsar_trim.spice

# Picture of the drawn DAC for the documents, with KLayout
picture: build/gds/gunsar_cdac.gds
	$(PYTHON_EXE) scripts/layout_png.py build/gds/gunsar_cdac.gds doc/img/cdac_layout.png 1200

$(SEARCH): $(RTL) benches/logic/comparator_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s comparator_search_cosim -o $@ $(RTL) benches/logic/comparator_search.sv

# Calibrate and convert at one corner, and print the codes
run: engine layout
	tclsh scripts/run.tcl $(CORNER)

# Block simulations and the real-number model at one corner, every mismatch sample of its rows
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) -j 2

# Own tests, then the whole sign-off
check: engine layout
	bash scripts/check.sh

# Fail on a failed case too, since tcltest exits 0 after one
test: engine
	for test_file in tests/test_*.tcl; do tclsh $$test_file 2>&1 | tee build/test.log; grep -q "Failed[[:space:]]*0$$" build/test.log || exit 1; done

# Engine reset test and model testbench in Icarus
logic:
	tclsh scripts/logic_bench.tcl

# Engine through the stock OpenROAD flow, timed at slow and fast
flow:
	tclsh scripts/flow.tcl

pending:
	@cat signoff/pending

# Draw the datasheet plots from a whole sign-off run, with gnuplot
plots:
	tclsh scripts/plots.tcl $(RUN) $(PLOTS)

# Review runs, one bench at one corner each
review: tracking comparator_step trim_steps

tracking: layout
	signoff sim $(CONFIG) tracking --corner slow

cdac_settle: layout
	signoff sim $(CONFIG) cdac_settle --corner slow

comparator_step:
	signoff sim $(CONFIG) comparator_step --corner slow

trim_steps: engine
	for corner in typical slow fast; do signoff sim $(CONFIG) trim_steps --corner $$corner; done

# Calibrate alone and print the final trim code
calibration: engine layout
	signoff sim $(CONFIG) calibration --corner $(CORNER)
	@grep -h "^cal_done" build/signoff/gunsar.sim.calibration/spec/calibration/$(CORNER)/engine.log

# Lowest and highest bottom plates while they float, inputs at both ends
bottom_float: engine layout
	signoff sim $(CONFIG) bottom_float --corner fast

# Offset shift and currents one clock after a wake from standby, at the corner that sets the wake
wake:
	signoff sim $(CONFIG) wake --corner slow

# Readings in request mode from standby, with the idle currents and the charge of a reading
request: engine layout
	signoff sim $(CONFIG) request --corner $(CORNER)

# Tail and trim currents from AVDD = 0 on the drawn core, at every corner
start_up: layout
	for corner in typical slow fast; do signoff sim signoff/gunsar_comparator.toml start_up --corner $$corner --out build/signoff/start_up_$$corner || exit 1; done

# Calibration at slow from AVDD = 0, with reset released 20 us after the ramp starts
power_up: engine layout
	-signoff sim $(CONFIG) power_up --corner slow
	@grep -h "^cal_done" build/signoff/gunsar.sim.power_up/spec/power_up/slow/engine.log

# Converter with AVDD and DVDD apart, each way round
split_supply: engine layout
	-signoff sim $(CONFIG) converter --corner fast --at dvdd=1.62 --out build/signoff/split_fast
	-signoff sim $(CONFIG) converter --corner slow --at dvdd=1.98 --out build/signoff/split_slow
	@grep -h "^i_avdd_ua\|^codes" build/signoff/split_fast/spec/converter/*/command.log build/signoff/split_slow/spec/converter/*/command.log

# Transistor and model ENOB and SFDR of one coherent near-Nyquist record at typical
sine_record: engine layout
	signoff sim $(CONFIG) sine_record --corner typical

clean:
	rm -rf build
