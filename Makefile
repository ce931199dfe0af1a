CONFIG := signoff/pll.toml
BENCH ?= ring
STAGE ?= loop_behavioural
CORNER ?= tt
CORNERS := tt ss_hot ff_cold
PYTHON ?= python3
FLOW_RUN ?= $(or $(TMPDIR),/tmp)/pll_ctrl_flow
JOBS ?= 3
CROSSINGS := ss_cold ff_hot ss_lowrc ff_highrc
CROSSING_DECKS := ring bias tspc pfd divider chargepump opamp regulator regulator_release vco_output driver
CROSSING_CONFIG := benches/crossings.toml
CROSSING_RECORD := build/crossings
CI_RECORD ?=
SHIFT_RUN ?=
# every target that simulates the oscillator depends on its extraction, so that a fresh clone builds it first
EXTRACTED := build/layout/vco_merged.spice

.PHONY: all layout layout-plot test bench behavioural loop blocks plots tuning signoff pending crossings clean logic monitor band-tables design phase-noise pushing loop-corners flow supply-ripple duty dr1-shifts

all: test

test:
	$(PYTHON) -m pytest -q tests

bench: $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behavioural: $(EXTRACTED)
	STAGE=$(STAGE) signoff sim $(CONFIG) behavioural --corner $(CORNER)

blocks: $(EXTRACTED)
	signoff sim $(CONFIG) blocks --corner $(CORNER)

loop: $(EXTRACTED)
	mkdir -p doc/plots
	PLL_PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) loop --corner $(CORNER)

loop-corners: $(EXTRACTED)
	mkdir -p doc/plots
	status=0; for corner in $(CORNERS); do PLL_PLOT_DIR=$(CURDIR)/doc/plots signoff sim $(CONFIG) loop --corner $$corner --out build/loop_$$corner || status=1; done; exit $$status

supply-ripple: $(EXTRACTED)
	signoff sim $(CONFIG) supply_ripple --corner $(CORNER) --out build/supply_ripple_$(CORNER)

tuning: $(EXTRACTED)
	mkdir -p doc/plots
	signoff sim $(CONFIG) ring --corner $(CORNER) --out build/tuning_$(CORNER)
	$(PYTHON) -m pll.plots ring-log build/tuning_$(CORNER)/spec/ring/$(CORNER)/run.log doc/plots/tuning_$(CORNER).png

plots: loop tuning

logic:
	signoff sim $(CONFIG) logic

monitor:
	signoff sim $(CONFIG) monitor

duty:
	signoff sim $(CONFIG) duty --corner $(CORNER) --out build/duty_$(CORNER)

band-tables: $(EXTRACTED)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ring --corner $$corner --out build/band_tables/ring_$$corner || exit 1; \
	  $(PYTHON) -m pll.band_generator build/band_tables/ring_$$corner tests/cases/band_table_$$corner.csv || exit 1; \
	done

pushing: $(EXTRACTED)
	mkdir -p doc/plots
	signoff sim $(CONFIG) pushing --corner $(CORNER) --at ripple_hz=5e6 --out build/pushing_$(CORNER)
	$(PYTHON) -m pll.pushing plot build/pushing_$(CORNER)/spec/pushing/$(CORNER)_ripple_hz_5000000.0 doc/plots/pushing_$(CORNER).png

design:
	$(PYTHON) -m pll.model design

phase-noise: $(EXTRACTED)
	mkdir -p doc/plots
	signoff sim $(CONFIG) blocks --corner $(CORNER) --out build/blocks_$(CORNER)
	$(PYTHON) -m pll.noise plot build/blocks_$(CORNER)/spec/blocks/$(CORNER)/phase_noise_$(CORNER).csv doc/plots/phase_noise_$(CORNER).png

# the DR1 spread over common shifts of every band, with and without the pump trim, from the blocks bench at
# each corner (run here, or read from a sign-off run with SHIFT_RUN=build/signoff/pll)
dr1-shifts: $(EXTRACTED)
ifeq ($(SHIFT_RUN),)
	for corner in $(CORNERS); do signoff sim $(CONFIG) blocks --corner $$corner --out build/shifts_$$corner || exit 1; done
	$(PYTHON) -m pll.shifts $(foreach corner,$(CORNERS),$(corner)=build/shifts_$(corner)/spec/blocks/$(corner)/command.log)
else
	$(PYTHON) -m pll.shifts $(foreach corner,$(CORNERS),$(corner)=$(SHIFT_RUN)/spec/blocks/$(corner)/command.log)
endif

signoff: $(EXTRACTED)
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

crossings: $(EXTRACTED)
	$(PYTHON) -m pll.crossings run $(CROSSING_RECORD) $(CROSSING_DECKS) --corners "$(CROSSINGS)" --config $(CROSSING_CONFIG) --jobs $(JOBS)

# pump and pushing read the band table of their crossing
	for corner in $(CROSSINGS); do \
	  rm -f tests/cases/band_table_$$corner.csv; \
	  $(PYTHON) -m pll.band_generator --config $(CROSSING_CONFIG) $(CROSSING_RECORD)/ring_$$corner tests/cases/band_table_$$corner.csv \
	    > $(CROSSING_RECORD)/band_table_$$corner.log 2>&1 || echo "band table at $$corner failed: $(CROSSING_RECORD)/band_table_$$corner.log"; \
	done

	$(PYTHON) -m pll.crossings run $(CROSSING_RECORD) pump blocks pushing --corners "$(CROSSINGS)" --config $(CROSSING_CONFIG) --jobs $(JOBS)
	$(PYTHON) -m pll.crossings doc $(CROSSING_RECORD) doc/crossings.md --corners "$(CROSSINGS)" --config $(CROSSING_CONFIG) $(if $(CI_RECORD),--ci $(CI_RECORD))

layout: build/layout/vco.gds $(EXTRACTED)

build/layout/vco.gds: layout/vco.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vco.tcl </dev/null
	test -s build/layout/vco.gds

# the netlist that signoff/pll.toml simulates: Magic's flat extraction of the GDS, one device per finger,
# then parallel fingers merged as the schematic writes them (w the total width, nf the finger count).
# Both files are removed first, so that a failed step leaves no older netlist behind.
build/layout/vco_merged.spice: build/layout/vco.gds layout/extract.tcl pll/fingers.py
	rm -f build/layout/vco_fingers.spice $@
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/extract.tcl </dev/null
	$(PYTHON) -m pll.fingers build/layout/vco_fingers.spice $@

layout-plot: build/layout/vco.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout/vco.gds doc/plots/vco_layout.png

flow:
	rm -rf $(FLOW_RUN)
	flow/run.sh $(FLOW_RUN)
	$(PYTHON) -m pll.flow_bench --read $(FLOW_RUN)
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py --routed $(FLOW_RUN)/work/results/sky130hd/pll_ctrl/base/6_final.gds doc/plots/pll_ctrl_layout.png

clean:
	rm -rf build .pytest_cache
