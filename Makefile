# lansi make targets; `make help` lists them

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := hold cft ripple fvf doubler settle testpin testfreeze adc16
CROSSING_BENCHES := fvf hold doubler testpin convert
CROSSINGS := ss_cold_hv ff_hot_lv tt_passives_wcs tt_passives_bcs
IIN ?=

export TMPDIR ?= /tmp
# post scripts run as python3 from the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: help setup rtl typ corners mc crossings check test pending signoff core lvs model logic testmode clean

help:
	@echo "make typ IIN=3.2u   convert one input current at the typical corner on the whole circuit"
	@echo "make check          build from source, run the tests and every sign-off configuration"
	@echo "make corners        run the transistor benches at tt, ss_cold and ff_hot"
	@echo "make mc             run the transistor benches over the fixed-seed mismatch samples"
	@echo "make crossings      run the shortest bench of each block at the range crossings"
	@echo "make core, make lvs draw si_memory; DRC, LVS, extraction and the memory benches on it"
	@echo "make testmode       what a tester reads from ITEST in test mode at 1, 4 and 7 uA, every corner"
	@echo "make model          the model bench at tt, its plots and its codes against a fresh adc16 run at tt"
	@echo "make logic          logic bench, reset test and the OpenROAD flow of the controller"

# python environment
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

setup: $(VENV)/.done

# controller for co-simulation
build/lansi_ctrl: rtl/lansi_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

rtl: build/lansi_ctrl

typ: setup rtl core
	@$(PY) -m lansi.typ '$(IIN)'

corners: setup rtl core
	set -o pipefail; for bench in $(BENCHES); do \
	  signoff sim signoff/lansi.toml $$bench || exit 1; \
	done 2>&1 | tee build/corners.log

mc: setup rtl core
	set -o pipefail; for bench in hold cft testpin; do \
	  signoff sim signoff/lansi.toml $$bench --corner tt --samples 8 || exit 1; \
	done 2>&1 | tee build/mc.log

# the shortest bench of each block at the crossings of the specification's ranges
crossings: setup rtl core
	@mkdir -p build; set -o pipefail; (status=0; for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench-$$corner \
	      || { echo "make crossings: $$bench at $$corner did not run" >&2; status=1; }; \
	  done; \
	done; exit $$status) 2>&1 | tee build/crossings.log

# the logic bench and the reset test, around the real-number model with ideal parameters
test: setup rtl
	$(PY) -m lansi.logic --check build/logic-test
	$(PY) -m pytest -q tests

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

signoff: setup rtl core
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test pending signoff

# nine runs of 17 to 22 minutes, three at a time
testmode: setup rtl core
	@mkdir -p build; set -o pipefail; ( \
	  signoff sim benches/make.toml testmode -j 3 --corner tt,ss_cold,ff_hot --at iin=1e-6,4e-6,7e-6 \
	    --out build/testmode && $(PY) -m lansi.testmode build/testmode \
	) 2>&1 | tee build/testmode.log

core:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/si_memory.py

# the memory benches of signoff/lansi.toml simulate the extracted cell only through its layout key
lvs: setup rtl core
	signoff run signoff/si_memory.toml
	@grep -q 'build/layout/si_memory.gds' signoff/lansi.toml || \
	  { echo "make lvs: signoff/lansi.toml has no layout key for si_memory, so its benches would simulate the schematic" >&2; exit 1; }
	set -o pipefail; for bench in hold cft ripple fvf; do \
	  signoff sim signoff/lansi.toml $$bench --corner tt --out build/lvs/$$bench || exit 1; \
	done 2>&1 | tee build/lvs.log

# the model bench at tt and, beside it, a fresh adc16 run at tt, whose sixteen codes the model fitted
# at tt must reproduce
model: setup rtl core
	$(PY) -m pip install --quiet -e '.[plot]'
	rm -rf build/model build/model-adc16
	@# a missed row still leaves a run's files; the report refuses a run that did not finish
	@mkdir -p build; \
	signoff sim signoff/lansi.toml adc16 --corner tt --samples 0 --out build/model-adc16 > build/model-adc16.log 2>&1 & \
	adc16=$$!; \
	signoff sim signoff/lansi.toml model --corner tt --samples 0 --out build/model 2>&1 | tee build/model.log; \
	wait $$adc16; tail -n 6 build/model-adc16.log
	$(PY) -m lansi.model_report build/model/spec/model/tt doc/img build/model-adc16/spec/adc16/tt

# OpenROAD-flow-scripts in build/flow; fails on a negative slack or a routing violation
logic: setup
	$(PY) -m lansi.logic --check build/logic
	flow/run.sh build/flow --check

clean:
	rm -rf build
