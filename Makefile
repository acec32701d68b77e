# Uxbal STB-TDC: per-cell flow. Every target reads its cell's folder cells/$(CELL)
# and writes under build/$(CELL); build/ is never committed.
#   make gds|drc|lvs|pex|sim|check CELL=comparator
#   make corners CELL=comparator   all nine corners, schematic and extracted
#   make uses CELL=comparator      the extraction of the cells a cell's benches include
#   make capcorners                T0 of the reference with a real MIM unit at the kit's capacitor corners (printed, not judged)
#   make signoff                   the main job: every cell, then the unmet list
#   make test                      the test suite (what .ci/run calls)
#   make model ?WEIGHTS=file?      the behavioural loop on a weights file (default: ideal 8-bit)
#   make facts                     the facts of section 4.1 recomputed (build/model/facts.txt)
#   make model-readme              regenerates model/README.md (facts, loop cases, benchmark)
#   make budget                    the converter's budget: doc/budget.md (and build/budget/derived.tcl)
#   make readme CELL=comparator    the figures section of the cell's README, from its last check
#   make best CELL=comparator      records the listed figures' best values (spec/best/CELL.tcl) from its last check (RESET=1: that check's values)
#   make ci-time                   .ci/run on two cores on a fresh clone of HEAD; writes doc/ci-time.md
CELL    ?= comparator
CELLS   ?= reference comparator
TCLSH   ?= tclsh
# corners of the CI short form; `make corners` runs all nine. VIEWS: both
# by default (the extracted one judged, the schematic printed beside); CI's
# short form passes VIEWS=pex (spec/ci.tcl, CI_VIEWS)
CORNERS ?= ci
VIEWS   ?= sch pex

# the weights file of `make model`
WEIGHTS ?= build/model/ideal8.txt

.PHONY: gds drc lvs pex uses sim check corners capcorners signoff unmet test spec-copy fixtures model facts model-readme model-cases budget readme best ci-time clean

gds:
	$(TCLSH) flow/gds.tcl $(CELL)
drc: gds
	$(TCLSH) flow/drc.tcl $(CELL)
lvs: gds
	$(TCLSH) flow/lvs.tcl $(CELL)
pex: gds
	$(TCLSH) flow/pex.tcl $(CELL)
# the cells whose extracted netlist a cell's benches include (the comparator
# takes its threshold and bias from the reference's): extracted first
USES_comparator = reference
uses:
	@for c in $(USES_$(CELL)); do $(MAKE) -s pex CELL=$$c || exit 1; done
sim: uses
	$(TCLSH) flow/sim.tcl $(CELL) "$(VIEWS)" $(CORNERS)
# the check, then the cell's per-step delays through the behavioural loop
# (the loop step: the comparator's delays; other cells have none)
LOOP_comparator = yes
check:
	$(TCLSH) flow/check.tcl $(CELL) $(CORNERS) -views "$(VIEWS)"
	$(if $(LOOP_$(CELL)),$(TCLSH) model/cell_loop.tcl $(CELL))
corners:
	$(MAKE) uses CELL=$(CELL)
	$(MAKE) pex CELL=$(CELL)
	$(TCLSH) flow/sim.tcl $(CELL) "$(VIEWS)" all
	$(TCLSH) flow/check.tcl $(CELL) all -views "$(VIEWS)"
	$(if $(LOOP_$(CELL)),$(TCLSH) model/cell_loop.tcl $(CELL))
# the reference's T0 with a real MIM unit at tt and at the kit's capacitor
# corners hh and ll (FETs at tt; outside the specification's corners)
capcorners:
	$(TCLSH) flow/sim.tcl reference sch tt_27,hh_27,ll_27 -only dc -out build/reference/capcorners
	@for c in tt_27 hh_27 ll_27; do printf '%s ' $$c; grep '^RESULT t0_mim_1v80 ' build/reference/capcorners/sch/$$c/dc/out.txt || exit 1; done
readme:
	$(TCLSH) flow/cell_readme.tcl $(CELL)
best:
	$(TCLSH) flow/best.tcl $(CELL) $(if $(RESET),-reset)
ci-time:
	$(TCLSH) flow/ci_time.tcl
signoff:
	$(TCLSH) flow/signoff.tcl $(CELLS)
unmet:
	$(TCLSH) flow/unmet.tcl
test:
	$(TCLSH) tests/run.tcl
build/model/ideal8.txt: model/mkweights.tcl model/weights.tcl model/stb.tcl
	$(TCLSH) model/mkweights.tcl -o $@ -comment "ideal 8-bit weights, T = 1000 ns (the default of make model)"
model: build/model/ideal8.txt
	$(TCLSH) model/loop.tcl $(WEIGHTS) -out build/model/loop.txt
facts:
	$(TCLSH) model/facts.tcl -out build/model/facts.txt
budget:
	$(TCLSH) model/budget.tcl -out doc/budget.md -derived build/budget/derived.tcl
model-readme: facts
	$(TCLSH) model/report.tcl build/model/facts.txt model/README.md
# the weights files of tests/cases/model (committed; rewritten only by this)
model-cases:
	$(TCLSH) tests/cases/model/make_cases.tcl
# the reference documents the tests read, copied unchanged from the shared
# folder into tests/fixtures/references (so that a clone alone runs the
# tests), then table 5.5 of the dissertation out of its copy
REFS ?= ../shared/references
FIXREFS = tests/fixtures/references
# the cases that issues name (input, expected answer, where it comes from),
# copied unchanged from the shared folder into tests/fixtures/cases/c-ID,
# except a GDS, of which only its digest is written (flow/fixture_digest.tcl:
# a GDS is never committed; the test rebuilds it from the commit the case
# names); tests/test_cases.tcl runs them
CASES ?= ../shared/cases
CASE_IDS = c-001 c-002 c-003
fixtures:
	mkdir -p $(FIXREFS)
	install -m 644 $(REFS)/readout-request.md $(REFS)/clockless-stb-tdc-dissertation.txt $(FIXREFS)/
	for c in $(CASE_IDS); do mkdir -p tests/fixtures/cases/$$c && for f in $(CASES)/$$c/*; do \
	  case $$f in *.gds) $(TCLSH) flow/fixture_digest.tcl $$f tests/fixtures/cases/$$c/$$(basename $$f).sha256 ;; \
	  *) install -m 644 $$f tests/fixtures/cases/$$c/ ;; esac || exit 1; done; done
	$(TCLSH) flow/fixture_copy.tcl $(FIXREFS)/clockless-stb-tdc-dissertation.txt tests/fixtures/dissertation-table-5-5.txt
# copy the specification table out of the request (its copy in tests/fixtures), unchanged
spec-copy:
	$(TCLSH) flow/spec_copy.tcl $(FIXREFS)/readout-request.md spec/request-table.md
clean:
	rm -rf build
