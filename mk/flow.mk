# The flow as make rules: every step of every cell is a file under build/ (keeperbench.steps
# lists them), its prerequisites generated into build/deps.mk from the generators' imports, the
# rule file, the CDL and the bench templates (keeperbench.deps). make decides what is current and
# runs independent steps side by side (-j); each recipe makes one file and replaces it atomically.
#
#   make -f mk/flow.mk -j8 checks        every target the test suite asserts on
#   make -f mk/flow.mk -j8 study         every unit of the study, then reports/study.md
#   make -f mk/flow.mk build/lbl_footless/read_ss.json     any one step (and what it needs)
#
# Included by the top Makefile (which sets KB); usable alone with KB set.
FLOW_MK := $(lastword $(MAKEFILE_LIST))
KB ?= PYTHONPATH=src python3 -m keeperbench
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# build/deps.mk is remade when a source it is derived from changes; make then re-reads it.
KB_SOURCES := $(wildcard src/keeperbench/*.py src/keeperbench/cells/*.py) $(wildcard cdl/*.cdl)
build/deps.mk: $(KB_SOURCES) $(wildcard benches/*.spice) $(wildcard lef/*.lef) $(wildcard verilog/*.v)
	@mkdir -p build
	$(KB) deps > $@.tmp && mv $@.tmp $@

-include build/deps.mk

# One recipe per kind of file; the explicit prerequisites come from build/deps.mk. The layout's
# Tcl is rewritten only when its text changes (C.tcl.stamp records that the generator ran), so an
# edit that leaves the layout as it was stops there: make re-reads C.tcl's time after the step.
build/%.tcl.stamp:
	@$(KB) step $@
build/%.gds:
	@$(KB) step $@
build/%.pex.spice:
	@$(KB) step $@
build/%.json:
	@$(KB) step $@
build/%.lib:
	@$(KB) step $@

# Progress: each step prints [done/total], total = the steps this run found out of date (make -n).
define run_goal
@mkdir -p build && : > build/.progress
@n=$$($(MAKE) --no-print-directory -n -f $(FLOW_MK) $(1) | grep -c 'keeperbench step'); \
  echo "flow: $$n steps to run for $(1)"; \
  KB_PROGRESS=$(CURDIR)/build/.progress KB_TOTAL=$$n $(MAKE) --no-print-directory -f $(FLOW_MK) $(1)
endef

.PHONY: checks study check-targets study-targets
checks: build/deps.mk
	$(call run_goal,check-targets)

study: build/deps.mk
	$(call run_goal,study-targets)
	$(KB) report

check-targets: $(CHECK_TARGETS)
study-targets: $(STUDY_TARGETS)

# A step that fails leaves no target; make stops there (or goes on with -k).
.DELETE_ON_ERROR:
