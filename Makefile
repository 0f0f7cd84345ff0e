# meridian-root -- one Makefile for every block. `make help` lists the targets and variables.
# Kits come from $(PDK_ROOT) (default /opt/pdk); nothing of a kit is copied here.

SHELL   := /bin/bash
TCLSH   ?= tclsh
BLOCKS  := $(notdir $(patsubst %/block.tcl,%,$(wildcard blocks/*/block.tcl)))
BLOCK   ?= sqrt_cell
FORM    ?= long
BUILD   ?= build
# block: the committed blocks/BLOCK/datasheet.md; else a folder: DATASHEET/BLOCK/datasheet.md
DATASHEET ?= block
# the hand analysis's report folder (the committed analysis/ by default)
ANALYSIS ?= analysis
# the planted faults of 'make faults' (default: every fault of the block)
FAULTS  ?=
export PDK_ROOT ?= /opt/pdk

# $(RUN) NAME CMD...: a step; when it fails it says its own exit code and what it means
# ('make: step NAME exited 4 (not judged)'); make then stops with its own 2
RUN   = bash flow/step.sh
# $(call sheet,BLOCK) -- the -datasheet argument of flow/signoff.tcl / the OUT.md of flow/datasheet.tcl
sheet = $(if $(filter block,$(DATASHEET)),block,$(DATASHEET)/$(1)/datasheet.md)
LAY   = $(abspath $(BUILD)/$(BLOCK)/layout)
SIM   = $(BUILD)/$(BLOCK)/sim

.PHONY: help kit deps analysis signoff test sim mc cace cace-sheet views xcheck layout drc lvs pex ring match check faults datasheet clean

help: ## list the targets and the variables
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'
	@echo "  blocks: $(BLOCKS)"
	@echo "variables (make VAR=value TARGET, or the environment):"
	@echo "  PDK_ROOT   the kits' folder (now $(PDK_ROOT)); a kit is PDK_ROOT/KIT (sky130A, ihp-sg13g2)"
	@echo "  MR_KIT     run every step on this kit instead of each block's block(kit) (ports, tests)"
	@echo "  MR_JOBS    processes at a time (default: the number of cores); one thread each"
	@echo "  MR_ENGINE  the pre-layout engine of the sign-off: cace or fallback (default: cace when installed)"
	@echo "  FORM       long (default, the sign-off) or short (the CI set) -- now $(FORM)"
	@echo "  BLOCK      the block of the per-step targets -- now $(BLOCK)"
	@echo "  BUILD      the run folder (default build) -- now $(BUILD)"
	@echo "  DATASHEET  block (default: rewrite blocks/BLOCK/datasheet.md) or a folder: DATASHEET/BLOCK/datasheet.md"
	@echo "  ANALYSIS   the hand analysis's report folder (default analysis, the committed one)"
	@echo "  FAULTS     the faults 'make faults' plants (default: all of BLOCK's)"
	@echo "A failing step prints 'make: step NAME exited CODE (MEANING)': 1 miss, 2 bad input, 3 nokit,"
	@echo "4 not judged; make itself then exits 2."

kit: ## check every block's kit under PDK_ROOT (MR_KIT overrides) before anything is installed or run
	@$(RUN) kit $(TCLSH) flow/kit.tcl $(BLOCKS)

deps: ## check the tools the flow needs; install what is missing (Debian's packages; CACE, pinned, into .tools/)
	@$(RUN) deps bash flow/install-deps.sh

analysis: kit deps ## hand analysis: square-law fits, eq. (11), the design plan -> ANALYSIS/report.md, plan.tsv
	$(RUN) analysis $(TCLSH) analysis/report.tcl -out $(BUILD)/analysis -dest $(ANALYSIS)

signoff: kit deps analysis ## MAIN JOB: hand analysis, then the sign-off of every block (FORM; datasheets: DATASHEET)
	@for b in $(BLOCKS); do echo "$(TCLSH) flow/signoff.tcl $$b -form $(FORM) -out $(BUILD)/$$b -datasheet $(call sheet,$$b)"; \
	    $(RUN) signoff_$$b $(TCLSH) flow/signoff.tcl $$b -form $(FORM) -out $(BUILD)/$$b -datasheet $(call sheet,$$b) || exit; done

test: kit deps ## THE TESTS (CI): short-form sign-off, planted faults, bad input, MC repeatability, every target
	@$(RUN) test $(TCLSH) tests/run.tcl -out $(BUILD)/Tests.CI

sim: ## pre-layout benches of BLOCK over corners x temperatures x supplies: every corner run with a sweep (FORM)
	@runs=$$($(RUN) sim $(TCLSH) flow/runs.tcl $(BLOCK) corners) || exit; \
	for r in $$runs; do echo "$(TCLSH) flow/bench.tcl $(BLOCK) $$r $(SIM) -form $(FORM)"; \
	    $(RUN) sim_$$r $(TCLSH) flow/bench.tcl $(BLOCK) $$r $(SIM) -form $(FORM) || exit; done

mc: ## fixed-seed mismatch Monte Carlo of BLOCK (FORM)
	@runs=$$($(RUN) mc $(TCLSH) flow/runs.tcl $(BLOCK) mc) || exit; \
	for r in $$runs; do echo "$(TCLSH) flow/bench.tcl $(BLOCK) $$r $(SIM) -form $(FORM)"; \
	    $(RUN) mc_$$r $(TCLSH) flow/bench.tcl $(BLOCK) $$r $(SIM) -form $(FORM) || exit; done

cace: kit deps ## CACE on every block's datasheet (blocks/*/cace/KIT.yaml, FORM); FORM=long: then CACE and the fallback raced on the pvt run's whole sweep
	@for b in $(BLOCKS); do \
	    $(RUN) cace_$$b $(TCLSH) flow/cace.tcl $$b -form $(FORM) -out $(BUILD)/$$b/cace || exit; \
	    if [ "$(FORM)" = long ]; then \
	        $(RUN) race_$$b $(TCLSH) flow/cace_compare.tcl $$b -race pvt -out $(BUILD)/$$b/compare || exit; \
	    else echo "race $$b: not run (the whole pvt sweep through both engines is the long form: FORM=long)"; fi; done

cace-sheet: ## rewrite every block's CACE datasheet from spec/spec.tsv and block.tcl, and check it
	@for b in $(BLOCKS); do $(RUN) cace-sheet_$$b $(TCLSH) flow/cace_sheet.tcl $$b || exit; done

views: ## rewrite every block's schematic and bench views (blocks/*/xschem/NAME.svg, xschem headless; tclsh flow/views.tcl -check judges them)
	@$(RUN) views $(TCLSH) flow/views.tcl $(BLOCKS)

xcheck: ## the independent cross-check of BLOCK's figures (after make sim mc, FORM)
	@runs=$$($(RUN) xcheck $(TCLSH) flow/runs.tcl $(BLOCK) all) || exit; \
	meas=$$(for r in $$runs; do echo $(SIM)/$$r-pre.meas; done); \
	echo "$(TCLSH) flow/crosscheck.tcl $(BLOCK) -out $(BUILD)/$(BLOCK) -form $(FORM)" $$meas; \
	$(RUN) xcheck $(TCLSH) flow/crosscheck.tcl $(BLOCK) -out $(BUILD)/$(BLOCK) -form $(FORM) $$meas

layout: ## Magic layout of BLOCK -> BUILD/BLOCK/layout (GDS never committed)
	$(RUN) layout $(TCLSH) flow/layout_flow.tcl build $(BLOCK) $(LAY)

drc: layout ## Magic drc(full) and KLayout sky130A_mr.drc on BLOCK
	$(RUN) drc $(TCLSH) flow/layout_flow.tcl drc $(BLOCK) $(LAY)
	$(RUN) kdrc $(TCLSH) flow/layout_flow.tcl kdrc $(BLOCK) $(LAY)

lvs: layout ## netgen LVS of BLOCK (unique match, no property or pin errors)
	$(RUN) lvs $(TCLSH) flow/layout_flow.tcl lvs $(BLOCK) $(LAY)

ring: layout ## guard-ring check of BLOCK
	$(RUN) ring $(TCLSH) flow/layout_flow.tcl ring $(BLOCK) $(LAY)

match: layout ## matching check of BLOCK (common centroid, unit counts, orientation, end dummies)
	$(RUN) match $(TCLSH) flow/match_check.tcl $(BLOCK) $(LAY)

pex: layout ## extraction (C, and R+C) and the post-layout benches of BLOCK
	$(RUN) extract_pex $(TCLSH) flow/layout_flow.tcl extract $(BLOCK) $(LAY) pex
	$(RUN) extract_rcx $(TCLSH) flow/layout_flow.tcl extract $(BLOCK) $(LAY) rcx
	$(RUN) post_pex $(TCLSH) flow/bench.tcl $(BLOCK) post $(SIM) -form $(FORM) -stage pex -dut $(LAY)/$(BLOCK).pex.spice
	$(RUN) post_rcx $(TCLSH) flow/bench.tcl $(BLOCK) post $(SIM) -form $(FORM) -stage rcx -dut $(LAY)/$(BLOCK).rcx.spice

check: ## spec check of every .meas under BUILD (benches and layout areas; the table, then the unmet list of the brief from BUILD's evidence)
	$(RUN) check $(TCLSH) flow/spec_check.tcl spec/spec.tsv $(if $(wildcard $(BUILD)),-run $(BUILD)) $(wildcard $(BUILD)/*/sim/*.meas) $(wildcard $(BUILD)/*/layout/layout.meas)

faults: ## plant BLOCK's faults (FAULTS) in copies and check each is caught (after signoff or make layout)
	$(RUN) faults $(TCLSH) flow/faults.tcl $(BLOCK) $(BUILD)/$(BLOCK) $(FAULTS)

datasheet: ## rewrite BLOCK's datasheet (DATASHEET) from the last sign-off run
	$(RUN) datasheet $(TCLSH) flow/datasheet.tcl $(BLOCK) $(BUILD)/$(BLOCK) $(if $(filter block,$(DATASHEET)),,$(DATASHEET)/$(BLOCK)/datasheet.md)

clean: ## remove BUILD
	rm -rf $(BUILD)
