CELLS := lerbias_ref lerbias_mirror lerbias_dac lerbias_buffer lerbias_filter lerbias_bypass lerbias_decap
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/lerbias_channel.spice build/netlist/lerbias_core.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := lerbias_core lerbias_channel lerbias_decap
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
LEFS := $(DRAWN:%=build/lef/%.lef)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/lerbias.toml
BENCH ?= whole
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT ?= klayout
CHECKS := build/checks

.PHONY: all netlists layout layout-checks capm10 antenna lef views pictures sim signoff test check clean
.DELETE_ON_ERROR:

all: netlists layout lef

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

# The drawn channel's schematic for LVS: its own level with the four leaves below it.
build/netlist/lerbias_channel.spice: spice/lerbias_channel.spice build/netlist/lerbias_dac.spice build/netlist/lerbias_buffer.spice build/netlist/lerbias_filter.spice build/netlist/lerbias_bypass.spice
	cat $^ > $@

# The core's schematic for LVS: its own level with the reference and the mirror below it.
build/netlist/lerbias_core.spice: spice/lerbias_core.spice build/netlist/lerbias_ref.spice build/netlist/lerbias_mirror.spice
	cat $^ > $@

# LAYOUT
# Each drawn cell has one Magic script, layout/CELL.tcl, which writes build/layout/CELL.gds.
layout: $(LAYOUTS)

build/layout/lerbias_channel.gds: layout/lerbias_dac.tcl layout/lerbias_buffer.tcl layout/lerbias_filter.tcl layout/lerbias_bypass.tcl

build/layout/%.gds: layout/%.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@ was not written"; exit 1; }
	@grep -h "^[a-z]* area [0-9]" build/layout/$*.log


# OWN LAYOUT CHECKS
# signoff's DRC has no capm.10 and runs no antenna rules, so both run here on every drawn
# cell's GDS. Every cell is checked and printed, and the target fails on any marker or area
# in any cell, and on any cell whose run left no complete report.
layout-checks: capm10 antenna

capm10: $(LAYOUTS) layout/capm10.drc
	@rm -rf $(CHECKS)/capm10
	@mkdir -p $(CHECKS)/capm10
	@failed=0; for cell in $(DRAWN); do \
	  report=$(CHECKS)/capm10/$$cell.xml; log=$(CHECKS)/capm10/$$cell.log; \
	  if ! $(KLAYOUT) -b -rd input=$(abspath build/layout)/$$cell.gds -rd report=$(abspath $(CHECKS)/capm10)/$$cell.xml \
	    -r layout/capm10.drc > $$log 2>&1; then \
	    tail -20 $$log; echo "$$cell: capm.10 did not run: KLayout failed"; failed=1; continue; fi; \
	  if ! grep -q "<name>capm.10</name>" $$report; then \
	    echo "$$cell: capm.10 did not run: no capm.10 section in $$report"; failed=1; continue; fi; \
	  markers=$$(grep -c "<item>" $$report); \
	  if [ "$$markers" -ne 0 ]; then echo "$$cell: capm.10 violated: $$markers markers in $$report"; failed=1; \
	  else echo "$$cell: capm.10 clean: 0 markers"; fi; \
	done; exit $$failed

# The .ext files are written in a folder per cell. antennacheck reports only into Magic's
# feedback list, so the script prints that list's count and each area, and the count line must
# be there.
antenna: $(LAYOUTS) layout/antenna.tcl
	@rm -rf $(CHECKS)/antenna
	@failed=0; for cell in $(DRAWN); do \
	  folder=$(CHECKS)/antenna/$$cell; log=$$folder/antenna.log; mkdir -p $$folder; \
	  if ! ( cd $$folder && DRAWN_GDS=$(abspath build/layout)/$$cell.gds DRAWN_CELL=$$cell \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/antenna.tcl) < /dev/null > antenna.log 2>&1 ); then \
	    tail -20 $$log; echo "$$cell: antenna check did not run: Magic failed"; failed=1; continue; fi; \
	  if grep -E "^Error|antenna check stopped" $$log; then \
	    echo "$$cell: antenna check did not run: Magic error in $$log"; failed=1; continue; fi; \
	  if ! grep -q "^antennacheck finished" $$log || ! grep -q "^antenna check reached its end" $$log; then \
	    tail -20 $$log; echo "$$cell: antenna check did not run to its end"; failed=1; continue; fi; \
	  areas=$$(sed -n 's/^antenna feedback areas: \([0-9][0-9]*\)$$/\1/p' $$log); \
	  if [ -z "$$areas" ]; then echo "$$cell: antenna check did not run: no feedback count in $$log"; failed=1; continue; fi; \
	  if [ "$$areas" -ne 0 ]; then grep -E "^Feedback #|^antenna area" $$log; \
	    echo "$$cell: antenna check violated: $$areas areas"; failed=1; \
	  else echo "$$cell: antenna check clean: 0 areas"; fi; \
	done; exit $$failed

# VIEWS
# LEF abstracts of the drawn cells: the labelled ports as pins, the rest as obstruction. The
# copies in views/ are committed for the integrator, and signoff's rebuilt check compares them
# with build/lef, so make views must follow every change of a drawn cell.
lef: $(LEFS)

build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	@mkdir -p build/lef
	@rm -f build/lef/$*.magic.lef
	cd build/lef && DRAWN_GDS=$(abspath $<) DRAWN_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/lef.tcl) < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@grep -q "^END $*$$" build/lef/$*.magic.lef || { tail -20 build/lef/$*.log; echo "Magic wrote no macro $*"; exit 1; }
	{ echo "# Generated from layout/$*.tcl by make lef, and copied to views/ by make views"; cat build/lef/$*.magic.lef; } > $@

views: $(LEFS)
	cp $(LEFS) views/

# The committed pictures of the drawn cells
pictures: $(DRAWN:%=doc/%.png)

doc/%.png: build/layout/%.gds layout/render_layout.py
	$(PYTHON_EXE) layout/render_layout.py $< $@

# ONE BENCH AT ONE CORNER
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
# Every configuration in signoff/ is run whole; the limits files are only included.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is printed once all have
# ended. The channel's DRC, LVS and layout faults then overlap the whole circuit's benches.
signoff: netlists layout lef
	@mkdir -p build
	@pids=""; for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$failed
	@echo "== signoff/pending"; cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

# The own layout checks run beside signoff's configurations, and their output is printed once
# both have ended. Either failing fails the check.
check: test netlists layout
	@mkdir -p build
	@$(MAKE) --no-print-directory layout-checks > build/layout-checks.log 2>&1 & checks=$$!; \
	  $(MAKE) --no-print-directory signoff; signoff_status=$$?; \
	  wait $$checks; checks_status=$$?; \
	  echo "== make layout-checks"; cat build/layout-checks.log; \
	  test $$signoff_status -eq 0 && test $$checks_status -eq 0

clean:
	rm -rf build spec

# CROSSINGS AND ENABLE SWEEP
# Outside CI. Both keep every printed figure in a log under build/, for doc/crossings.md, and
# fail on any run that gave no value. signoff sim judges the tt-only rows (iref_typical,
# lsb_typical, power) at every corner it is given, so row verdicts are read from the log
# rather than taken from its exit status.
RUN_FAILED := not measured|exited with|runs failed|runs gave no value
CROSSINGS := cold_high,hot_low,fast_cold,slow_hot,res_high_ff,res_low_ss,sf_cold,fs_cold
CROSSING_BENCHES := reference startup enable whole match psrr noise stability settle
LOW_TIMES := 1u,3u,10u,30u,100u,300u,1m

.PHONY: crossings enable-sweep
crossings enable-sweep: SHELL := /bin/bash
crossings enable-sweep: .SHELLFLAGS := -o pipefail -c

# dnl runs nominal here; its mismatch samples stay at tt in CI. The model's agreement is read at the
# two crossings where the step and the follower have least margin.
MODEL_CROSSINGS := sf_cold,hot_low

crossings: netlists layout
	@mkdir -p build
	{ signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 6 --out build/crossings; \
	  signoff sim benches/crossings.toml dnl --samples 0 --corner slow,fast,$(CROSSINGS) -j 6 --out build/crossings_dnl; \
	  signoff sim benches/crossings.toml model --corner $(MODEL_CROSSINGS) -j 2 --out build/crossings_model; \
	  true; } 2>&1 | tee build/crossings.log
	@! grep -E "$(RUN_FAILED)" build/crossings.log

enable-sweep: netlists layout
	@mkdir -p build
	signoff sim benches/enable_sweep.toml startup --corner tt,slow,fast --at t_low=$(LOW_TIMES) -j 6 --out build/enable_sweep 2>&1 | tee build/enable_sweep.log; true
	@! grep -E "$(RUN_FAILED)" build/enable_sweep.log

# MODEL RECORDS
# Outside CI. model-report runs the model bench at every corner and writes the full linearity,
# rejection and noise records under build/model. model-fault copies the tree, plants R_s at half
# length there, and prints the model's step at tt with and without it, with its agreement with
# the transistors in each.
MODEL_FAULT := build/model_fault

.PHONY: model-report model-settle model-fault

model-report: netlists layout
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 2 --out build/model
	$(PYTHON) -m model.report build/model

# model-settle runs the model with the settle and fast benches at every corner and prints the
# model's settling in both modes beside the transistors', with their ratio.
model-settle: netlists layout
	signoff sim $(CONFIG) model settle fast --corner tt,slow,fast -j 2 --out build/model_settle
	$(PYTHON) -m model.report settle build/model_settle

model-fault: netlists layout
	rm -rf $(MODEL_FAULT)
	mkdir -p $(MODEL_FAULT)/src
	git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -xf - -C $(MODEL_FAULT)/src
	cd $(MODEL_FAULT)/src && patch -p1 < tests/faults/core_rs_half_length.patch
	$(MAKE) -C $(MODEL_FAULT)/src netlists layout
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_FAULT)/clean
	cd $(MODEL_FAULT)/src && signoff sim $(CONFIG) model --corner tt --out build/model
	$(PYTHON) -m model.report step $(MODEL_FAULT)/clean $(MODEL_FAULT)/src/build/model

# DATASHEET PLOTS
# Outside CI. Every simulation runs from doc/plots/plots.toml into its own folder under
# $(PLOT_RUNS), and each picture names the folder that it was drawn from. signoff sim judges
# the rows of the benches it runs, so a failed row stops the recipe as a failed run does.
# The aggressor's picture is drawn from make aggressor-corners, which must run first.
PLOT_CONFIG := doc/plots/plots.toml
PLOT_RUNS ?= build/plots
PLOT_TEMPS := -40,-20,0,27,50,70,85

define DRAW_PLOTS
$(PYTHON) doc/plots/plot_gate.py $(PLOT_RUNS)/nominal doc/plots/gate.png
$(PYTHON) doc/plots/plot_dnl.py $(PLOT_RUNS)/nominal $(PLOT_RUNS)/dnl_mismatch doc/plots/dnl.png
$(PYTHON) doc/plots/plot_settle.py $(PLOT_RUNS)/nominal doc/plots/settle.png
$(PYTHON) doc/plots/plot_fast.py settle $(PLOT_RUNS)/nominal doc/plots/fast_settle.png
$(PYTHON) doc/plots/plot_fast.py timing $(PLOT_RUNS)/nominal doc/plots/fast_timing.png
$(PYTHON) doc/plots/plot_psrr.py $(PLOT_RUNS)/spectra doc/plots/psrr.png
$(PYTHON) doc/plots/plot_noise.py $(PLOT_RUNS)/spectra doc/plots/noise.png
$(PYTHON) doc/plots/plot_loop.py $(PLOT_RUNS)/stability doc/plots/loop_gain.png
$(PYTHON) doc/plots/plot_lna.py $(PLOT_RUNS)/spectra doc/plots/lna.png
$(PYTHON) doc/plots/plot_step_temperature.py $(PLOT_RUNS)/temperature doc/plots/step_temperature.png
$(PYTHON) doc/plots/plot_aggressor.py build/aggressor_corners/spec/aggressor_both/tt doc/plots/aggressor.png
endef

.PHONY: plots plot-pictures
plots: SHELL := /bin/bash
plots: .SHELLFLAGS := -o pipefail -c

plots: netlists layout
	@mkdir -p $(PLOT_RUNS)
	signoff sim $(PLOT_CONFIG) dnl settle fast --samples 0 --corner tt,slow,fast -j 2 --out $(PLOT_RUNS)/nominal 2>&1 | tee $(PLOT_RUNS)/nominal.log
	signoff sim $(PLOT_CONFIG) psrr_sweep noise_density lna_sweep --corner tt,slow,fast -j 2 --out $(PLOT_RUNS)/spectra 2>&1 | tee $(PLOT_RUNS)/spectra.log
	signoff sim $(PLOT_CONFIG) step_temperature --corner tt,slow,fast --at temp=$(PLOT_TEMPS) -j 2 --out $(PLOT_RUNS)/temperature 2>&1 | tee $(PLOT_RUNS)/temperature.log
	signoff sim $(PLOT_CONFIG) dnl --corner tt -j 2 --out $(PLOT_RUNS)/dnl_mismatch 2>&1 | tee $(PLOT_RUNS)/dnl_mismatch.log
	signoff sim $(PLOT_CONFIG) stability --corner tt,slow,fast -j 2 --out $(PLOT_RUNS)/stability 2>&1 | tee $(PLOT_RUNS)/stability.log
	$(DRAW_PLOTS)

# Redraws every picture from runs already made.
plot-pictures:
	$(DRAW_PLOTS)

# AGGRESSOR AT EVERY CORNER
# Outside CI, where it runs at tt with channel A alone. This runs both channels in each copy at
# every corner, keeps the figures in build/aggressor_corners.log, and the datasheet's picture is
# drawn from the tt run.
.PHONY: aggressor-corners
aggressor-corners: SHELL := /bin/bash
aggressor-corners: .SHELLFLAGS := -o pipefail -c
aggressor-corners: netlists layout
	@mkdir -p build
	signoff sim benches/aggressor_corners.toml aggressor_both --corner tt,slow,fast -j 3 --out build/aggressor_corners 2>&1 | tee build/aggressor_corners.log
	@! grep -E "$(RUN_FAILED)" build/aggressor_corners.log
