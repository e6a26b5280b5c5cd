# shoal-front build and checks
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/shoal_front.toml

.PHONY: all build gmid test tt signoff clean

all: build

build: gmid seq

gmid:
	$(PYTHON) scripts/gmid.py --corner tt --temp 27 --vds 0.4

test: build
	$(PYTHON) -m pytest -q tests

tt: build
	signoff sim $(CONFIG) function --corner tt

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

-include mk/*.mk
