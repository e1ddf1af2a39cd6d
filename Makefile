# oketune-vmm-column build and checks

OPENVAF ?= openvaf
PYTHON ?= python3
CONFIG := signoff/column.toml
BENCH ?= function
CORNER ?= tt

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic

.PHONY: packages all osdi controller layout extraction layout-png test test-python test-controller flow sim signoff review crossed results plots model-records clean

all: osdi controller layout extraction

# floating-gate device
osdi: build/fgdev.osdi

build/fgdev.osdi: va/fgdev.va
	mkdir -p build
	$(OPENVAF) $< -o $@

# controller image for d_cosim
controller: build/tune_controller_cosim.vvp

build/tune_controller_cosim.vvp: rtl/tune_controller.sv rtl/tune_controller_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

# drawn array, from the kit's device generators
layout: build/layout/vmm_array.gds

build/layout/vmm_array.gds: layout/vmm_array.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# the drawn array's extraction without its shorted dummies, which the column's benches simulate
extraction: build/extracted/vmm_array_lean.spice

build/extracted/vmm_array_lean.spice: build/layout/vmm_array.gds circuits/vmm_array.spice signoff/vmm_array.toml scripts/lean_extraction.py
	signoff extract signoff/vmm_array.toml vmm_array
	$(PYTHON) scripts/lean_extraction.py

# picture of the drawn array for the documents
layout-png: build/layout/vmm_array.gds
	$(PYTHON) scripts/layout_png.py

# Python packages of requirements.txt, installed on first use
packages:
	$(PYTHON) -c "import pytest, cocotb, numpy, scipy, matplotlib, klayout" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# unit tests of the measurements and the controller
test: test-python test-controller

test-python: packages
	PYTHONPATH=. $(PYTHON) -m pytest -q tests/python

test-controller:
	sh tests/controller/run.sh

# controller through the stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

# one bench at one corner, for example make sim BENCH=clamp_loop CORNER=ff_hot
sim: packages all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every configuration in signoff/, as CI runs them
signoff: packages all
	@status=0; for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  echo "-- signoff run $$config"; \
	  signoff run "$$config" || status=$$?; \
	done; exit $$status

# extra benches that feed no row, at the typical corner
review: all
	sh scripts/review.sh

# shortest bench of each block at the crossed corners of tests/cases/crossed.toml, by hand
crossed: all
	sh scripts/crossed.sh

# results tables and run times from the last sign-off run
results:
	PYTHONPATH=. $(PYTHON) scripts/cpu.py
	PYTHONPATH=. $(PYTHON) scripts/results.py

# datasheet plots from the last sign-off run
plots:
	PYTHONPATH=. $(PYTHON) scripts/plots.py

# long records from the model of the last sign-off run, outside CI
model-records:
	PYTHONPATH=. $(PYTHON) scripts/model_records.py

clean:
	rm -rf build
