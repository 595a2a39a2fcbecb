# Foretune build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RUN := build/run
BLOCKS := foretune_bank foretune_mirror foretune_amp

.PHONY: run test pytest layout model records datasheet lookup flow signoff plots layout-plots gain-chain clean

# Simulate the drawn core at typical and plot frequency against code and start-up
run: layout
	signoff sim signoff/foretune.toml loop startup --corner tt --at temp=27 --samples 0 --out $(RUN)
	$(PYTHON) -m foretune plot $(RUN)/spec/loop/tt_temp_27.0 $(RUN)/freq_vs_code.png
	$(PYTHON) -m foretune plot-startup $(RUN)/spec/startup/tt_temp_27.0 $(RUN)/startup.png

# Measurement tests, the drawn core, then sign-off of every configuration
test: pytest layout model signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Draw the core into build/layout
layout: $(BLOCKS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null
	@test -f $@ || { echo "layout: $< wrote no $@"; exit 1; }

# Compile the Verilog-A model for ngspice
model: build/model/foretune.osdi

build/model/foretune.osdi: model/foretune.va
	@mkdir -p build/model
	openvaf $< -o $@

# Record the model's carrier over 0 to 85 C at every code into doc/
records: model
	$(PYTHON) -m foretune records build/records doc/carrier_records.rst doc/carrier_temperature.png

# Write the datasheet's row table from the last signoff run of foretune.toml
# Name the run it came from, for example TABLE_RUN="the clean-clone CI run of 1a2b3c4"
datasheet:
	@test -n "$(TABLE_RUN)" || { echo "datasheet: name the run, TABLE_RUN=\"...\""; exit 1; }
	$(PYTHON) -m foretune datasheet build/signoff/foretune/spec/table.md doc/datasheet_rows.rst "$(TABLE_RUN)"

signoff: layout model lookup
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Refresh the committed plots from a finished make run
plots:
	cp $(RUN)/freq_vs_code.png $(RUN)/startup.png doc/

# Render the drawn blocks into doc/ with KLayout (PYTHON_EXE has its module)
layout-plots: layout
	for block in amp bank mirror; do \
		$(KLAYOUT_PYTHON) layout/render.py build/layout/foretune_$$block.gds doc/layout_$$block.png || exit 1; \
	done

# Tabulate the loop's gain chain at ss into doc/gain_chain.rst
gain-chain:
	$(PYTHON) benches/gain_chain.py

# Compile the lookup for ngspice's d_cosim (sim_args of benches/lut.sp)
lookup: build/lookup/foretune_lookup_cosim

build/lookup/foretune_lookup_cosim: rtl/foretune_lookup.sv rtl/foretune_lookup_cosim.sv
	@mkdir -p build/lookup
	iverilog -g2012 -Wall -o $@ -s foretune_lookup_cosim $^

# Place and route the lookup on sky130hd into build/flow and time it
flow:
	bash flow/run.sh

clean:
	rm -rf build
