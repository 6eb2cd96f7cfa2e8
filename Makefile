VENV := .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff

# the environment is made on first use, unless another PYTHON is given
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all cells signoff variants configs pictures tables study test clean

all: cells signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(SETUP)
	$(PYTHON) -m adlgen build --out build

signoff: cells
	$(SIGNOFF) run signoff/adl.toml

# every variant of a configuration is one cell of it, named for its set, so that each configuration
# is one signoff run; the three runs go side by side
variants: $(SETUP)
	rm -rf build/variants build/driver_variants build/bits
	$(PYTHON) -m adlgen variants --out build/variants --cases tests/cases/stage_sets.toml
	$(PYTHON) -m adlgen driver-variants --out build/driver_variants --cases tests/cases/driver_sets.toml
	$(PYTHON) -m adlgen bits --out build/bits
	$(PYTHON) -m adlgen.runs --signoff $(SIGNOFF) signoff/bits.toml signoff/variants.toml signoff/driver_variants.toml -- --only drc,lvs

# the variant configurations, which list every cell that make variants builds
configs: $(SETUP)
	$(PYTHON) -m adlgen variants --out build/variants --cases tests/cases/stage_sets.toml --config signoff/variants.toml
	$(PYTHON) -m adlgen driver-variants --out build/driver_variants --cases tests/cases/driver_sets.toml --config signoff/driver_variants.toml

# the layout pictures that the documents show, rendered by KLayout from the built cells
pictures: cells
	$(PYTHON) -m adlgen picture adl_slice --out doc/adl_slice.png --width 1200
	$(PYTHON) -m adlgen picture adl_driver --out doc/adl_driver.png --width 1600

# the switch table that doc/driver.rst includes
tables: $(SETUP)
	$(PYTHON) -m adlgen driver --out build/driver --table doc/driver_switches.rst

# the stage design study on the staircase, the driver's switch ratios, and the driver's break-even
# load and the driven register's clock window (not CI); they rewrite the tables that doc/stage.rst
# and doc/driver.rst include
study: $(SETUP)
	$(PYTHON) study/stage_sizing.py --table doc/stage_study.rst
	$(PYTHON) study/driver_switches.py --table doc/driver_ratios.rst
	$(PYTHON) study/driver_load.py --table doc/driver_study.rst

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
