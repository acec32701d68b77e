# Uxbal STB-TDC: per-cell flow. Every target reads its cell's folder cells/$(CELL)
# and writes under build/$(CELL); build/ is never committed.
#   make gds|drc|lvs|pex|sim|check CELL=comparator
#   make corners CELL=comparator   all nine corners, schematic and extracted
#   make signoff                   the main job: every cell, then the unmet list
#   make test                      the test suite (what .ci/run calls)
CELL    ?= comparator
CELLS   ?= comparator
TCLSH   ?= tclsh
# corners of the CI short form; `make corners` runs all nine
CORNERS ?= ci
VIEWS   ?= sch pex

.PHONY: gds drc lvs pex sim check corners signoff unmet test spec-copy clean

gds:
	$(TCLSH) flow/gds.tcl $(CELL)
drc: gds
	$(TCLSH) flow/drc.tcl $(CELL)
lvs: gds
	$(TCLSH) flow/lvs.tcl $(CELL)
pex: gds
	$(TCLSH) flow/pex.tcl $(CELL)
sim:
	$(TCLSH) flow/sim.tcl $(CELL) "$(VIEWS)" $(CORNERS)
check:
	$(TCLSH) flow/check.tcl $(CELL) $(CORNERS)
corners:
	$(MAKE) pex CELL=$(CELL)
	$(TCLSH) flow/sim.tcl $(CELL) "$(VIEWS)" all
	$(TCLSH) flow/check.tcl $(CELL) all
signoff:
	$(TCLSH) flow/signoff.tcl $(CELLS)
unmet:
	$(TCLSH) flow/unmet.tcl
test:
	$(TCLSH) tests/run.tcl
# copy the specification table out of the request, unchanged
spec-copy:
	$(TCLSH) flow/spec_copy.tcl ../shared/references/readout-request.md spec/request-table.md
clean:
	rm -rf build
