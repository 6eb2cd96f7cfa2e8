PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all cells signoff test clean

all: cells signoff

cells:
	$(PYTHON) -m adlgen build --out build

signoff: cells
	$(SIGNOFF) run signoff/adl.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
