PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CONFIG := signoff/isetta.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CORNER ?= tt_027C_1v80
BENCH ?= vf

.PHONY: all setup build synth cosim model stimulus layout unit signoff test run sim pending clean

all: build

# SETUP
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# BUILD
build: synth flow cosim model stimulus layout

synth: build/fdc/isetta_fdc_xspice.spice

# The mixed benches run the logic as XSPICE primitives, which step back with the analog solver.
build/fdc/isetta_fdc_xspice.spice: rtl/isetta_fdc.sv flow/synth_gates.ys tools/gates_to_xspice.py
	mkdir -p build/fdc
	yosys -q -s flow/synth_gates.ys
	python3 tools/gates_to_xspice.py build/fdc/isetta_fdc_gates.json $@

# The supply bench simulates the routed netlist, with its clock tree, taps and decaps.
.PHONY: flow

flow: build/fdc/isetta_fdc.spice

build/fdc/isetta_fdc.spice: rtl/isetta_fdc.sv flow/fdc_flow.sh flow/config.mk flow/isetta_fdc.sdc \
  flow/isetta_fdc_post_cts.tcl flow/isetta_fdc_caps.tcl flow/cdl_to_spice.py
	PDK_ROOT=$(PDK_ROOT) bash flow/fdc_flow.sh build/flow $@

# The co-simulated RTL is kept to check the XSPICE view against it (tests/test_fdc_views.py).
cosim: build/cosim/isetta_fdc.vvp

build/cosim/isetta_fdc.vvp: rtl/isetta_fdc.sv benches/isetta_fdc_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s isetta_fdc_cosim -o $@ benches/isetta_fdc_cosim.sv rtl/isetta_fdc.sv

# The model is compiled once; its bench runs it at each corner with that corner's parameters.
# The waivers are for a model that initialises its state where it is declared and samples en
# on the clock that en also gates.
MODEL_SOURCES := model/isetta_model_tb.sv model/isetta_model.sv rtl/isetta_fdc.sv
VERILATOR_FLAGS := --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-PROCASSINIT -Wno-SYNCASYNCNET

model: build/model/isetta_model

build/model/isetta_model: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module isetta_model_tb -Mdir build/model/obj -o ../isetta_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { cat build/model/verilator.log; exit 1; }

# The bench stimuli are written from their step plans and never committed.
stimulus: build/stimulus/vf_stimulus.spice build/stimulus/top_stimulus.spice build/stimulus/core_vf_stimulus.spice build/stimulus/overrange_stimulus.spice build/stimulus/overrange_low_stimulus.spice

build/stimulus/%_stimulus.spice: benches/%_plan.py
	python3 $< $@

build/stimulus/overrange_low_stimulus.spice: benches/overrange_plan.py
	python3 $< $@ --side negative

# LAYOUT
# The core's GDS is drawn by its script and never committed.
layout: build/layout/isetta_core.gds

build/layout/isetta_core.gds: layout/isetta_core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/isetta_core.py $@

# The picture in doc/ is committed; it is rendered from a fresh GDS by the same script.
doc/isetta_core_layout.png: layout/isetta_core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/isetta_core.py build/layout/isetta_core.gds --png $@

# TESTS
unit: build
	python3 -m pytest -q tests

# Every configuration is run whole; OPEN (all misses listed) exits 0, FAIL and ERROR do not.
signoff: build
	@test -n "$(filter-out $(LIMITS),$(CONFIGS))" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

# DESIGN RUNS
SAMPLES ?= 0

# The staircase table is the post script's log of the top bench.
run: build
	signoff sim $(CONFIG) top --corner $(CORNER) --samples 0
	@cat build/signoff/isetta.sim.top/spec/top/$(CORNER)/post.log

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# ACTIVE CURRENT BY BLOCK
# The supply bench's log at typical holds the table, from the same run as the active current.
.PHONY: blocks

blocks: build
	@signoff sim $(CONFIG) supply --corner tt_027C_1v80; status=$$?; \
	sed -n '/^block /,/^difference/p' build/signoff/isetta.sim.supply/spec/supply/tt_027C_1v80/command.log; \
	exit $$status

# RECORDED RUNS
# A 5 ns en pulse before a normal wake, each ring's restart after its pin has stalled it, a
# 20 ns dip of en while both rings run, and the pin currents after en falls.
# Their results stand in doc/recorded_runs.md. The post script's log holds each run's table.
RECORDED_CORNERS ?= tt_027C_1v80 ss_n40C_1v62 ff_085C_1v98

.PHONY: recorded pulse stall dip rundown

recorded: build
	@for corner in $(RECORDED_CORNERS); do \
	  $(MAKE) --no-print-directory pulse stall dip rundown CORNER=$$corner || exit 1; \
	done

pulse stall dip rundown: build
	signoff sim benches/recorded.toml $@ --corner $(CORNER) --samples 0
	@cat build/signoff/recorded.sim.$@/spec/$@/$(CORNER)/post.log

# SINE
# The whole circuit and the model, fitted at the same corner, on one coherent sine of 4096
# clocks. Its results stand in doc/model.md. Each corner has its own folder, so that two
# corners can run at once.
.PHONY: sine

sine: build
	signoff sim benches/recorded.toml sine --corner $(CORNER) --samples 0 --out build/signoff/recorded.sim.sine.$(CORNER)
	@cat build/signoff/recorded.sim.sine.$(CORNER)/spec/sine/$(CORNER)/command.log

# CROSSINGS
# The core's short bench at the crossings of the specification's ranges that the locked corners
# leave out. Their results stand in doc/crossings.md.
CROSSINGS := ss_n40C_1v98 ff_085C_1v62 tt_027C_1v62 tt_027C_1v98 ss_n40C_1v62_rclow \
  ss_085C_1v62_rclow ff_n40C_1v98_rchigh ff_085C_1v98_rchigh

.PHONY: crossings

crossings: build
	@for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml vf --corner $$corner || exit 1; \
	done

# DATASHEET
# doc/datasheet.md and its plots are written from a whole sign-off run of both configurations,
# named by RUN (its commit and date, say).
SIGNOFF_OUT ?= build/signoff

.PHONY: datasheet

datasheet:
	python3 tools/datasheet.py $(SIGNOFF_OUT) --run "$(RUN)"

pending:
	@cat signoff/pending

clean:
	rm -rf build
