# Olta: the designer's verbs. `make` sets up, runs the flow and writes the report.
PY      ?= python3.11
VENV    := .venv
OLTA    := $(VENV)/bin/olta
STAMP   := $(VENV)/.installed
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: all setup char size sim corners mc check rank signoff-sch layout drc lvs pex signoff report bench test clean

all: $(STAMP)
	$(OLTA) all --jobs $(JOBS)

setup: $(STAMP)
$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[dev]'
	touch $@

char: $(STAMP)
	$(OLTA) char --jobs $(JOBS)
size: $(STAMP)
	$(OLTA) size all
sim: $(STAMP)
	$(OLTA) sim --jobs $(JOBS)
corners: $(STAMP)
	$(OLTA) corners --full --jobs $(JOBS)
mc: $(STAMP)
	$(OLTA) mc --runs 200 --jobs $(JOBS)
check: $(STAMP)
	$(OLTA) check
rank: $(STAMP)
	$(OLTA) rank
signoff-sch: $(STAMP)
	$(OLTA) corners --full --jobs $(JOBS) && $(OLTA) mc --runs 200 --stat --jobs $(JOBS) && $(OLTA) check
layout: $(STAMP)
	$(OLTA) layout
drc: $(STAMP)
	$(OLTA) drc --jobs $(JOBS)
lvs: $(STAMP)
	$(OLTA) lvs --jobs $(JOBS)
pex: $(STAMP)
	$(OLTA) pex
signoff: $(STAMP)
	$(OLTA) signoff --jobs $(JOBS)
report: $(STAMP)
	$(OLTA) report
bench: $(STAMP)
	$(OLTA) bench --jobs $(JOBS)
test: $(STAMP)
	$(VENV)/bin/pytest -q $(PYTEST_ARGS)
clean:
	rm -rf build
