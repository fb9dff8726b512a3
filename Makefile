SHELL := /bin/bash
.DELETE_ON_ERROR:

CELLS := zu_pbuf zu_nbuf zu_nxor2 zu_pmaj3 zu_tap
LOGIC_CELLS := zu_pbuf zu_nbuf zu_nxor2 zu_pmaj3
CONFIG := signoff/zuphase.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GENERATOR := cells/lib/make_cell.tcl
LIBRARY := $(wildcard cells/lib/*.tcl cells/lib/*.py)
PYTHON := $(or $(PYTHON_EXE),python3)

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)

.PHONY: all cells extract symmetry symmetry-check lef lef-update signoff test clean kit

all: cells extract symmetry lef signoff

# KIT
# Without the kit Magic stops at its first device with "No import routine", so it is checked first.
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic setup of the kit at $(MAGICRC): PDK_ROOT must hold ihp-sg13g2"; exit 1; }
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || { echo "$(PYTHON) has no klayout module: set PYTHON_EXE to a python that has it"; exit 1; }

# LAYOUT
cells: $(GDS)

# Magic can exit 0 after a Tcl error, so the old views are removed first and every view is required afterwards.
# The generators read their device sizes from the CDL, so it is a prerequisite too.
build/gds/%.gds build/mag/%.mag build/lef/%.lef: cells/%.tcl cells/%.cdl $(GENERATOR) $(LIBRARY) | kit
	@mkdir -p build/gds build/mag build/lef build/log
	@rm -f build/gds/$*.gds build/mag/$*.mag build/lef/$*.lef
	@echo "magic $*"
	@CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(GENERATOR) </dev/null >build/log/$*.magic.log 2>&1 \
		|| { tail -n 40 build/log/$*.magic.log; exit 1; }
	@for view in build/gds/$*.gds build/mag/$*.mag build/lef/$*.lef; do \
		test -s $$view || { tail -n 40 build/log/$*.magic.log; echo "$$view was not written"; exit 1; }; \
	done

# EXTRACTION
extract: $(NETLISTS)

$(NETLISTS) &: $(GDS) $(CELLS:%=cells/%.cdl) $(CONFIG) | kit
	signoff extract $(CONFIG) $(CELLS)

# SYMMETRY
# Tolerances in fF, from the long chain with the asymmetry planted (x_long1_skew_typ_200,
# the circuit note): a capacitance to a moving net, and one to a quiet net (supply or bias).
SYMMETRY_TOLERANCE := 0.05
QUIET_NETS := VDD VSS VBP VBN
SYMMETRY_QUIET_TOLERANCE := 0.20
# The balance of a self-mapped input pair (the *.BALANCE lines of a CDL), in fF, from the chain of
# zu_nxor2 with the asymmetry planted on A_T (x_nxor2_skew_*_typ_200, the circuit note).
BALANCE_TOLERANCE := 0.05
comma := ,
space := $(subst x, ,x)

CHECK_SYMMETRY = tclsh cells/lib/symmetry.tcl -tolerance $(SYMMETRY_TOLERANCE) \
	-quiet $(subst $(space),$(comma),$(strip $(QUIET_NETS))) -quiet-tolerance $(SYMMETRY_QUIET_TOLERANCE) \
	-balance-tolerance $(BALANCE_TOLERANCE) $(LOGIC_CELLS)

symmetry: extract
	$(CHECK_SYMMETRY)

# The same check on the netlists as they stand in build/extracted, for a faulty
# layout that signoff extract refuses and Magic alone has extracted.
symmetry-check:
	$(CHECK_SYMMETRY)

# ABSTRACTS
lef: $(LEF)

lef-update: $(LEF)
	@mkdir -p lef
	cp $(LEF) lef/

# SIGN-OFF
signoff: cells extract lef
	signoff run $(CONFIG)

# TESTS
# The flow still runs after a failed unit test, so one run reports both, and the test count is repeated last.
test: | kit
	@mkdir -p build; status=0; \
	set -o pipefail; tclsh tests/all.tcl | tee build/tests.log || status=1; \
	$(MAKE) all || status=1; \
	echo "unit tests: $$(tail -n 1 build/tests.log)"; \
	exit $$status

clean:
	rm -rf build
