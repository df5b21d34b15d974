# ============================================================================
# Makefile  Build, run and test targets of kobringspine
# ============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/kobringspine.toml
TT      := tt_0p70v_25c
RUNPATH := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

.PHONY: setup loop test unit signoff pending slice lock-full wire2 sensitivity plots clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Main job: the whole loop on transistors at the typical corner
# ----------------------------------------------------------------------------

loop: setup
	$(RUNPATH) signoff sim $(CONFIG) loop --corner $(TT)

# ----------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off run
# ----------------------------------------------------------------------------

test: unit signoff pending

unit: setup
	$(PY) -m pytest -q tests

signoff: setup
	$(RUNPATH) signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

# DR6: CPU time of a 20 ns slice of the whole loop deck at 5 ps and 1 ps
slice: setup
	$(RUNPATH) signoff sim $(CONFIG) slice --corner $(TT)

# whole IP on transistors from the settling run's start, at every corner
lock-full: setup
	$(RUNPATH) signoff sim $(CONFIG) lockfull

# block benches again with all wire loads doubled
wire2: setup
	for bench in ring divider spine model; do \
	  $(RUNPATH) signoff sim $(CONFIG) $$bench --corner $(TT) --at wire_scale=2 || exit 1; \
	done

# one 20 mV offset at a time on a ring stage, a phase buffer and a far chain
sensitivity: setup
	$(RUNPATH) signoff sim $(CONFIG) sensitivity --corner $(TT)

# datasheet plots from the last sign-off run
plots: setup
	$(PY) doc/make_plots.py

clean:
	rm -rf build
