# ============================================================================
# Makefile    Build, check and sign off the CAMP cells
# ============================================================================

SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff

# Every script in cells/ is a test cell, built to build/gds/CELL.gds and
# checked by camp.rules. A script declares the further checks it needs in a
# comment line of its own, read here:
#   # check centroid: PATTERN ...   the pair's interdigitation pattern, bottom row first
CELL_SCRIPTS := $(sort $(wildcard cells/*.py))
CELLS   := $(notdir $(CELL_SCRIPTS:.py=))
declared = $(shell sed -n 's/^\# check $(1): *//p' cells/$(2).py)
PAIRS   := $(foreach cell,$(CELLS),$(if $(call declared,centroid,$(cell)),$(cell)))
GDS     := $(CELLS:%=build/gds/%.gds)
OTA_GDS := build/gds/ota.gds
CONFIGS := camp ota relosc

BENCHES  := tb_trim tb_trim6 tb_mirror tb_cap tb_pair tb_res tb_logic
OTA_BENCHES := tb_ac tb_step tb_psrr tb_noise tb_offset tb_cmrange
RELOSC_BENCHES := tb_freq tb_range tb_start
NETLISTS := $(BENCHES:%=build/netlist/%.spice) $(OTA_BENCHES:%=build/netlist/%.spice) \
            $(RELOSC_BENCHES:%=build/netlist/%.spice)
XSCHEMRC := cells/xschem/xschemrc

.PHONY: plots crossings crossings-offset cells cace cace-inputs cace-short cace-compare layout-figures all setup layouts netlists netlist-ota schematic sizing-check calibrate trim-check centroid rules pytest signoff test clean

all: layouts signoff

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: $(GDS) $(OTA_GDS)

build/gds/%.gds: cells/%.py camp/*.py $(VENV)/.done
	@mkdir -p build/gds
	$(PYTHON) cells/$*.py $@

# The OTA reads every size from its schematic's netlist.
$(OTA_GDS): ota/layout.py camp/*.py build/netlist/ota.spice $(VENV)/.done
	@mkdir -p build/gds
	$(PYTHON) ota/layout.py build/netlist/ota.spice $@

# ----------------------------------------------------------------------------
# Testbench netlists
# ----------------------------------------------------------------------------

# Benches are netlisted one at a time, because xschem runs started together
# can exit with no netlist. A missing symbol leaves xschem's exit code at 0 and
# only a comment in the netlist, which is checked with the title line.
.NOTPARALLEL: netlists

netlists: $(NETLISTS) build/netlist/ota.spice build/netlist/relosc.spice

build/netlist/%.spice: cells/xschem/%.sch $(wildcard cells/xschem/*.sym) $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem && rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@if [ ! -s $@ ]; then echo "$@: xschem wrote no netlist" >&2; exit 1; fi
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; exit 1; fi
	@if ! head -n 1 $@ | grep -q '^\*'; then echo "$@: first line is no title line" >&2; rm -f $@; exit 1; fi

build/netlist/%.spice: ota/xschem/%.sch ota/xschem/ota.sym ota/xschem/ota.sch ota/trim/procedure.ctl ota/trim/trim_table.inc ota/xschem/nodeset.inc ota/xschem/spec.inc $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem && rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@if [ ! -s $@ ]; then echo "$@: xschem wrote no netlist" >&2; exit 1; fi
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; exit 1; fi
	@if ! head -n 1 $@ | grep -q '^\*'; then echo "$@: first line is no title line" >&2; rm -f $@; exit 1; fi

build/netlist/%.spice: relosc/xschem/%.sch relosc/xschem/relosc.sym relosc/xschem/relosc.sch relosc/xschem/spec.inc relosc/trim/trim.ctl $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem && rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	@if [ ! -s $@ ]; then echo "$@: xschem wrote no netlist" >&2; exit 1; fi
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; exit 1; fi
	@if ! head -n 1 $@ | grep -q '^\*'; then echo "$@: first line is no title line" >&2; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# OTA schematic and netlist
# ----------------------------------------------------------------------------

# ota.sch, ota.sym, spec.inc and doc/ota_sizing.md are committed; make schematic
# sizes from ota/spec.toml and the locked limits, types them out again and
# writes nothing when a rule fails. A test compares them.
schematic: $(VENV)/.done
	$(PYTHON) ota/xschem/make_ota.py

netlist-ota: build/netlist/ota.spice

build/netlist/ota.spice: ota/xschem/ota.sch ota/xschem/ota.sym $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem && rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N ota.spice $<
	@if [ ! -s $@ ] || ! grep -q '^\.subckt ota ' $@; then echo "$@: xschem wrote no subcircuit ota" >&2; rm -f $@; exit 1; fi
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# Oscillator schematic and netlist
# ----------------------------------------------------------------------------

# relosc.sch, relosc.sym, spec.inc, trim/spec.ctl and trim/trim.ctl are
# committed; make schematic-relosc sizes from relosc/spec.toml and the locked
# limits, types them out again and writes nothing when a rule fails.
schematic-relosc: $(VENV)/.done
	$(PYTHON) relosc/xschem/make_relosc.py

build/netlist/relosc.spice: relosc/xschem/relosc.sch relosc/xschem/relosc.sym $(XSCHEMRC)
	@mkdir -p build/netlist $(HOME)/.xschem && rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist -N relosc.spice $<
	@if [ ! -s $@ ] || ! grep -q '^\.subckt relosc ' $@; then echo "$@: xschem wrote no subcircuit relosc" >&2; rm -f $@; exit 1; fi
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; exit 1; fi

# ----------------------------------------------------------------------------
# OTA layout figures for the datasheet
# ----------------------------------------------------------------------------

# The picture and the figures are committed; this target makes both again from
# the GDS and the netlist that signoff extracts.
FIGURES := $(PYTHON) -m camp.layoutfigures

# Datasheet pictures from a finished signoff run of the OTA, outside CI
PLOTS_RUN  ?= build/signoff/ota
PLOTS_NOTE ?= signoff run signoff/ota.toml at commit $(shell git rev-parse --short HEAD)
plots: $(VENV)/.done
	$(PYTHON) -m ota.plots bode --run $(PLOTS_RUN) --note "$(PLOTS_NOTE)"
	$(PYTHON) -m ota.plots offset --run $(PLOTS_RUN) --note "$(PLOTS_NOTE)"

layout-figures: $(OTA_GDS) $(VENV)/.done
	$(SIGNOFF) extract signoff/ota.toml ota
	$(FIGURES) render $(OTA_GDS) doc/ota_layout.png --label sink_mirror="sink M7" --label cc_array=Cc \
	    --label tail_mirror="tail M5" --label input_pair="pair M1 M2" --label pair_cascode="M1c M2c" \
	    --label load_mirror="load M3 M4" --label second_stage=M6 --label rz_segment=Rz \
	    --label bias_p="bias P" --label bias_n="bias N"
	@{ echo "# Generated by make layout-figures from build/gds/ota.gds and build/extracted/ota.spice; do not edit."; \
	   $(FIGURES) area $(OTA_GDS) --sub cc=cc_array && \
	   $(FIGURES) gates $(OTA_GDS) --inst pair=input_pair --inst load=load_mirror && \
	   $(FIGURES) cap build/extracted/ota.spice x y nc out && \
	   $(FIGURES) diff build/extracted/ota.spice x y; } > doc/ota_layout_figures.txt.new
	mv doc/ota_layout_figures.txt.new doc/ota_layout_figures.txt

# ----------------------------------------------------------------------------
# CACE datasheet
# ----------------------------------------------------------------------------

# ota/cace/ota.yaml is generated from the sign-off tables and committed; a
# test compares it with its generator.
CACE         := $(VENV)/bin/cace
CACE_DECKS   := tb_ac tb_step tb_psrr tb_noise tb_offset
CACE_NETLIST := build/cace/netlist
CACE_FLAGS   := ota/cace/ota.yaml -j 2 --parallel-parameters 1 --no-progress-bar
CACE_SHORT   := '*_tt'
CACE_SKIP    := 'offset_mc_*'

build/extracted/ota.spice: $(OTA_GDS)
	$(SIGNOFF) extract signoff/ota.toml ota

build/cace/decks/%.spice: build/netlist/%.spice $(VENV)/.done
	$(PYTHON) -m ota.cace.deck $< $@

# CACE netlists the schematic and extracts the layout only when its copies are
# older than their sources, so the netlists that signoff simulates are placed
# there instead. The layout netlist is unused with -s rcx but would otherwise
# be extracted again by CACE's own Magic run.
$(CACE_NETLIST)/schematic/ota.spice: build/netlist/ota.spice
	@mkdir -p $(@D) && cp $< $@

$(CACE_NETLIST)/rcx/ota.spice $(CACE_NETLIST)/layout/ota.spice: build/extracted/ota.spice
	@mkdir -p $(@D) && cp $< $@

cace-inputs: $(CACE_DECKS:%=build/cace/decks/%.spice) $(CACE_NETLIST)/schematic/ota.spice \
             $(CACE_NETLIST)/rcx/ota.spice $(CACE_NETLIST)/layout/ota.spice
	@mkdir -p $(HOME)/.xschem

# Every parameter on the schematic and on the extracted netlist, outside CI
cace: cace-inputs
	rm -rf build/cace/schematic build/cace/rcx
	for source in schematic rcx; do \
	  $(CACE) $(CACE_FLAGS) -s $$source --run-path build/cace/$$source || exit 1; \
	  $(PYTHON) -m ota.cace.figures build/cace/$$source ota/cace/ota.yaml '*' || exit 1; \
	done

# The CI form: every bench at tt on the extracted netlist, without Monte Carlo
cace-short: cace-inputs
	rm -rf build/cace/short
	$(CACE) $(CACE_FLAGS) -s rcx --run-path build/cace/short -p $(CACE_SHORT) -sp $(CACE_SKIP)
	$(PYTHON) -m ota.cace.figures build/cace/short ota/cace/ota.yaml $(CACE_SHORT) --skip $(CACE_SKIP)

# Reads build/cace/short and signoff's table of values, so it runs after both.
cace-compare: $(VENV)/.done
	$(PYTHON) -m pytest -q -m cace

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The ac bench with its trim at every crossing of the MOS, rppd and cmim
# corners, supply and temperature, on the extracted netlist (outside CI).
# It writes doc/crossings.csv and doc/crossings.md and fails on a failing case.
CROSSING_CORES ?= 2

crossings: build/netlist/tb_ac.spice build/extracted/ota.spice $(VENV)/.done
	PDK=ihp-sg13g2 $(PYTHON) -m ota.crossings run --workers $(CROSSING_CORES)

# The offset over mismatch at the two crossings of least margin in doc/crossings.csv
crossings-offset: build/netlist/tb_offset.spice build/extracted/ota.spice $(VENV)/.done
	PDK=ihp-sg13g2 $(PYTHON) -m ota.crossings offset --workers $(CROSSING_CORES)

# ----------------------------------------------------------------------------
# Own checks and tests
# ----------------------------------------------------------------------------

sizing-check: build/netlist/ota.spice build/netlist/relosc.spice $(VENV)/.done
	$(PYTHON) -m ota.sizing check build/netlist/ota.spice
	$(PYTHON) -m relosc.sizing check build/netlist/relosc.spice

# The trim table is built on the extracted netlist outside CI (CPU-hours of
# ngspice) and committed with its report and the sign-off corners of the dies
# that miss a limit. trim-check fails when a source of the table differs or
# when one of its three reference figures has moved on the extracted netlist.
CALIBRATE_CORES ?= 8

calibrate: build/netlist/ota.spice build/extracted/ota.spice $(VENV)/.done
	$(PYTHON) -m ota.calibrate build --workers $(CALIBRATE_CORES)

trim-check: build/netlist/ota.spice build/extracted/ota.spice $(VENV)/.done
	$(PYTHON) -m ota.calibrate check

centroid: $(PAIRS:%=build/gds/%.gds)
	$(foreach cell,$(PAIRS),$(PYTHON) -m camp.centroid build/gds/$(cell).gds --pattern $(call declared,centroid,$(cell)) &&) true

# The cells found in cells/ and the checks each declares
cells:
	@$(foreach cell,$(CELLS),echo "$(cell): rules$(if $(call declared,centroid,$(cell)), centroid $(call declared,centroid,$(cell)))";) true

rules: $(GDS) $(OTA_GDS)
	$(PYTHON) -m camp.rules $(GDS) $(OTA_GDS)

# pytest's own exit code stands: 5 (no test ran) fails too
pytest: $(VENV)/.done netlists
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# signoff exits 1 on FAIL and 2 on ERROR; the last line is checked as well.
signoff: $(GDS) $(OTA_GDS) netlists
	@set -eo pipefail; for config in $(CONFIGS); do \
	  $(SIGNOFF) run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '; \
	done

test: pytest centroid rules sizing-check trim-check cace-short signoff cace-compare

clean:
	rm -rf build
