# ALNOR build, simulation, tests and sign-off
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
VENV := build/venv
BENCH ?= function
CORNER ?= tt

CTRL_SV := rtl/ctrl.sv
CTRL_SYN := build/ctrl/ctrl_syn.v
CTRL_VVP := build/ctrl/ctrl.vvp

.PHONY: build logic test test-py test-logic sim signoff netlist study flow clean

build: logic netlist

logic: $(CTRL_VVP)

# synthesis and the d_cosim image only; the benches run once, in make test
$(CTRL_SYN) $(CTRL_VVP): $(CTRL_SV) rtl/tb/ctrl_preset.sv flow/synth.tcl rtl/build.sh
	sh rtl/build.sh synth
	sh rtl/build.sh vvp

netlist: build/alnor_flat.spice

# for hand runs only: sign-off supplies the cells itself
build/alnor_flat.spice: ip/*.spice
	@mkdir -p build
	cat ip/*.spice > $@

test: test-py test-logic

# the tests' own packages, in a venv under build/ (numpy from the system if it has one)
$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -c 'import numpy' 2>/dev/null || $(VENV)/bin/python -m pip install -q numpy
	$(VENV)/bin/python -m pip install -q pytest

test-py: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

test-logic: $(CTRL_VVP)
	sh rtl/tb/run.sh --strict

# one bench at one corner
sim: build
	signoff sim signoff/alnor.toml $(BENCH) --corner $(CORNER)

signoff: build
	@rc=0; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || rc=1; done; cat signoff/pending; exit $$rc

# the idealised steering-hold study, extra settings in STUDY="key=value ..."
study:
	tclsh model/study/run.tcl build/study --sweep12 $(STUDY)

# the controller through ORFS to a routed block, output in build/flow
flow:
	tclsh flow/flow.tcl

clean:
	rm -rf build
