# Kaolin build and test

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BASE_PYTHON ?= $(or $(wildcard /usr/bin/python3),python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
PIP := $(PYTHON) -m pip --disable-pip-version-check --no-input -q
SPEC := specs/blh_sg13g2.yaml
POINT := build/design/blh.point.json
CONFIGS := signoff/blh.toml signoff/oscillator.toml
LAYOUTS := lpstage
GDS := $(LAYOUTS:%=build/gds/%.gds)

# Keep numpy to one thread, so that parallel jobs share the cores evenly
OMP_NUM_THREADS := 1
OPENBLAS_NUM_THREADS := 1

export PDK_ROOT KLAYOUT_PATH OMP_NUM_THREADS OPENBLAS_NUM_THREADS

.PHONY: all venv design gds test pytest signoff pending bench clean help

all: design gds

help:
	@echo "make          design the default specification and build every view"
	@echo "make venv     create $(VENV) with the pinned requirements and the package"
	@echo "make design   run Kaolin on $(SPEC), writing $(POINT)"
	@echo "make gds      draw the layouts with KLayout and the SG13_dev PCells"
	@echo "make pytest   run the Python tests"
	@echo "make signoff  run signoff on $(CONFIGS), whole"
	@echo "make test     pytest, then signoff, then print signoff/pending"
	@echo "make bench    compare the scipy and optuna optimisers on $(SPEC)"
	@echo "make clean    remove build/"

# Create the environment once, and again when the pins change.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PIP) install -r requirements.txt
	$(PIP) install --no-build-isolation -c requirements.txt -e '.[optuna]'
	$(PYTHON) -m pip check
	touch $@

design: $(POINT)

$(POINT): $(SPEC) signoff/blh.limits.toml $(wildcard kaolin/*.py) $(VENV)/installed
	$(PYTHON) -m kaolin design $(SPEC) --out $@

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	klayout -zz -rd output=$@ -r $<

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -v tests

# Run every configuration whole and fail when any of them fails.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

bench: $(VENV)/installed
	$(PYTHON) -m kaolin.bench

clean:
	rm -rf build
