VENV := .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff

# the environment is made on first use, unless another PYTHON is given
SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all cells benches lib block signoff variants configs pictures tables energy study test clean

all: cells benches lib block signoff

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(SETUP)
	$(PYTHON) -m adlgen build --out build

# the stimulus and description of every ADL bench that signoff runs, into build/benches
benches: $(SETUP)
	$(PYTHON) -m benches build --out build

signoff: cells benches lib block
	$(SIGNOFF) run signoff/adl.toml
	$(SIGNOFF) run signoff/c2mos.toml

# the C2MOS row cells' Liberty at tt and ss, characterised in ngspice on their extracted netlists
# into build/lib; the committed lib/ is a copy of it, which signoff holds equal
lib: cells
	$(SIGNOFF) extract signoff/c2mos.toml c2mos_latp c2mos_latn gdrv_x4 gdrv_x16
	$(PYTHON) -m char build --netlists build/extracted --lef build/lef --out build/lib

# the routed C2MOS register: OpenROAD-flow-scripts places and routes flow/c2mos_sr/c2mos_sr.v as
# written, the final netlist is held to it, and the database and GDS are left at fixed paths
NUM_CORES ?= $(shell nproc)
BLOCK := build/c2mos_sr
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/c2mos_sr/base
block: cells
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	cd $(BLOCK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/c2mos_sr/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(NUM_CORES) finish
	$(PYTHON) -m adlgen.block check flow/c2mos_sr/config.mk flow/c2mos_sr/c2mos_sr.v $(BLOCK_RESULTS)/6_final_cells.v
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK)/c2mos_sr.odb
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/c2mos_sr.gds

# every variant of a configuration is one cell of it, named for its set, so that each configuration
# is one signoff run; the four runs go side by side
variants: $(SETUP)
	rm -rf build/variants build/driver_variants build/row_variants build/bits
	$(PYTHON) -m adlgen variants --out build/variants --cases tests/cases/stage_sets.toml
	$(PYTHON) -m adlgen driver-variants --out build/driver_variants --cases tests/cases/driver_sets.toml
	$(PYTHON) -m adlgen row-variants --out build/row_variants --cases tests/cases/row_sets.toml
	$(PYTHON) -m adlgen bits --out build/bits
	$(PYTHON) -m adlgen.runs --signoff $(SIGNOFF) signoff/bits.toml signoff/variants.toml signoff/driver_variants.toml signoff/row_variants.toml -- --only drc,lvs

# the variant configurations, which list every cell that make variants builds
configs: $(SETUP)
	$(PYTHON) -m adlgen variants --out build/variants --cases tests/cases/stage_sets.toml --config signoff/variants.toml
	$(PYTHON) -m adlgen driver-variants --out build/driver_variants --cases tests/cases/driver_sets.toml --config signoff/driver_variants.toml
	$(PYTHON) -m adlgen row-variants --out build/row_variants --cases tests/cases/row_sets.toml --config signoff/row_variants.toml

# the layout pictures that the documents show, rendered by KLayout from the built cells
pictures: cells block
	$(PYTHON) -m adlgen picture adl_slice --out doc/adl_slice.png --width 1200
	$(PYTHON) -m adlgen picture adl_driver --out doc/adl_driver.png --width 1600
	$(PYTHON) -m adlgen picture c2mos_latp --out doc/c2mos_latp.png --width 500
	$(PYTHON) -m adlgen picture gdrv_x4 --out doc/gdrv_x4.png --width 700
	$(PYTHON) -m adlgen picture c2mos_sr --gds $(BLOCK) --out doc/c2mos_sr.png --width 1200

# the switch table that doc/driver.rst includes, and the chart of the ADL energy table
tables: $(SETUP)
	$(PYTHON) -m adlgen driver --out build/driver --table doc/driver_switches.rst
	$(PYTHON) -m study.energytable chart lef/adl_register_energy.csv --out doc/energy_parts.png

# the ADL energy table from the last signoff run of signoff/adl.toml and the last make study, which
# VALUES_RUN names as the documents cite it, for example VALUES_RUN="signoff run on commit 1234abc"
energy: $(SETUP)
	$(PYTHON) -m study.energytable table build/signoff/adl/spec/values.csv build/study/driver/results.json \
		--values-run "$(VALUES_RUN)"
	$(PYTHON) -m study.energytable chart lef/adl_register_energy.csv --out doc/energy_parts.png

# the stage design study on the staircase, with its energy part and the best candidates on the
# driven register, the driver's switch ratios, and the driver's break-even load and the driven
# register's clock window (not CI); they rewrite the tables that doc/stage.rst and doc/driver.rst
# include
STAGE_CANDIDATES ?= today s3_10f_n3 s3_11f_n3 s3_12.5f_n3
study: $(SETUP)
	$(PYTHON) -m study.stage_sizing --table doc/stage_study.rst --energy-table doc/stage_energy.rst
	$(PYTHON) -m study.stage_register $(STAGE_CANDIDATES) --table doc/stage_register.rst --bits-table doc/register_bits.rst \
		--chart doc/stage_energy.png
	$(PYTHON) -m study.driver_switches --table doc/driver_ratios.rst
	$(PYTHON) -m study.driver_load --table doc/driver_study.rst

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
