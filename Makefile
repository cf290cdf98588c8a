# Kaolin build and test

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
CONFIGS := signoff/blh.toml signoff/oscillator.toml
LAYOUTS := lpstage
GDS := $(LAYOUTS:%=build/gds/%.gds)

export PDK_ROOT KLAYOUT_PATH

.PHONY: all gds test pytest signoff pending clean help

all: gds

help:
	@echo "make          build every view of the default design (now: $(GDS))"
	@echo "make gds      draw the layouts with KLayout and the SG13_dev PCells"
	@echo "make pytest   run the Python tests"
	@echo "make signoff  run signoff on $(CONFIGS), whole"
	@echo "make test     pytest, then signoff, then print signoff/pending"
	@echo "make clean    remove build/"

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p $(@D)
	klayout -zz -rd output=$@ -r $<

pytest:
	$(PYTHON) -m pytest -v tests

# Run every configuration whole and fail when any of them fails.
signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
