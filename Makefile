PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
CONFIG := signoff/isetta.toml
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CORNER ?= tt_027C_1v80
BENCH ?= vf
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all setup build synth cosim stimulus layout unit signoff test run sim pending clean

all: build

# SETUP
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# BUILD
build: synth cosim stimulus layout

synth: build/fdc/isetta_fdc.spice build/fdc/isetta_fdc_xspice.spice

build/fdc/isetta_fdc.spice: rtl/isetta_fdc.sv flow/synth_cells.ys tools/cells_to_spice.py
	mkdir -p build/fdc
	ln -sfn $(LIBERTY) build/fdc/
	yosys -q -l build/fdc/synth.log -s flow/synth_cells.ys
	python3 tools/cells_to_spice.py build/fdc/isetta_fdc.v $@

# The mixed benches run the logic as XSPICE primitives, which step back with the analog solver.
build/fdc/isetta_fdc_xspice.spice: rtl/isetta_fdc.sv flow/synth_gates.ys tools/gates_to_xspice.py
	mkdir -p build/fdc
	yosys -q -s flow/synth_gates.ys
	python3 tools/gates_to_xspice.py build/fdc/isetta_fdc_gates.json $@

# The co-simulated RTL is kept to check the XSPICE view against it (tests/test_fdc_views.py).
cosim: build/cosim/isetta_fdc.vvp

build/cosim/isetta_fdc.vvp: rtl/isetta_fdc.sv benches/isetta_fdc_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s isetta_fdc_cosim -o $@ benches/isetta_fdc_cosim.sv rtl/isetta_fdc.sv

# The bench stimuli are written from their step plans and never committed.
stimulus: build/stimulus/vf_stimulus.spice build/stimulus/top_stimulus.spice build/stimulus/core_vf_stimulus.spice

build/stimulus/%_stimulus.spice: benches/%_plan.py
	python3 $< $@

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

# RECORDED RUNS
# A 5 ns en pulse before a normal wake, each ring's restart after its pin has stalled it, and a
# 20 ns dip of en while both rings run.
# Their results stand in doc/recorded_runs.md. The post script's log holds each run's table.
RECORDED_CORNERS ?= tt_027C_1v80 ss_n40C_1v62 ff_n40C_1v98

.PHONY: recorded pulse stall dip

recorded: build
	@for corner in $(RECORDED_CORNERS); do \
	  $(MAKE) --no-print-directory pulse stall dip CORNER=$$corner || exit 1; \
	done

pulse stall dip: build
	signoff sim benches/recorded.toml $@ --corner $(CORNER) --samples 0
	@cat build/signoff/recorded.sim.$@/spec/$@/$(CORNER)/post.log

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

pending:
	@cat signoff/pending

clean:
	rm -rf build
