# Kaolin build and test

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BASE_PYTHON ?= $(or $(wildcard /usr/bin/python3),python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
PIP := $(PYTHON) -m pip --disable-pip-version-check --no-input -q
SPEC := specs/blh_sg13g2.yaml
POINT := build/design/blh.point.json
SIZES := build/design/blh.sizes.json
NETLIST := build/netlist/blh.spice
TABLES := $(wildcard data/devices/*.csv)
JOBS ?= $(shell $(BASE_PYTHON) -c "import os; print(os.cpu_count() or 1)")
CONFIGS := signoff/blh.toml signoff/oscillator.toml
LAYOUTS := lpstage erramp bias outstage
GDS := $(LAYOUTS:%=build/gds/%.gds)

# Keep numpy to one thread, so that parallel jobs share the cores evenly
OMP_NUM_THREADS := 1
OPENBLAS_NUM_THREADS := 1

export PDK_ROOT KLAYOUT_PATH OMP_NUM_THREADS OPENBLAS_NUM_THREADS

.PHONY: all venv design sizes netlist views tables gds check-rings test pytest signoff pending report bench clean help

all: design sizes netlist gds

help:
	@echo "make          design the default specification and build every view"
	@echo "make venv     create $(VENV) with the pinned requirements and the package"
	@echo "make design   run Kaolin on $(SPEC), writing $(POINT)"
	@echo "make sizes    size every device of the point from the tables, writing $(SIZES)"
	@echo "make netlist  render $(NETLIST) from $(SIZES)"
	@echo "make views    copy the built sizes and netlist over cells/blh.sizes.json and cells/blh.spice"
	@echo "make tables   rerun the device characterisation into data/devices, JOBS=$(JOBS)"
	@echo "make gds      draw the layouts from cells/blh.sizes.json with KLayout and the SG13_dev PCells"
	@echo "make pytest   run the Python tests"
	@echo "make check-rings  check the guard ring of every MOS in the drawn cells of signoff/blh.toml"
	@echo "make signoff  run signoff on $(CONFIGS), whole"
	@echo "make test     pytest, then check-rings, then signoff, then print signoff/pending"
	@echo "make report   write doc/report.rst from the last signoff run of signoff/blh.toml"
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

sizes: $(SIZES)

$(SIZES): $(POINT) $(TABLES) kaolin/devices.py kaolin/tables.py $(VENV)/installed
	$(PYTHON) -m kaolin size $(POINT) --out $@

netlist: $(NETLIST)

$(NETLIST): $(SIZES) kaolin/netlist.py kaolin/templates/blh.spice.j2 $(VENV)/installed
	$(PYTHON) -m kaolin.netlist $(SIZES) --out $@

# Signoff's rebuilt check compares these with the committed copies, so a
# change of the specification, the tables or the template is committed
# through this target.
views: $(SIZES) $(NETLIST)
	cp $(SIZES) cells/blh.sizes.json
	cp $(NETLIST) cells/blh.spice

tables: $(VENV)/installed
	$(PYTHON) data/devices/characterise.py --jobs $(JOBS)

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py cells/blh.sizes.json kaolin/netlist.py
	@mkdir -p $(@D)
	klayout -zz -rd output=$@ -rd sizes=cells/blh.sizes.json -r $<

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -v tests

# Check the guard rings, which no signoff check sees, since extraction has no substrate.
check-rings: $(GDS)
	$(PYTHON) layout/rings.py --config signoff/blh.toml

# Run every configuration whole and fail when any of them fails.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest check-rings signoff pending

report: $(VENV)/installed
	$(PYTHON) -m kaolin.report

bench: $(VENV)/installed
	$(PYTHON) -m kaolin.bench

clean:
	rm -rf build
