# ============================================================================
# Makefile  Build, test and sign-off of temring
# ============================================================================

ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

SHELL   := /bin/bash
TCLSH   ?= tclsh
SIGNOFF ?= signoff

CELLS := dco_inv dco_nand2 dco_csinv dco_tinv dco_junction dco_junction_0 dco_nand_load \
         dco_fine_bank dco_junction_0_split dco_junction_odd dco_mid_unit_long dco_mid_main_long \
         dco_coarse_1
SOURCES := $(wildcard lib/*.tcl cells/*.tcl) bin/temring
INPUTS  := specs/dco.spec specs/corners.tcl

# Drawn views and characterisation rerun only for the code that writes
# them, so a change to the fits, the model or the benches redraws nothing
DRAW_SOURCES := $(filter-out lib/fit.tcl lib/model.tcl lib/report.tcl lib/bench.tcl,$(SOURCES))
CHAR_SOURCES := lib/characterise.tcl lib/netlist.tcl lib/sizes.tcl lib/wires.tcl lib/spec.tcl \
                $(wildcard cells/*.tcl)
FIT_SOURCES  := lib/fit.tcl lib/model.tcl $(CHAR_SOURCES)

BENCHES := range fine fine_tap_1 fine_mc cover jump power

.PHONY: all cells extracted characterise fits report emit layout wiring predict benches views accuracy test signoff pending check clean

# ----------------------------------------------------------------------------
# Main job on the default specification
# ----------------------------------------------------------------------------

all: cells fits emit layout predict

cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(DRAW_SOURCES)
	bin/temring cells $*

extracted: build/extracted/stamp

build/extracted/stamp: $(CELLS:%=build/gds/%.gds) build/dco/dco.spice build/gds/dco.gds
	$(SIGNOFF) extract signoff/dco.toml
	@touch $@

# ----------------------------------------------------------------------------
# Characterisation and fits at every corner
# ----------------------------------------------------------------------------

characterise: build/char/stamp

build/char/stamp: build/extracted/stamp $(CHAR_SOURCES) $(INPUTS)
	@rm -f $@
	bin/temring characterise
	@touch $@

fits: build/fit/stamp

build/fit/stamp: build/char/stamp $(FIT_SOURCES) $(INPUTS)
	@rm -f $@
	bin/temring fit
	@touch $@

# Run by hand after a change that moves the fits; the document is committed
report: fits
	bin/temring report

# ----------------------------------------------------------------------------
# Top netlist, decoder and benches
# ----------------------------------------------------------------------------

emit: build/dco/dco.spice

build/dco/dco.spice build/dco/dco_decoder.v: $(DRAW_SOURCES)
	bin/temring emit

# ----------------------------------------------------------------------------
# Top layout and LEF abstract
# ----------------------------------------------------------------------------

layout: build/gds/dco.gds

build/dco/dco_layout.tcl build/dco/wires.tcl &: $(DRAW_SOURCES)
	bin/temring layout

build/gds/dco.gds build/dco/dco.lef &: build/dco/dco_layout.tcl
	@mkdir -p build/log build/gds
	@rm -f build/gds/dco.gds build/dco/dco.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		build/dco/dco_layout.tcl > build/log/magic_dco.log 2>&1 < /dev/null || \
		{ echo "magic failed on build/dco/dco_layout.tcl; see build/log/magic_dco.log"; exit 1; }
	@test -s build/gds/dco.gds && test -s build/dco/dco.lef || \
		{ echo "magic wrote no build/gds/dco.gds or build/dco/dco.lef"; exit 1; }

benches: $(BENCHES:%=build/dco/bench/%.steps)

build/dco/bench/%.steps: build/dco/dco.spice build/fit/stamp $(DRAW_SOURCES) lib/bench.tcl benches/limits.tcl
	bin/temring bench $*

# Run by hand after a change to the size set; the views are committed
views: emit layout
	cp build/dco/dco.spice views/dco.spice
	cp build/dco/dco_decoder.v views/dco_decoder.v
	cp build/dco/dco.lef views/dco.lef

# ----------------------------------------------------------------------------
# Wiring capacitance of the top cell, fitted to its extraction
# ----------------------------------------------------------------------------

wiring: build/fit/wiring.tcl

build/fit/wiring.tcl: build/extracted/stamp build/dco/wires.tcl
	bin/temring wiring

# ----------------------------------------------------------------------------
# Predicted periods and fine steps at every corner, and the size trace
# ----------------------------------------------------------------------------

predict: build/dco/predict.tcl

build/dco/predict.tcl build/dco/trace.tcl &: build/fit/stamp build/fit/wiring.tcl build/dco/wires.tcl $(SOURCES)
	bin/temring predict

# ----------------------------------------------------------------------------
# Step limits of the fine benches, a study outside CI
# ----------------------------------------------------------------------------
# Run by hand with make -j after a change to the size set or the floorplan.
# benches/limits.tcl is committed, and build/accuracy/table.txt goes into
# the simulation cost document (Ring DCO Testbenches: Simulation Cost).

ACCURACY_RUNS := $(foreach bench,fine fine_tap_1,$(foreach corner,tt ss_hot ss_cold ff_cold,\
                 $(foreach limit,1 10 5 2,build/accuracy/$(bench).$(corner).$(limit).txt)))

accuracy: $(ACCURACY_RUNS)
	$(TCLSH) benches/study/accuracy.tcl table

build/accuracy/%.txt: build/extracted/stamp build/fit/stamp build/dco/dco.spice benches/study/accuracy.tcl lib/bench.tcl
	$(TCLSH) benches/study/accuracy.tcl run $(subst ., ,$*)

# ----------------------------------------------------------------------------
# Own tests, sign-off and the open list
# ----------------------------------------------------------------------------

test: extracted fits emit wiring predict
	$(TCLSH) tests/all.tcl

signoff: cells emit layout predict
	$(MAKE) --no-print-directory -j$$(nproc) benches
	@mkdir -p build
	@date +%s > build/signoff.start
	$(SIGNOFF) run signoff/dco.toml | tee build/signoff.txt; exit $${PIPESTATUS[0]}

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# The markers under build/ci and the faults folder of signoff start the
# phases that .ci/timed.py times, so they are removed before the build
check:
	@rm -rf build/ci build/signoff/dco/faults
	$(MAKE) --no-print-directory cells extracted fits emit wiring predict
	@mkdir -p build/ci && touch build/ci/tests
	$(MAKE) --no-print-directory test
	@touch build/ci/checks
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
