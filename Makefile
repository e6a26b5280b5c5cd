# shoal-front build and checks
SHELL := /bin/bash
CONFIG := signoff/shoal_front.toml

# build's own Python, first on PATH for every recipe and for signoff's commands
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3

.PHONY: all setup build gmid nodeset extracted seq-cosim test tt signoff clean

all: build

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

build: setup gmid seq seq-cosim layout extracted

gmid: setup
	$(PYTHON) scripts/gmid.py --corner tt --temp 27 --vds 0.4

# operating-point hints, committed; rerun after a circuit or layout change
nodeset: setup extracted
	$(PYTHON) scripts/nodeset.py

# extracted netlists of the drawn blocks, and those of the multi-finger blocks with their fingers merged
MERGED_BLOCKS := ota ser_sw rst_sw

extracted: layout
	for block in $(LAYOUT_BLOCKS); do signoff extract signoff/$$block.toml || exit 1; done
	for block in $(MERGED_BLOCKS); do \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$block.spice build/extracted/$${block}_merged.spice \
	    --schematic cells/$$block.sp || exit 1; done

seq-cosim: setup seq
	$(PYTHON) scripts/seq_cosim.py

test: setup build latchup
	$(PYTHON) -m pytest -q tests

tt: setup build
	signoff sim $(CONFIG) function --corner tt --samples 0

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/yield.mk
include mk/plots.mk
include mk/reference.mk
