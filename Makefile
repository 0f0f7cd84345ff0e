# meridian-root -- one Makefile for every block. `make help` lists the targets.
# Kits come from $(PDK_ROOT) (default /opt/pdk); nothing of a kit is copied here.

SHELL   := /bin/bash
TCLSH   ?= tclsh
BLOCKS  := $(notdir $(patsubst %/block.tcl,%,$(wildcard blocks/*/block.tcl)))
BLOCK   ?= sqrt_cell
FORM    ?= long
BUILD   := build
export PDK_ROOT ?= /opt/pdk

.PHONY: help deps analysis signoff test sim mc cace cace-sheet xcheck layout drc lvs pex ring match check faults datasheet clean

help: ## list the targets
	@grep -E '^[a-z_-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  %-10s %s\n", $$1, $$2}'
	@echo "  blocks: $(BLOCKS)   (BLOCK=$(BLOCK) FORM=$(FORM) for the per-step targets)"

deps: ## check the tools the flow needs; install what is missing (Debian's packages; CACE, pinned, into .tools/)
	@bash flow/install-deps.sh

analysis: deps ## hand analysis: square-law fits, eq. (11), the design plan -> analysis/report.md, plan.tsv
	$(TCLSH) analysis/report.tcl -out $(BUILD)/analysis

signoff: deps analysis ## MAIN JOB: hand analysis, then the long-form sign-off of every block (datasheets)
	@set -e; for b in $(BLOCKS); do $(TCLSH) flow/signoff.tcl $$b -form $(FORM) -out $(BUILD)/$$b; done

test: deps ## THE TESTS (CI): short-form sign-off, planted faults, bad input, MC repeatability
	@$(TCLSH) tests/run.tcl -out $(BUILD)/Tests.CI

sim: ## pre-layout benches over corners x temperatures x supplies (BLOCK, FORM)
	$(TCLSH) flow/bench.tcl $(BLOCK) pvt $(BUILD)/$(BLOCK)/sim -form $(FORM)

mc: ## fixed-seed mismatch Monte Carlo (BLOCK, FORM)
	$(TCLSH) flow/bench.tcl $(BLOCK) mc $(BUILD)/$(BLOCK)/sim -form $(FORM)

cace: deps ## CACE on every block's datasheet (blocks/*/cace/KIT.yaml, FORM), then CACE and the fallback raced on the pvt run's whole sweep
	@set -e; for b in $(BLOCKS); do \
	    $(TCLSH) flow/cace.tcl $$b -form $(FORM) -out $(BUILD)/$$b/cace; \
	    $(TCLSH) flow/cace_compare.tcl $$b -race pvt -out $(BUILD)/$$b/compare; done

cace-sheet: ## rewrite every block's CACE datasheet from spec/spec.tsv and block.tcl, and check it
	@set -e; for b in $(BLOCKS); do $(TCLSH) flow/cace_sheet.tcl $$b; done

xcheck: ## the independent cross-check of BLOCK's figures (after make sim mc, FORM)
	$(TCLSH) flow/crosscheck.tcl $(BLOCK) -out $(BUILD)/$(BLOCK) -form $(FORM) $(wildcard $(BUILD)/$(BLOCK)/sim/*-pre.meas)

layout: ## Magic layout of BLOCK -> build/BLOCK/layout (GDS never committed)
	$(TCLSH) flow/layout_flow.tcl build $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout)

drc: layout ## Magic drc(full) and KLayout sky130A_mr.drc on BLOCK
	$(TCLSH) flow/layout_flow.tcl drc $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout)
	$(TCLSH) flow/layout_flow.tcl kdrc $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout)

lvs: layout ## netgen LVS of BLOCK (unique match, no property or pin errors)
	$(TCLSH) flow/layout_flow.tcl lvs $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout)

ring: layout ## guard-ring check of BLOCK
	$(TCLSH) flow/layout_flow.tcl ring $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout)

match: layout ## matching check of BLOCK (common centroid, unit counts, orientation, end dummies)
	$(TCLSH) flow/match_check.tcl $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout)

pex: layout ## extraction (C, and R+C) and the post-layout benches of BLOCK
	$(TCLSH) flow/layout_flow.tcl extract $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout) pex
	$(TCLSH) flow/layout_flow.tcl extract $(BLOCK) $(abspath $(BUILD)/$(BLOCK)/layout) rcx
	$(TCLSH) flow/bench.tcl $(BLOCK) post $(BUILD)/$(BLOCK)/sim -form $(FORM) -stage pex -dut $(BUILD)/$(BLOCK)/layout/$(BLOCK).pex.spice
	$(TCLSH) flow/bench.tcl $(BLOCK) post $(BUILD)/$(BLOCK)/sim -form $(FORM) -stage rcx -dut $(BUILD)/$(BLOCK)/layout/$(BLOCK).rcx.spice

check: ## spec check of every .meas under build/ (benches and layout areas; table, then the unmet list)
	$(TCLSH) flow/spec_check.tcl spec/spec.tsv $(wildcard $(BUILD)/*/sim/*.meas) $(wildcard $(BUILD)/*/layout/layout.meas)

faults: ## plant BLOCK's faults in copies and check each is caught (after signoff)
	$(TCLSH) flow/faults.tcl $(BLOCK) $(BUILD)/$(BLOCK)

datasheet: ## rewrite blocks/BLOCK/datasheet.md from the last sign-off run
	$(TCLSH) flow/datasheet.tcl $(BLOCK) $(BUILD)/$(BLOCK)

clean: ## remove build/
	rm -rf $(BUILD)
