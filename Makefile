VENV := .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff

# the environment is made on first use, unless another PYTHON is given
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all cells signoff variants pictures study test clean

all: cells signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(SETUP)
	$(PYTHON) -m adlgen build --out build

signoff: cells
	$(SIGNOFF) run signoff/adl.toml

variants: $(SETUP)
	rm -rf build/variants
	$(PYTHON) -m adlgen variants --out build/variants --cases tests/cases/stage_sets.toml
	test -n "$$(ls build/variants)"
	for variant in $$(ls build/variants); do $(SIGNOFF) run signoff/variants.toml -D variant=$$variant --only drc,lvs || exit 1; done
	rm -rf build/bits
	$(PYTHON) -m adlgen bits --out build/bits
	$(SIGNOFF) run signoff/bits.toml --only drc,lvs

# the layout pictures that the documents show, rendered by KLayout from the built cells
pictures: cells
	$(PYTHON) -m adlgen picture adl_slice --out doc/adl_slice.png --width 1200

# the stage design study on the staircase (not CI): minutes on 8 cores; it rewrites the table
# that doc/stage.rst includes
study: $(SETUP)
	$(PYTHON) study/stage_sizing.py --table doc/stage_study.rst

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
