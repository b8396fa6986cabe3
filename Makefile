SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)
# signoff starts every bench process of the models configuration at once; build/slots then holds the ngspice
# runs (and the flow's two cores) to JOBS, the loop bench's first and the mismatch samples' last
BENCH_PROCESSES ?= 40
EXTRACTED = build/extracted/vco_core_merged.spice

.PHONY: all blocks startup loop loop-full logic flow controller noise model decode test pytest signoff pending plots \
	clean layout crossings drift

all: blocks

# blocks bench and model at one corner, through signoff, then its table
# signoff sim exits non-zero while a row misses at the corner (the pending ones too): the table comes first
blocks: $(EXTRACTED)
	@$(SIGNOFF) sim signoff/nesko.toml blocks --corner $(CORNER) --samples 0 -j 1; status=$$?; \
		cat build/signoff/nesko.sim.blocks/spec/table.md; exit $$status

startup: $(EXTRACTED)
	$(SIGNOFF) sim signoff/nesko.toml startup --corner $(CORNER) -j 1

loop: $(EXTRACTED)
	$(SIGNOFF) sim signoff/nesko.toml loop --corner $(CORNER) -j 1

# controller: self-checking bench around the model, reset test, synthesis
logic:
	$(PYTHON) -m benches.logic

# controller through the kit's OpenROAD flow; the run stays in build/flow
flow:
	$(PYTHON) -m benches.flow

# lock time of the RTL around the model on the committed band table of the corner
controller:
	$(PYTHON) -m benches.controller --corner $(CORNER)

# noise model at the corner, with the phase-noise plot
noise: $(EXTRACTED)
	$(PYTHON) -m benches.noise --corner $(CORNER) --plot doc/plots/phase_noise_$(CORNER).png

# whole transistor loop, settling from preset codes; its record goes to doc/loop-full.md
loop-full: $(EXTRACTED)
	$(PYTHON) -m benches.loop_full --corner $(CORNER)

# each block's shortest bench at the four crossings, two ngspice runs at once; results in build/crossings/
crossings: layout
	NESKO_JOBS=$${NESKO_JOBS:-2} $(PYTHON) -m benches.crossings
	$(PYTHON) -m benches.crossings --table

# temperature drift held after calibration, both modes, tt 1.2 V, extracted core
drift: layout
	NESKO_JOBS=$${NESKO_JOBS:-2} $(PYTHON) -m benches.drift --plot doc/plots/drift.png

model:
	$(PYTHON) -m pytest -q tests/test_model.py

decode:
	mkdir -p build/decode
	iverilog -g2012 -o build/decode/mode_decode_tb.vvp rtl/mode_decode.sv tb/mode_decode_tb.sv
	vvp -n build/decode/mode_decode_tb.vvp

pytest:
	$(PYTHON) -m pytest -q tests

# every bench simulates the extracted core: a fresh clone draws and extracts it first
$(EXTRACTED): layout/vco_core.py benches/vco_range.py benches/decks/vco_core_tank.sp circuits/vco_core.sp circuits/bias.sp \
		signoff/vco_core.toml
	$(MAKE) layout

# drawn oscillator core: GDS, Magic's netlist, and that netlist with its parallel fingers merged
# A layout that does not match leaves no netlist; signoff's lvs check then names the fault.
layout:
	@# the kit's PCell library writes its preprocessed modules under TMPDIR by name: one folder a run
	temporary=$$(mktemp -d /tmp/klayout.XXXXXX); \
		TMPDIR=$$temporary KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py; \
		status=$$?; rm -rf $$temporary; exit $$status
	rm -f build/extracted/vco_core.spice build/extracted/vco_core_merged.spice
	$(SIGNOFF) extract signoff/vco_core.toml vco_core -D merged= || echo "vco_core: not extracted"
	test ! -f build/extracted/vco_core.spice || \
		$(PYTHON) -m benches.vco_range build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# every configuration in signoff/, not the locked limits that they include
# The small configurations run beside nesko's benches on two processes, since nesko's slots keep the cores busy
# to its end; each log is printed whole once both are done.
OTHER_CONFIGS = $(filter-out signoff/nesko.toml %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	@mkdir -p build/logs; status=0; pids=; \
	for config in $(OTHER_CONFIGS); do \
		name=$$(basename $$config .toml); \
		NESKO_JOBS=1 $(SIGNOFF) run $$config -j 2 > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/nesko.toml"; \
	NESKO_JOBS=$(JOBS) $(SIGNOFF) run signoff/nesko.toml -j $(BENCH_PROCESSES) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do \
		echo "== signoff run $$config"; cat build/logs/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest decode signoff

# the datasheet's PNGs from the loop bench's run folder at the corner (run `make loop` first)
plots:
	$(PYTHON) -m benches.plots build/signoff/nesko.sim.loop/spec/loop/$(CORNER) $(CORNER)

clean:
	rm -rf build

# vco_core extracted with resistance, outside CI: Magic's netlist with the gate fringe restored (resistors split the nets, so
# no fingers are merged), the budgeted paths' resistance, then the range and amplitude decks on it at tt
# and ss. Slow: start it in the background. The configuration is vco_core's own, written here with
# parasitics = "rc".
RC_DIR = build/rc
RC_CORNERS ?= tt ss
RC_BENCHES ?= range amplitude

.PHONY: layout-rc
layout-rc: $(EXTRACTED)
	mkdir -p $(RC_DIR)
	{ echo "# generated by make layout-rc from signoff/vco_core.toml"; \
	  sed -e '/^# FAULTS/,$$d' -e '/^#/d' -e 's|^merged = .*|merged = "$(RC_DIR)/vco_core.spice"|' \
	      -e '/^\[library\]/a parasitics = "rc"' signoff/vco_core.toml; } > $(RC_DIR)/vco_core_rc.toml
	$(SIGNOFF) extract $(RC_DIR)/vco_core_rc.toml vco_core -D merged= --to $(RC_DIR)
	$(PYTHON) -c 'import sys, pathlib; from benches.vco_range import restore_fringe; path = pathlib.Path(sys.argv[1]); path.write_text(restore_fringe(path.read_text()))' $(RC_DIR)/vco_core.spice
	$(PYTHON) -m benches.rc_paths $(RC_DIR)/vco_core.spice
	@for corner in $(RC_CORNERS); do for netlist in $(EXTRACTED) $(RC_DIR)/vco_core.spice; do \
		echo "small-signal margin, $$corner, $$netlist"; \
		NESKO_JOBS=$${NESKO_JOBS:-2} $(PYTHON) -m benches.rc_admittance $$netlist --corner $$corner || exit 1; \
	done; done
	@status=0; for corner in $(RC_CORNERS); do for bench in $(RC_BENCHES); do \
		NESKO_JOBS=$${NESKO_JOBS:-2} $(SIGNOFF) sim $(RC_DIR)/vco_core_rc.toml $$bench --corner $$corner -j 1 \
			> $(RC_DIR)/$${bench}_$$corner.log 2>&1 || status=1; \
		grep -E "^$$bench $$corner:|^row " $(RC_DIR)/$${bench}_$$corner.log; \
		cp build/signoff/vco_core_rc.sim.$$bench/spec/$$bench/$$corner/run.log $(RC_DIR)/$${bench}_$${corner}_ngspice.log; \
	done; done; exit $$status

# the tank's swing at six band and vtune points, at each corner on the extracted core, to find the weakest
# (about 5 minutes a corner)
MAP_DIR = build/map

.PHONY: amplitude-map
amplitude-map: $(EXTRACTED)
	mkdir -p $(MAP_DIR)
	{ echo "# generated by make amplitude-map from signoff/vco_core.toml"; \
	  sed -e '/^# FAULTS/,$$d' -e '/^#/d' signoff/vco_core.toml; \
	  printf '\n[[bench]]\nname = "map"\ndeck = "benches/decks/vco_core_amplitude_map.sp"\n'; } > $(MAP_DIR)/vco_core_map.toml
	@for corner in tt ss ff; do \
		NESKO_JOBS=$${NESKO_JOBS:-2} $(SIGNOFF) sim $(MAP_DIR)/vco_core_map.toml map --corner $$corner -j 1 \
			> $(MAP_DIR)/map_$$corner.log 2>&1 || exit 1; \
		grep "^point" build/signoff/vco_core_map.sim.map/spec/map/$$corner/run.log | tee $(MAP_DIR)/points_$$corner.txt; \
	done
