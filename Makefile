PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all cells signoff variants test clean

all: cells signoff

cells:
	$(PYTHON) -m adlgen build --out build

signoff: cells
	$(SIGNOFF) run signoff/adl.toml

variants:
	rm -rf build/variants
	$(PYTHON) -m adlgen variants --out build/variants
	test -n "$$(ls build/variants)"
	for variant in $$(ls build/variants); do $(SIGNOFF) run signoff/variants.toml -D variant=$$variant --only drc,lvs || exit 1; done

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
