# shoal-front build and checks
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/shoal_front.toml

.PHONY: all setup build gmid seq-cosim test tt signoff clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

build: gmid seq seq-cosim

gmid:
	$(PYTHON) scripts/gmid.py --corner tt --temp 27 --vds 0.4

seq-cosim: seq
	$(PYTHON) scripts/seq_cosim.py

test: setup build
	$(PYTHON) -m pytest -q tests

tt: setup build
	signoff sim $(CONFIG) function --corner tt --samples 0

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

include mk/seq.mk
