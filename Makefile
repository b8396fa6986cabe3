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
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py
	rm -f build/extracted/vco_core.spice build/extracted/vco_core_merged.spice
	$(SIGNOFF) extract signoff/vco_core.toml vco_core -D merged= || echo "vco_core: not extracted"
	test ! -f build/extracted/vco_core.spice || \
		$(PYTHON) -m benches.vco_range build/extracted/vco_core.spice build/extracted/vco_core_merged.spice

# every configuration in signoff/, not the locked limits that they include
signoff: layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		case $$config in signoff/nesko.toml) cores=$(BENCH_PROCESSES);; *) cores=$(JOBS);; esac; \
		NESKO_JOBS=$(JOBS) $(SIGNOFF) run $$config -j $$cores || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest decode signoff

# the datasheet's PNGs from the loop bench's run folder at the corner (run `make loop` first)
plots:
	$(PYTHON) -m benches.plots build/signoff/nesko.sim.loop/spec/loop/$(CORNER) $(CORNER)

clean:
	rm -rf build
