# ============================================================================
# Makefile    Build, check and sign off the CAMP cells
# ============================================================================

SHELL   := /bin/bash
VENV    := .venv
PYTHON  := $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS   := dp_interdigitated_n dp_interdigitated_p dp_centroid_n dp_centroid_p
GDS     := $(CELLS:%=build/gds/%.gds)
CONFIGS := camp

# Interdigitation pattern of each pair, bottom row first
PATTERN_dp_interdigitated_n := DABBAABBAD
PATTERN_dp_interdigitated_p := DABBAD
PATTERN_dp_centroid_n       := DBAABD DABBAD
PATTERN_dp_centroid_p       := DBAABD DABBAD

.PHONY: all setup layouts centroid pytest signoff test clean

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

layouts: $(GDS)

build/gds/%.gds: cells/%.py camp/*.py $(VENV)/.done
	@mkdir -p build/gds
	$(PYTHON) cells/$*.py $@

# ----------------------------------------------------------------------------
# Own checks and tests
# ----------------------------------------------------------------------------

centroid: $(GDS)
	$(foreach cell,$(CELLS),$(PYTHON) -m camp.centroid build/gds/$(cell).gds --pattern $(PATTERN_$(cell)) &&) true

# pytest's own exit code stands: 5 (no test ran) fails too
pytest: $(VENV)/.done
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# signoff exits 1 on FAIL and 2 on ERROR; the last line is checked as well.
signoff: $(GDS)
	@set -eo pipefail; for config in $(CONFIGS); do \
	  $(SIGNOFF) run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	  tail -n 1 build/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '; \
	done

test: pytest centroid signoff

clean:
	rm -rf build
