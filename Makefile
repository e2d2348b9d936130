CELLS := lerbias_ref lerbias_mirror lerbias_dac lerbias_buffer lerbias_filter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lerbias.toml
BENCH ?= whole
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlists sim signoff test check clean
.DELETE_ON_ERROR:

all: netlists

# NETLISTS
# xschem wants a writable HOME of its own; undo_type memory keeps parallel runs apart.
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/netlist build/xschem_home
	cd build/netlist && HOME=$(abspath build/xschem_home) xschem -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o . $(abspath $<)
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no subckt $*"; exit 1; }

# ONE BENCH AT ONE CORNER
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
# Every configuration in signoff/ is run whole; the limits files are only included.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

check: test signoff

clean:
	rm -rf build spec
