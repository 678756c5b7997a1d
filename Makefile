# leakmux build and test

PYTHON ?= python3
VENV ?= build/venv
CONFIG := signoff/leakmux.toml

export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: venv library views extract liberty verilog synth block extract-block test saff-bench clean

venv: $(VENV)/.installed

# Reinstall when the package metadata changes. The install is editable, so
# source edits need no reinstall.
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -e .
	touch $@

# Run the tree's own source, so that a copy of the project (as signoff makes for
# each fault) builds with its own generator and not the one the venv points at.
library: venv
	PYTHONPATH=src $(VENV)/bin/python -m leakmux.cli build

# The kit neighbours of signoff/kit_neighbours.toml and the drive inverters, which the leakage
# bench measures on their extracted netlists beside the cells.
KIT_CELLS := sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_mux4_1 sg13g2_einvn_2 sg13g2_ebufn_2 \
	sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_inv_2

# Extract what `make library` built last, and the kit cells, into build/extracted.
extract: venv
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

# Characterise the extracted cells at tt and ss into build/lib.
liberty: extract
	PYTHONPATH=src $(VENV)/bin/python -m leakmux.char

# Rewrite the specify block of each verilog/<cell>.v from build/lib, keeping the module body.
verilog: venv
	PYTHONPATH=src $(VENV)/bin/python -m leakmux.views

synth: build/block/prbs7_synth.v

# Map the PRBS7 RTL onto the lm_ cells and kit glue, then check the drivers of the netlist.
build/block/prbs7_synth.v: block/prbs7/prbs7.v block/prbs7/synth.tcl lib/leakmux_tt_1p20V_25C.lib \
		src/leakmux/block.py | venv
	mkdir -p build/block
	yosys -q -l build/block/synth.log -c block/prbs7/synth.tcl
	PYTHONPATH=src $(VENV)/bin/python -m leakmux.block $@ || { rm -f $@; exit 1; }

BLOCK_FLOW := build/block/flow
BLOCK_RESULTS := $(BLOCK_FLOW)/results/ihp-sg13g2/prbs7/base

# Place and route the PRBS7 block from scratch with OpenROAD-flow-scripts and copy the final views to
# build/block. It needs the GDS of `make library` and the Liberty of `make liberty`.
block: build/block/prbs7_synth.v
	rm -rf $(BLOCK_FLOW)
	mkdir -p $(BLOCK_FLOW)
	$(MAKE) -C $(BLOCK_FLOW) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/prbs7/config.mk) \
		WORK_HOME=$(abspath $(BLOCK_FLOW)) finish
	for kind in odb gds v spef; do cp $(BLOCK_RESULTS)/6_final.$$kind build/block/; done
	PYTHONPATH=src $(VENV)/bin/python -m leakmux.block build/block/6_final.v
	klayout -b -r block/prbs7/label_nets.py -rd gds=build/block/6_final.gds -rd nets="q1 q2 q3 q4 q5 q6 q7"

# Extract the routed block flat, with capacitance, into build/block/prbs7_extracted.spice.
extract-block:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		block/prbs7/extract.tcl </dev/null

# Copy the LEF and Liberty just built over the committed views, after a layout or circuit change,
# and write the Verilog specify blocks from that Liberty.
views: verilog
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/

# Run both checks whatever the first gives, print the open items, then fail
# if either failed. pytest exit 5 (no tests collected) counts as a failure.
# They judge what `make library` built last, which takes minutes, so it is not
# rebuilt here; a missing build fails the sign-off.
test: venv
	@status=0; \
	$(VENV)/bin/pytest || { code=$$?; echo "pytest failed (exit $$code)"; status=1; }; \
	signoff run $(CONFIG) || { code=$$?; echo "signoff run failed (exit $$code)"; status=1; }; \
	echo; echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; status=1; fi; \
	exit $$status

# Schematic bench of lm_saff_1 at ss and tt: clock-to-Q, setup, hold, drive and standby
# current, with at most four ngspice processes at a time.
saff-bench:
	$(PYTHON) benches/saff/saff_bench.py

clean:
	rm -rf build .pytest_cache src/*.egg-info
