# pair-audit: `make` sets up and audits the project's own cells; `make test` runs every check.
SHELL := /bin/bash
VENV   := .venv
PY     := $(VENV)/bin/python
PEX    := .venv-pex
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export PYTHON_EXE ?= $(abspath $(PY))

.PHONY: all setup cells test clean drc frame lvs cml lef liberty block prbs bench-drc bench-pictures reports
all: setup cells
	$(VENV)/bin/pair-audit all --jobs $(JOBS)

$(VENV)/.done: pyproject.toml
	@echo "setup: creating $(VENV) (pip: klayout, pyyaml, pytest...; about 30 s)"
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

# klayout-pex needs Python 3.12 (DESIGN.md section 3)
$(PEX)/.done:
	@echo "setup: creating $(PEX) (pip: klayout-pex; about 30 s)"
	$(or $(wildcard /root/.pyenv/versions/3.12.1/bin/python),python3.12) -m venv $(PEX)
	$(PEX)/bin/python -m pip install -q --upgrade pip
	$(PEX)/bin/python -m pip install -q klayout-pex psutil
	touch $@

setup: $(VENV)/.done $(PEX)/.done

cells: $(VENV)/.done
	@echo "cells: building every cell's GDS into build/cells"
	$(PY) -m pair_audit.cli cells

drc: $(VENV)/.done
	$(VENV)/bin/pair-audit drc --jobs $(JOBS)

frame: $(VENV)/.done
	$(VENV)/bin/pair-audit frame --jobs $(JOBS)

lvs: $(VENV)/.done
	$(VENV)/bin/pair-audit lvs --jobs $(JOBS)

cml: setup
	$(VENV)/bin/pair-audit cml --jobs $(JOBS)

lef: $(VENV)/.done
	$(VENV)/bin/pair-audit lef --check

liberty: setup
	$(VENV)/bin/pair-audit liberty

# lib/reports/block.md (flow/block.v, pair symmetry included) and lib/reports/mixed_block.md
# (flow/mixed.v), each from one flow run: about 2.5 + 4 min; tests/test_block.py and
# test_mixed_block.py compare the committed reports with their own runs
block: setup
	$(VENV)/bin/pair-audit block --symmetry --report
	$(VENV)/bin/pair-audit block --block mixed --report

# the PRBS-7 block (flow/prbs.v): flow, STA clock search, kpex of the flattened
# block and ngspice transients (10 GHz, two PRBS-7 periods; short ones above):
# about 20 min (tests/test_prbs.py runs a 48-bit 10 GHz transient of the
# extraction); bench/prbs.py runs the same and prints the STA/sim clock ratio
prbs: setup
	$(VENV)/bin/pair-audit block --block prbs --report --sweep $(PRBS_SWEEP)
PRBS_SWEEP ?= 12.5 15 17.5 20

# lib/reports/summary.md, library.png and lib/reports/<cell>.md (kit DRC/LVS and extracted benches per cell)
reports: setup
	$(VENV)/bin/pair-audit summary --cells --jobs $(JOBS)

bench-drc: $(VENV)/.done
	$(PY) bench/drc_batch.py --jobs $(JOBS)

bench-pictures: $(VENV)/.done
	$(PY) bench/pictures.py

# every check, the full Liberty regeneration included (about 1.5 min of it on 4 cores)
test: setup
	$(PY) -m pytest -n $(JOBS) -q --durations=25 --damage-suite=on tests

# build/ only: the run folders under runs/ are reports, kept
clean:
	rm -rf build
