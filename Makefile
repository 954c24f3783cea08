# Olta: the designer's verbs. `make` sets up, runs the documented sign-off (45 corners on the
# schematic and extracted, 200-run MC per view) and writes the report and datasheets;
# `make ci-forms` runs the CI forms for a quick look into build/ci-forms and leaves the docs alone.
PY      ?= python3.11
VENV    := .venv
OLTA    := $(VENV)/bin/olta
STAMP   := $(VENV)/.installed
KPEX_STAMP := .venv-kpex/.installed
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk

.PHONY: kpex all ci-forms setup char size sim corners mc trim rcmax check rank signoff-sch layout drc lvs pex signoff frontier validate report milestone release bench test clean

all: $(STAMP) $(KPEX_STAMP)
	$(OLTA) all --jobs $(JOBS)
ci-forms: $(STAMP) $(KPEX_STAMP)
	$(OLTA) all --ci --jobs $(JOBS)

setup: $(STAMP) $(KPEX_STAMP)
# klayout-pex lives in its own Python 3.12 venv (it needs 3.12; the project runs on 3.11)
kpex: $(KPEX_STAMP)
$(KPEX_STAMP): $(STAMP)
	$(VENV)/bin/python -c "from olta.verify import pex; pex.setup()"
	touch $@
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
	$(OLTA) mc --runs 200 --stat --jobs $(JOBS)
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
pex: $(STAMP) $(KPEX_STAMP)
	$(OLTA) pex
# each LNA's extracted netlist at cmax_rmax beside the typical one (olta.verify.pexrc): printed
rcmax: $(STAMP) $(KPEX_STAMP)
	$(OLTA) rcmax --jobs $(JOBS)
trim: $(STAMP)
	$(OLTA) trim --view schematic --jobs $(JOBS)
signoff: $(STAMP) $(KPEX_STAMP)
	$(OLTA) signoff --full --runs 200 --jobs $(JOBS)
# the method's own validations (olta.validate: reduced against full, KLU against SPARSE, ...) into
# docs/validation.md with each row's input digest; `make` runs them too, CI holds the digests
validate: $(STAMP) $(KPEX_STAMP)
	$(OLTA) validate --jobs $(JOBS)
frontier: $(STAMP) $(KPEX_STAMP)
	$(OLTA) frontier --jobs $(JOBS)
report: $(STAMP)
	$(OLTA) report
# the hand analysis alone (needs `make size` first): no bench result
milestone: $(STAMP)
	$(OLTA) milestone
# refuses while unmet.yaml holds a row or any block fails a row in any sign-off view
release: $(STAMP)
	$(OLTA) release
bench: $(STAMP) $(KPEX_STAMP)
	$(OLTA) bench --cold --jobs $(JOBS)
test: $(STAMP) $(KPEX_STAMP)
	$(VENV)/bin/pytest -q $(PYTEST_ARGS)
clean:
	rm -rf build
