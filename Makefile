# ============================================================================
# Makefile  Build, run and test targets of kobringspine
# ============================================================================

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CONFIG  := signoff/kobringspine.toml
TT      := tt_0p70v_25c
RUNPATH := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

# the kit's stock OpenROAD flow, for the flow bench
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: setup loop test unit signoff pending slice lock-full wire2 sensitivity pushing finscaled plots clean crossings model-crossings logic pll-cases flow ldo-ramp ldo-spread pump-seeds ota-seeds

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@for tool in verilator iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Main job: the whole loop on transistors at the typical corner
# ----------------------------------------------------------------------------

# signoff prints nothing until the bench ends, so the target says first what
# it runs and where the bench writes as it goes
loop: LOOP_RUN := build/signoff/kobringspine.sim.loop/spec/loop/$(TT)
loop: setup
	@echo "loop: block benches, the logic's codes, then the settling run of the whole PLL"
	@echo "loop: on transistors at $(TT) with the whole-IP power run beside it"
	@echo "loop: about 10 minutes on 8 cores (about 15 CPU minutes), most of it in those two runs"
	@echo "loop: figures as they come in $(LOOP_RUN)/command.log, ngspice logs in its settle and power folders"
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
# Calibration logic: testbench cases and reset test
# ----------------------------------------------------------------------------

logic: setup
	$(RUNPATH) signoff sim $(CONFIG) logic
	$(RUNPATH) signoff sim $(CONFIG) reset

# stock asap7 flow on the logic, then the picture of its routed layout
flow: FLOW_RUN := build/flow
flow: setup
	$(RUNPATH) signoff sim $(CONFIG) flow --out $(FLOW_RUN)
	$(or $(PYTHON_EXE),python3) doc/make_layout_png.py $(FLOW_RUN)/spec/flow/$(TT)

# parameter files of the logic testbench, from the model bench at tt and at
# the two crossings whose loop rows the pump trim once missed; each run is
# given its temperature, as in model-crossings below
pll-cases: SHELL := /bin/bash
pll-cases: CASE_CROSSINGS := ss_0p665v_m20c ff_0p735v_105c
pll-cases: setup
	rm -rf build/pll-cases
	args=; for corner in $(TT) $(CASE_CROSSINGS); do \
	  temp=$${corner##*_}; temp=$${temp%c}; temp=$${temp/m/-}; config=studies/crossings.toml; \
	  [ $$corner = $(TT) ] && config=$(CONFIG); \
	  $(RUNPATH) signoff sim $$config model --corner $$corner --at temp=$$temp \
	    --out build/pll-cases/$$corner || exit 1; \
	  params=$$(ls build/pll-cases/$$corner/spec/model/*/pll_params.txt) || exit 1; \
	  if [ $$corner = $(TT) ]; then args="$$params $$args"; else args="$$args --crossing $$corner $$params"; fi; \
	done; \
	$(PY) tests/cases/make_pll_cases.py $$args

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

# DR6: CPU time of a 20 ns slice of the whole loop deck at 5 ps and 1 ps
slice: setup
	$(RUNPATH) signoff sim $(CONFIG) slice --corner $(TT)

# whole IP on transistors from the settling run's start, at every corner
lock-full: setup
	$(RUNPATH) signoff sim $(CONFIG) lockfull

# every bench again with all wire loads doubled, at each corner, a few runs at
# a time, each timed on its own; the table goes into the datasheet
wire2: SHELL := /bin/bash
wire2: WIRE2_CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_m20c
wire2: WIRE2_BENCHES := loop mismatch chain model jitter ring divider pfd pump bias ota hold detector spine
wire2: WIRE2_JOBS := 5
wire2: setup
	mkdir -p build/wire2
	for bench in $(WIRE2_BENCHES); do for corner in $(WIRE2_CORNERS); do \
	  rm -rf build/wire2/$$bench.$$corner build/wire2/$$bench.$$corner.*; echo $$bench $$corner; done; done | \
	xargs -P $(WIRE2_JOBS) -L 1 bash -c 'run=build/wire2/$$1.$$2; TIMEFORMAT="%U %S"; \
	  temp=$${2##*_}; temp=$${temp%c}; temp=$${temp/m/-}; own=; \
	  [ $$1 = model ] && own="--at temp=$$temp"; \
	  { time $(RUNPATH) signoff sim $(CONFIG) $$1 --corner $$2 --at wire_scale=2 $$own --out $$run > $$run.log 2>&1; \
	    echo $$? > $$run.rc; } 2> $$run.cpu' wire2

# The model bench is given its corner's temperature again, because the
# crossing rows would otherwise add their own temperatures at every corner.
# every run in build/wire2 goes into the summary, earlier ones of benches not
# named this time too
	@failed=0; total=0; \
	for rc in build/wire2/*.rc; do \
	  run=$${rc%.rc}; name=$${run##*/}; bench=$${name%%.*}; corner=$${name#*.}; \
	  echo "# signoff sim $(CONFIG) $$bench --corner $$corner --at wire_scale=2 (schematic)"; \
	  cat $$run.log; \
	  cpu=$$(awk '{ printf "%.1f", $$1 + $$2 }' $$run.cpu); \
	  total=$$(awk -v a=$$total -v b=$$cpu 'BEGIN { printf "%.1f", a + b }'); \
	  echo "$$bench $$corner: cpu_s = $$cpu"; \
	  if [ "$$(cat $$rc)" != 0 ] || grep -q -E '^row [^,]*, (not|un|miss)' $$run.log; then \
	    echo "$$bench $$corner: FAILED (signoff sim exit $$(cat $$rc))"; failed=1; \
	  fi; \
	  echo; \
	done > build/wire2.txt; \
	echo "wire2: cpu_s = $$total" >> build/wire2.txt; \
	grep -E 'FAILED|^wire2:' build/wire2.txt; \
	$(PY) doc/make_wire_table.py || failed=1; \
	echo "figures in build/wire2.txt, table in doc/wire_table.rst"; \
	exit $$failed

# one 20 mV offset at a time on a ring stage, a phase buffer and a far chain
sensitivity: setup
	$(RUNPATH) signoff sim $(CONFIG) sensitivity --corner $(TT)

# ring frequency and vctrl against the supply at each corner, one corner at a
# time since each run takes three cores
pushing: PUSHING_CORNERS := tt_0p70v_25c ss_0p665v_105c ff_0p735v_m20c
pushing: setup
	@failed=0; for corner in $(PUSHING_CORNERS); do \
	  $(RUNPATH) signoff sim $(CONFIG) pushing --corner $$corner --out build/pushing/$$corner || failed=1; \
	done; exit $$failed

# the mismatch run with offsets scaled by the square root of the fin count, a
# study that never stands for the phase-spacing row
finscaled: setup
	$(RUNPATH) signoff sim $(CONFIG) finscaled --corner $(TT)

# block benches at the crossings of process, temperature and passives, two
# runs at a time, each timed on its own
crossings: SHELL := /bin/bash
crossings: CROSSINGS := ss_0p665v_m20c ff_0p665v_105c ss_0p665v_105c_rc0p8 ff_0p735v_m20c_rc1p2
crossings: BLOCKS := ring divider pfd pump bias ota hold detector spine chain
crossings: setup
	rm -rf build/crossings build/crossings.txt
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(BLOCKS); do echo $$bench $$corner; done; done | \
	xargs -P 2 -L 1 bash -c 'run=build/crossings/$$1.$$2; TIMEFORMAT="%U %S"; \
	  { time $(RUNPATH) signoff sim studies/crossings.toml $$1 --corner $$2 --out $$run > $$run.log 2>&1; \
	    echo $$? > $$run.rc; } 2> $$run.cpu' crossing

# signoff's summary cuts long figure lists, so every figure is taken from the
# run's own log, and none from a run that signoff voided
	@failed=0; total=0; \
	for corner in $(CROSSINGS); do for bench in $(BLOCKS); do \
	  run=build/crossings/$$bench.$$corner; \
	  echo "# signoff sim studies/crossings.toml $$bench --corner $$corner (schematic)"; \
	  cat $$run.log; \
	  if head -1 $$run.log | grep -q -E "^$$bench $$corner: [A-Za-z_][A-Za-z0-9_]*="; then \
	    log=$$run/spec/$$bench/$$corner/run.log; \
	    [ -f $$log ] || log=$$run/spec/$$bench/$$corner/command.log; \
	    grep -h -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$$' $$log | \
	      sed "s/^/$$bench $$corner: /"; \
	  else \
	    echo "$$bench $$corner: run voided, no figure taken"; \
	  fi; \
	  cpu=$$(awk '{ printf "%.1f", $$1 + $$2 }' $$run.cpu); \
	  total=$$(awk -v a=$$total -v b=$$cpu 'BEGIN { printf "%.1f", a + b }'); \
	  echo "$$bench $$corner: cpu_s = $$cpu"; \
	  if [ "$$(cat $$run.rc)" != 0 ] || grep -q -E '^row [^,]*, (not|un|miss)' $$run.log; then \
	    echo "$$bench $$corner: FAILED (signoff sim exit $$(cat $$run.rc))"; failed=1; \
	  fi; \
	  echo; \
	done; done > build/crossings.txt; \
	echo "crossings: cpu_s = $$total" >> build/crossings.txt; \
	grep -E 'FAILED|^crossings:' build/crossings.txt; \
	echo "figures in build/crossings.txt"; \
	exit $$failed

# model bench at every other crossing of supply and temperature with tt, ss
# and ff, two runs at a time; the rows of each N go into one table. The
# temperature is given again, because the crossing rows of the sign-off run
# would otherwise add their own temperatures at every corner.
model-crossings: SHELL := /bin/bash
model-crossings: MODEL_CROSSINGS := tt_0p665v_m20c tt_0p665v_105c tt_0p735v_m20c tt_0p735v_105c \
  ss_0p665v_m20c ss_0p735v_m20c ss_0p735v_105c ff_0p665v_m20c ff_0p665v_105c ff_0p735v_105c
model-crossings: setup
	rm -rf build/model-crossings build/model-crossings.txt
	mkdir -p build/model-crossings
	for corner in $(MODEL_CROSSINGS); do echo $$corner; done | \
	xargs -P 2 -L 1 bash -c 'run=build/model-crossings/$$1; TIMEFORMAT="%U %S"; \
	  temp=$${1##*_}; temp=$${temp%c}; temp=$${temp/m/-}; \
	  { time $(RUNPATH) signoff sim studies/crossings.toml model --corner $$1 --at temp=$$temp \
	      --out $$run > $$run.log 2>&1; echo $$? > $$run.rc; } 2> $$run.cpu' model-crossing
	@failed=0; \
	for corner in $(MODEL_CROSSINGS); do \
	  run=build/model-crossings/$$corner; log=$$(ls $$run/spec/model/*/command.log 2>/dev/null | head -1); \
	  echo "# signoff sim studies/crossings.toml model --corner $$corner (model on schematic blocks)"; \
	  if [ "$$(cat $$run.rc)" != 0 ] || [ -z "$$log" ] || [ ! -f "$$log" ]; then \
	    echo "$$corner: FAILED (signoff sim exit $$(cat $$run.rc))"; failed=1; \
	  else \
	    grep -h -E '^(band_n|trim_n|vlock_n|kvco_n|bandwidth_mhz|peaking_db|floquet_trimmed|floquet_max|lock_time_us)' $$log | \
	      sed "s/^/$$corner: /"; \
	  fi; \
	  awk -v c=$$corner '{ printf "%s: cpu_s = %.1f\n", c, $$1 + $$2 }' $$run.cpu; \
	  echo; \
	done > build/model-crossings.txt; \
	grep -E 'FAILED' build/model-crossings.txt; \
	echo "figures in build/model-crossings.txt"; \
	exit $$failed

# regulator power-up with the fast charge, ring stand-in as load
ldo-ramp: setup
	$(RUNPATH) signoff sim $(CONFIG) ldoramp --corner $(TT) --out build/ldo-ramp

# drop per code under one 20 mV offset per transistor, 30 seeds
ldo-spread: setup
	$(RUNPATH) signoff sim $(CONFIG) ldospread --corner $(TT) --out build/ldo-spread

# pump legs and OTA offset under one 20 mV offset per transistor, 30 seeds each
pump-seeds: setup
	$(RUNPATH) signoff sim $(CONFIG) pumpseeds --corner $(TT) --out build/pump-seeds

ota-seeds: setup
	$(RUNPATH) signoff sim $(CONFIG) otaseeds --corner $(TT) --out build/ota-seeds

# datasheet plots from the last sign-off run
plots: setup
	$(PY) doc/make_plots.py
	$(PY) doc/make_noise_plot.py

clean:
	rm -rf build
