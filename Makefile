# dawn-rail: leaf netlists, typical-corner benches and sign-off

KIT ?= ihp-sg13g2
JOBS ?= $(shell nproc)
BENCHES ?= dc regulation loop psrr iq

XSCHEMRC = $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
CELLS = ldo_bias ldo_erramp ldo_comp ldo_reffilt ldo_pass ldo_divider ldo_cout
NETLISTS = $(CELLS:%=build/spice/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The tool check runs while the Makefile is read, so it comes before any rule, also under -j.
ifneq ($(shell KIT='$(KIT)' bash scripts/check_env.sh >&2; echo $$?),0)
$(error tool or kit check failed)
endif

.PHONY: all netlist check
.DELETE_ON_ERROR:

all: netlist
	signoff sim -j $(JOBS) signoff/dawn_rail.toml $(BENCHES) --corner tt

netlist: $(NETLISTS)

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

check: netlist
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
