# dawn-rail: leaf netlists, typical-corner benches and sign-off

KIT ?= ihp-sg13g2
JOBS ?= $(shell nproc)
BENCHES ?= dc regulation loop psrr iq

XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
CELLS = ldo_bias ldo_hold ldo_erramp ldo_comp ldo_reffilt ldo_pg ldo_pass ldo_divider ldo_cout
NETLISTS = $(CELLS:%=build/spice/%.spice)
CORE_LEAVES = ldo_bias ldo_hold ldo_erramp ldo_comp ldo_reffilt ldo_pg
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The tool check runs while the Makefile is read, so it comes before any rule, also under -j.
ifneq ($(shell KIT='$(KIT)' bash scripts/check_env.sh >&2; echo $$?),0)
$(error tool or kit check failed)
endif

.PHONY: all netlist layout model check
.DELETE_ON_ERROR:

all: netlist layout model
	signoff sim -j $(JOBS) signoff/dawn_rail.toml $(BENCHES) --corner tt

netlist: $(NETLISTS) build/spice/ldo_core.spice

layout: build/gds/ldo_core.gds

model: build/model/icarus/tb_dawn_rail.vvp build/model/verilator/Vtb_dawn_rail

$(HOME)/.xschem:
	mkdir -p $@

# The kit's xschemrc takes the kit from PDK, which a shell may have set for another kit, so PDK is
# set here. Under -j, a job with no stdin makes xschem verbose, so stdin is /dev/null.
# xschem exits 0 on an unreadable schematic or a missing symbol, so the netlist itself is checked.
$(NETLISTS): build/spice/%.spice: cells/%.sch | $(HOME)/.xschem
	@mkdir -p $(@D)
	@rm -f $@
	PDK=$(KIT) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< </dev/null
	@grep -Eq '^\*\*\.subckt $* [^ ]' $@ || { echo "error: $@ has no subckt line for $* with ports"; exit 1; }
	@! grep -H 'IS MISSING' $@ || { echo "error: $< uses a symbol that was not found"; exit 1; }

# The drawn core's schematic for LVS: the hand-written level with its four leaves as subcircuits.
build/spice/ldo_core.spice: spice/ldo_core.spice $(CORE_LEAVES:%=build/spice/%.spice)
	{ cat spice/ldo_core.spice; \
	  for leaf in $(CORE_LEAVES:%=build/spice/%.spice); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$leaf; \
	  done; } > $@

# Magic exits 0 when the script stops on an error, so the GDS is removed first and checked after.
build/gds/ldo_core.gds: layout/ldo_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && env -u DISPLAY magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ldo_core.tcl </dev/null > ldo_core.magic.log 2>&1
	@test -s $@ || { tail -5 $(@D)/ldo_core.magic.log; echo "error: Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Real-number model in both simulators. The model bench builds its own copies in its run folder.
MODEL_SOURCES = model/dawn_rail.sv model/tb_dawn_rail.sv

build/model/icarus/tb_dawn_rail.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

build/model/verilator/Vtb_dawn_rail: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -j $(JOBS) --top-module tb_dawn_rail -Mdir $(@D) $(MODEL_SOURCES)

# The configurations run side by side, each into a log of its own that is printed whole when it ends,
# because the regulator's faults leave cores idle that the core's own runs can use.
check: netlist layout
	@start=$$(date +%s); bash tests/run_tests.sh; status=$$?; \
	echo "tests took $$(( $$(date +%s) - start )) s"; exit $$status
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@rm -rf build/check && mkdir -p build/check
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( start=$$(date +%s); signoff run -j $(JOBS) $$config > build/check/$$name.log 2>&1; status=$$?; \
		  echo "signoff run $$config took $$(( $$(date +%s) - start )) s, exit $$status" >> build/check/$$name.log; \
		  echo $$status > build/check/$$name.status ) & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		cat build/check/$$name.log; \
		code=$$(cat build/check/$$name.status 2>/dev/null || echo 1); \
		[ "$$code" -eq 0 ] || status=$$code; \
	done; \
	echo "cat signoff/pending"; \
	cat signoff/pending || status=1; \
	exit $$status

# Corner crossings, run once outside CI
# A row that fails at a crossing goes into the table, so signoff's exit 1 is accepted. An error
# (exit 2) or a missing table stops the target, and doc/crossings.rst is then left as it was.
CROSSINGS_CONFIG = signoff/crossings/crossings.toml
CROSSINGS_SCRIPT = scripts/crossings_table.py

.PHONY: crossings

crossings: netlist
	rm -rf build/crossings
	mkdir -p build/crossings
	signoff run -j $(JOBS) --only spec $(CROSSINGS_CONFIG) || [ $$? -eq 1 ]
	@test -s build/signoff/crossings/spec/table.md || { echo "error: signoff wrote no spec table for $(CROSSINGS_CONFIG)"; exit 1; }
	@benches=$$(python3 $(CROSSINGS_SCRIPT) benches $(CROSSINGS_CONFIG)) || exit 1; \
	corners=$$(python3 $(CROSSINGS_SCRIPT) corners $(CROSSINGS_CONFIG)) || exit 1; \
	for corner in $$corners; do \
		echo "signoff sim -j $(JOBS) $(CROSSINGS_CONFIG) $$benches --corner $$corner"; \
		signoff sim -j $(JOBS) $(CROSSINGS_CONFIG) $$benches --corner $$corner --out build/crossings/$$corner >build/crossings/$$corner.log; \
		status=$$?; \
		cat build/crossings/$$corner.log; \
		[ $$status -le 1 ] || exit 1; \
	done
	python3 $(CROSSINGS_SCRIPT) table $(CROSSINGS_CONFIG) build/signoff/crossings build/crossings >build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# Long records on the model, run outside CI. The model bench runs at each corner first, so that the
# records take the parameters of that corner's block runs. A record that misses a figure is still
# written into the table, which says so.
RECORD_CORNERS = tt slow fast

.PHONY: records

records: netlist layout
	rm -rf build/records
	@for corner in $(RECORD_CORNERS); do \
		echo "signoff sim signoff/dawn_rail.toml model --corner $$corner"; \
		signoff sim -j $(JOBS) signoff/dawn_rail.toml model --corner $$corner --out build/records/$$corner; \
		[ $$? -le 1 ] || exit 1; \
	done
	python3 scripts/model_records.py build/records build/records/records.rst
	cp build/records/records.rst doc/records.rst

# Datasheet tables and plots, outside CI
# The tables read the last signoff run of both configurations (make check), and the README's results
# table is rewritten between its markers from the same run. The plots run their own benches.
DATASHEET = python3 scripts/datasheet_tables.py
DATASHEET_RUNS = signoff/dawn_rail.toml build/signoff/dawn_rail signoff/ldo_core.toml build/signoff/ldo_core

.PHONY: tables plots

tables:
	@mkdir -p doc/tables
	$(DATASHEET) electrical $(DATASHEET_RUNS) --out doc/tables/electrical.rst
	$(DATASHEET) corners $(DATASHEET_RUNS) --out doc/tables/corners.rst
	$(DATASHEET) budget $(DATASHEET_RUNS) --out doc/tables/budget.rst
	$(DATASHEET) area build/signoff/ldo_core build/spice --out doc/tables/area.rst
	$(DATASHEET) model build/signoff/dawn_rail --out doc/tables/model.rst
	$(DATASHEET) readme $(DATASHEET_RUNS) README.md

plots: netlist layout
	python3 scripts/plots.py plots signoff/plots/plots.toml build/plots doc/plots -j 3
