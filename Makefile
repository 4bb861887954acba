MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh

export PDK := ihp-sg13g2

# Debian's own interpreter with Debian's python3-numpy, which PEP 668 allows
# on a plain machine where pip into the system is refused
export PYTHON ?= /usr/bin/python3

LEAVES := $(wildcard mag/leaf/*.mag)
LIBRARY := $(wildcard lib/rebar/*.tcl)
TABLES := $(wildcard cells/*.cells)
REBAR_CELLS := $(shell awk '!/^[ \t]*(\#|$$)/ {print $$1}' $(TABLES))

SINK4_TABLE := sink4/sink4.cells
SINK4_CELLS := $(shell awk '!/^[ \t]*(\#|$$)/ {print $$1}' $(SINK4_TABLE))

.PHONY: all layouts netlists sink4 test unit check-layout check-latchup signoff cross-check loop-second clean
all: layouts netlists sink4

include study/study.mk
include sink4/amp.mk
include sink4/bias.mk
include sink4/layout.mk

layouts: build/mag/.built build/mag/.sink4
build/mag/.built: $(TABLES) $(LEAVES) $(LIBRARY)
	@mkdir -p build/mag
	REBAR_TABLE="$(TABLES)" REBAR_OUT=build/mag $(MAGIC) lib/rebar/build.tcl > build/mag/build.log 2>&1 \
	    || { cat build/mag/build.log; exit 1; }
	@for cell in $(REBAR_CELLS); do test -s build/mag/$$cell.mag || { echo "no layout for $$cell"; cat build/mag/build.log; exit 1; }; done
	@touch $@

# the sink's cells, tiled from its own table beside the library's
build/mag/.sink4: $(SINK4_TABLE) $(LEAVES) $(LIBRARY)
	@mkdir -p build/mag
	REBAR_TABLE="$(SINK4_TABLE)" REBAR_OUT=build/mag $(MAGIC) lib/rebar/build.tcl > build/mag/build_sink4.log 2>&1 \
	    || { cat build/mag/build_sink4.log; exit 1; }
	@for cell in $(SINK4_CELLS); do test -s build/mag/$$cell.mag || { echo "no layout for $$cell"; cat build/mag/build_sink4.log; exit 1; }; done
	@touch $@

netlists: build/spice/.built build/spice/.sink4
build/spice/.built: $(TABLES) $(LIBRARY)
	$(TCLSH) lib/rebar/netlists.tcl build/spice $(TABLES)
	@touch $@

build/spice/.sink4: $(SINK4_TABLE) $(LIBRARY)
	$(TCLSH) lib/rebar/netlists.tcl build/spice $(SINK4_TABLE)
	@touch $@

sink4: build/spice/sink4.spice
build/spice/sink4.spice: $(SINK4_TABLE) sink4/sink4.spice $(LIBRARY)
	$(TCLSH) lib/rebar/netlists.tcl build/spice/sink4 $(SINK4_TABLE)
	{ echo "* sink4: library cells written from $(SINK4_TABLE), then sink4/sink4.spice, joined by make"; \
	  cat build/spice/sink4/*.spice sink4/sink4.spice; } > $@

# the whole sink is held to its floorplan's rings as well
check-layout: layouts build/layout/mag/sink4.mag
	$(TCLSH) lib/rebar/check.tcl -path mag/leaf -path build/mag -path build/amp/mag -path build/bias/mag \
	    $(TABLES:%=-table %) -table $(SINK4_TABLE) -table sink4/layout.cells \
	    $(REBAR_CELLS:%=build/mag/%.mag) $(SINK4_CELLS:%=build/mag/%.mag) build/layout/mag/sink4.mag

# LU.b as the rule is written, judged on the GDS that Magic writes of each
# cell. A check is named by its entry in LATCHUP_CELLS, whose last field is
# the cell.
LATCHUP := build/latchup
LATCHUP_PATH := build/mag build/amp/mag build/bias/mag build/layout/mag
LATCHUP_CELLS := $(REBAR_CELLS:%=rebar:drc:%) $(SINK4_CELLS:%=rebar:drc:%) \
    $(addprefix sink4:drc:,sink4_amp sink4_amp_ref sink4_bias sink4)
LATCHUP_BARE := $(shell awk '$$2 == "cmim_array" {print $$1}' $(TABLES) $(SINK4_TABLE))

check-latchup: layouts build/layout/mag/sink4.mag
	@rm -rf $(LATCHUP)
	@mkdir -p $(LATCHUP)
	GDS_PATH="$(LATCHUP_PATH)" GDS_OUT=$(LATCHUP)/gds \
	    GDS_CELLS="$(foreach entry,$(LATCHUP_CELLS),$(lastword $(subst :, ,$(entry))))" \
	    $(MAGIC) lib/rebar/gds.tcl > $(LATCHUP)/gds.log 2>&1 || { cat $(LATCHUP)/gds.log; exit 1; }
	klayout -b -r lib/rebar/latchup.py -rd gds=$(LATCHUP)/gds -rd cells="$(LATCHUP_CELLS)" \
	    -rd report=$(LATCHUP)/report.txt -rd bare="$(LATCHUP_BARE)"

unit:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/rebar.toml
	signoff run signoff/sink4.toml

# each stage's wall and CPU time go to build/stages for .ci/run's table
STAGE := bash .ci/stage

# reads the netlist and figures that the last signoff run of the sink left
cross-check: sink4
	$(TCLSH) bench/sink4/cross_check.tcl build/signoff/sink4

# channel 1's loop on the same netlist, broken at its amplifier's inputs
loop-second: sink4
	$(TCLSH) bench/sink4/loop_second.tcl build/signoff/sink4

test:
	@rm -rf build/stages
	$(STAGE) build $(MAKE) --no-print-directory all
	$(STAGE) unit $(TCLSH) tests/all.tcl
	$(STAGE) layout_check $(MAKE) --no-print-directory check-layout
	$(STAGE) latchup $(MAKE) --no-print-directory check-latchup
	$(STAGE) study_short $(MAKE) --no-print-directory study-short
	$(STAGE) signoff_rebar signoff run signoff/rebar.toml
	$(STAGE) signoff_sink4 signoff run signoff/sink4.toml
	$(STAGE) cross_check $(MAKE) --no-print-directory cross-check
	$(STAGE) loop_second $(MAKE) --no-print-directory loop-second

clean:
	rm -rf build
