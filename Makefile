# dawn-rail: leaf netlists, typical-corner benches and sign-off

KIT ?= ihp-sg13g2
JOBS ?= $(shell nproc)
BENCHES ?= dc regulation loop psrr iq

XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
CELLS = ldo_bias ldo_erramp ldo_comp ldo_reffilt ldo_pass ldo_divider ldo_cout
NETLISTS = $(CELLS:%=build/spice/%.spice)
CORE_LEAVES = ldo_bias ldo_erramp ldo_comp ldo_reffilt
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).magicrc
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The tool check runs while the Makefile is read, so it comes before any rule, also under -j.
ifneq ($(shell KIT='$(KIT)' bash scripts/check_env.sh >&2; echo $$?),0)
$(error tool or kit check failed)
endif

.PHONY: all netlist layout check
.DELETE_ON_ERROR:

all: netlist
	signoff sim -j $(JOBS) signoff/dawn_rail.toml $(BENCHES) --corner tt

netlist: $(NETLISTS) build/spice/ldo_core.spice

layout: build/gds/ldo_core.gds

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

check: netlist layout
	bash tests/run_tests.sh
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run -j $(JOBS) $$config || status=$$?; \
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
