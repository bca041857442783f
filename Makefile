# ============================================================================
# Makefile  sortarc flow, sample and checks
# ============================================================================
PYTHON   ?= .venv/bin/python
BUILD    := build
CLI      := $(PYTHON) -m sortarc.cli
SORTARC  := $(CLI) --build $(BUILD)
JOBS     ?=

export OMP_NUM_THREADS = 1
# The sources of this tree win over the editable install, so that a patched
# copy of the project runs its own code.
export PYTHONPATH := $(CURDIR)/src

# ----------------------------------------------------------------------------
# Cell sets
# ----------------------------------------------------------------------------
# The corners are those of corners.toml, read before the virtual environment
# exists, so the system python3 stands in for it then.
CORNER_PYTHON  := $(if $(wildcard $(PYTHON)),$(PYTHON),python3)
CORNERS        := $(shell PYTHONPATH=$(CURDIR)/src $(CORNER_PYTHON) -m sortarc.cli corners)
ifneq ($(.SHELLSTATUS),0)
$(error the corner table could not be read)
endif
REFERENCE      := $(shell PYTHONPATH=$(CURDIR)/src $(CORNER_PYTHON) -m sortarc.cli corners --reference)

LIB_CELLS      := fa_1 maj3_1 xnor2_2 a2bb2oi_1 mux2i_1 ebufn_8 inv_1 buf_1
LIB_CORNERS    := $(CORNERS)
SAMPLE_CELLS   := maj3_1 xnor2_2 a2bb2oi_1 mux2i_1 ebufn_8
SAMPLE_CORNERS := $(CORNERS)
ALL_CELLS    := $(shell sed 's/\#.*//' cells.txt)

# Magic-extracted netlists, built in a root of their own so that no plain
# file is overwritten by an extracted one
EXTRACTED_BUILD   := $(BUILD)/extracted
EXTRACTED_CELLS   := xnor2_2 mux2i_1
EXTRACTED_CORNERS := $(CORNERS)
PARASITICS        ?= c

.PHONY: all venv analyse sample lib extract extracted samples histograms histograms-sample histograms-extracted write-sample write-lib check-function check-kit check-tristate check-max-capacitance check-reduction check-pi compare-records study-bus study-bus-base bench test signoff-sample signoff signoff-extracted clean

all: sample

venv: .venv/.installed
.venv/.installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
analyse: venv
	$(SORTARC) analyse --cell-list cells.txt

# corner_flow CORNERS CELLS RUN [BUILD LIBRARY]
corner_flow = for corner in $(1); do \
	    $(CLI) --build $(or $(4),$(BUILD)) characterise $(if $(JOBS),-j $(JOBS)) --corner $$corner $(2) && \
	    $(CLI) --build $(or $(4),$(BUILD)) write --corner $$corner $(2) && \
	    $(CLI) --build $(or $(4),$(BUILD)) merge --library $(or $(5),sortarc) --corner $$corner $(2) && \
	    $(CLI) --build $(or $(4),$(BUILD)) report --run "$(3)" --corner $$corner $(2) || exit 1; \
	done

sample: analyse
	$(call corner_flow,$(SAMPLE_CORNERS),$(SAMPLE_CELLS),make sample)
	$(MAKE) check-function CHECK_CORNERS="$(SAMPLE_CORNERS)" CHECK_CELLS="$(SAMPLE_CELLS)"
	$(MAKE) check-tristate CHECK_CORNERS="$(SAMPLE_CORNERS)"
	$(MAKE) check-max-capacitance CHECK_CORNERS="$(SAMPLE_CORNERS)" CHECK_CELLS="$(SAMPLE_CELLS)"
	$(MAKE) check-reduction CHECK_CORNERS="$(SAMPLE_CORNERS)" CHECK_CELLS="$(SAMPLE_CELLS)"
	$(MAKE) check-pi CHECK_CORNERS="$(SAMPLE_CORNERS)" CHECK_CELLS="$(SAMPLE_CELLS)"
	$(MAKE) study-bus-base
	$(MAKE) extracted

lib: analyse
	$(call corner_flow,$(LIB_CORNERS),$(LIB_CELLS),make lib)
	$(MAKE) check-function CHECK_CORNERS="$(LIB_CORNERS)" CHECK_CELLS="$(LIB_CELLS)"
	$(MAKE) check-tristate CHECK_CORNERS="$(LIB_CORNERS)"
	$(MAKE) check-max-capacitance CHECK_CORNERS="$(LIB_CORNERS)" CHECK_CELLS="$(LIB_CELLS)"
	$(MAKE) check-reduction CHECK_CORNERS="$(LIB_CORNERS)" CHECK_CELLS="$(LIB_CELLS)"
	$(MAKE) check-pi CHECK_CORNERS="$(LIB_CORNERS)" CHECK_CELLS="$(LIB_CELLS)"
	$(MAKE) study-bus

# Extracted pair: Magic's netlists, their analysis held equal to the plain
# one's, then the corner flow and the own checks in the extracted root
extract: venv
	$(CLI) --build $(EXTRACTED_BUILD) extract --parasitics $(PARASITICS) $(EXTRACTED_CELLS)

extracted: extract analyse
	$(CLI) --build $(EXTRACTED_BUILD) analyse \
	    --netlist '$(EXTRACTED_BUILD)/netlist/{cell}.spice' $(EXTRACTED_CELLS)
	$(PYTHON) -m sortarc.checks.same_analysis $(BUILD) $(EXTRACTED_BUILD) $(EXTRACTED_CELLS)
	$(call corner_flow,$(EXTRACTED_CORNERS),$(EXTRACTED_CELLS),make extracted,$(EXTRACTED_BUILD),sortarc_extracted)
	for corner in $(EXTRACTED_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.yosys_truth $(EXTRACTED_BUILD)/lib/sortarc_extracted__$$corner.lib \
	        $(foreach cell,$(EXTRACTED_CELLS),$(EXTRACTED_BUILD)/analysis/sky130_fd_sc_hd__$(cell).json) || exit 1; \
	done
	status=0; \
	for corner in $(EXTRACTED_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.max_capacitance $(if $(JOBS),-j $(JOBS)) --build $(EXTRACTED_BUILD) \
	        --library sortarc_extracted --corner $$corner $(EXTRACTED_CELLS) || status=1; \
	done; \
	exit $$status

# rewrite CORNERS CELLS, from cached records
rewrite = for corner in $(1); do \
	    $(SORTARC) write --corner $$corner $(2) && \
	    $(SORTARC) merge --corner $$corner $(2) || exit 1; \
	done

write-sample: venv
	$(call rewrite,$(SAMPLE_CORNERS),$(SAMPLE_CELLS))

write-lib: venv
	$(call rewrite,$(LIB_CORNERS),$(LIB_CELLS))

# Small Liberty samples, committed; signoff/sortarc.toml holds them to the rebuilt files.
SAMPLE_LIBERTY := sky130_fd_sc_hd__inv_1

samples:
	for corner in $(CORNERS); do \
	    mkdir -p samples/$$corner && \
	    cp $(BUILD)/lib/$$corner/$(SAMPLE_LIBERTY).lib samples/$$corner/ || exit 1; \
	done

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------
CHECK_CORNERS  ?= $(SAMPLE_CORNERS)
CHECK_CELLS    ?= $(SAMPLE_CELLS)
TRISTATE_CELLS ?= ebufn_8

# Every step runs even when an earlier one fails, because the kit-Verilog
# check is the one that prints a contention vector as a mismatch.
check-kit: venv
	status=0; \
	$(SORTARC) analyse --cell-list cells.txt || status=1; \
	$(PYTHON) -m sortarc.checks.kit_verilog \
	    $(foreach cell,$(ALL_CELLS),$(BUILD)/analysis/$(cell).json) || status=1; \
	$(PYTHON) -m sortarc.checks.cdl_spice --cell-list cells.txt || status=1; \
	exit $$status

check-function: check-kit
	for corner in $(CHECK_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.yosys_truth $(BUILD)/lib/sortarc__$$corner.lib \
	        $(foreach cell,$(CHECK_CELLS),$(BUILD)/analysis/sky130_fd_sc_hd__$(cell).json) || exit 1; \
	done

# Both three-state checks run at every corner before the target fails, so
# that every report is written.
check-tristate: analyse
	status=0; \
	for corner in $(CHECK_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.tristate_disable --build $(BUILD) --corner $$corner $(TRISTATE_CELLS) || status=1; \
	    $(PYTHON) -m sortarc.checks.tristate_cap --build $(BUILD) --corner $$corner $(TRISTATE_CELLS) || status=1; \
	done; \
	exit $$status

# Every corner is simulated and reported before the target fails.
check-max-capacitance: analyse
	status=0; \
	for corner in $(CHECK_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.max_capacitance $(if $(JOBS),-j $(JOBS)) --build $(BUILD) \
	        --corner $$corner $(CHECK_CELLS) || status=1; \
	done; \
	exit $$status

# Every state of every arc simulated, each dropped state against the tables
# it takes from its class
check-reduction: analyse
	status=0; \
	for corner in $(CHECK_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.reduction $(if $(JOBS),-j $(JOBS)) --build $(BUILD) \
	        --corner $$corner $(CHECK_CELLS) || status=1; \
	done; \
	exit $$status

# Each output's sign-off pi against its ladder, both written as SPEF and read
# back, on the slowest state of every arc
check-pi: analyse
	status=0; \
	for corner in $(CHECK_CORNERS); do \
	    $(PYTHON) -m sortarc.checks.pi_ladder $(if $(JOBS),-j $(JOBS)) --build $(BUILD) \
	        --corner $$corner $(CHECK_CELLS) || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Record comparison
# ----------------------------------------------------------------------------
# The records of an earlier build (OLD) against this tree's own, in both the
# plain and the extracted root. COMPARE_REPORT also writes the report there.
OLD            ?=
NEW            ?= $(BUILD)
COMPARE_REPORT ?=

compare-records: venv
	$(if $(OLD),,$(error give OLD, the build folder to compare against))
	$(PYTHON) -m sortarc.compare_records $(OLD) $(NEW) $(if $(COMPARE_REPORT),--out $(COMPARE_REPORT))

# ----------------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------------
# The whole bus study runs in make lib. CI runs its base scope alone, the ten
# representatives at the base point, to keep within the CI budget.
study-bus: venv
	$(SORTARC) study bus --scope whole $(if $(JOBS),-j $(JOBS)) --run "make study-bus"

study-bus-base: venv
	$(SORTARC) study bus --scope base $(if $(JOBS),-j $(JOBS)) --run "make study-bus-base"

# Two test processes (pytest-xdist), or the one process with TEST_WORKERS=0
TEST_WORKERS ?= 2

test: venv
	.venv/bin/pytest -q -n $(TEST_WORKERS)

# Simulation cost from an empty cache, in a build root of its own. The
# characterise lines give CPU-s per table point, transients, and Newton
# iterations and time points per transient. Nothing gates on the seconds.
BENCH_BUILD   := $(BUILD)/bench
BENCH_CELLS   := xnor2_2 ebufn_8
BENCH_CORNERS := tt_100C_1v80 ss_150C_1v60

bench: venv
	rm -rf $(BENCH_BUILD)
	$(CLI) --build $(BENCH_BUILD) analyse $(BENCH_CELLS) > /dev/null
	for corner in $(BENCH_CORNERS); do \
	    $(CLI) --build $(BENCH_BUILD) characterise $(if $(JOBS),-j $(JOBS)) --corner $$corner \
	        $(BENCH_CELLS) || exit 1; \
	done

# ----------------------------------------------------------------------------
# Sign-off and its histograms
# ----------------------------------------------------------------------------
signoff-sample:
	signoff run signoff/sortarc-sample.toml

signoff:
	signoff run signoff/sortarc.toml

signoff-extracted:
	signoff run signoff/sortarc-extracted.toml

# histograms NAME, from the reference table of the last signoff run of NAME
histograms = $(SORTARC) histogram $(BUILD)/signoff/$(1)/models/reference.$(REFERENCE).csv \
	    --run "signoff run signoff/$(1).toml" --out $(BUILD)/report/kit-histograms.$(1).md

histograms-sample: venv
	$(call histograms,sortarc-sample)

histograms: venv
	$(call histograms,sortarc)

histograms-extracted: venv
	$(call histograms,sortarc-extracted)

clean:
	rm -rf $(BUILD)
