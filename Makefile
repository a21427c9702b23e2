# ilkeep build

SHELL := bash
.SHELLFLAGS := -eo pipefail -c

PYTHON_ENV ?= .venv
BUILD ?= build
GENERATOR_BUILD ?= $(BUILD)/cmake
JOBS ?= $(shell nproc)
TEMPLATE := template/ilkeep_7t.toml
SPECS := $(sort $(wildcard specs/*.toml))
CELLS := $(basename $(notdir $(SPECS)))
ILKEEP := $(GENERATOR_BUILD)/ilkeep
SIGNOFF_CONFIG := signoff/ilkeep.toml
TIMED := tools/timed.sh

.PHONY: all deps generator draw extract cells views unit-tests python-tests signoff check clean

all: deps draw extract

deps:
	$(TIMED) install tools/install_deps.sh

generator:
	$(TIMED) generator bash -c 'cmake -S . -B $(GENERATOR_BUILD) -DCMAKE_BUILD_TYPE=Release && cmake --build $(GENERATOR_BUILD) -j $(JOBS)'

draw: generator
	$(TIMED) draw $(ILKEEP) --template $(TEMPLATE) --out $(BUILD) $(SPECS)

# List the drawn cells at recipe time, because cells without a layout get no GDS from draw
extract: draw
	drawn=$$(for cell in $(CELLS); do if [ -f $(BUILD)/gds/$$cell.gds ]; then echo $$cell; fi; done); \
	$(TIMED) extract signoff extract $(SIGNOFF_CONFIG) $$drawn

# Configure a fresh generator folder, because a copied one rebuilds the sources it was made from.
cells:
	rm -rf $(GENERATOR_BUILD)
	$(MAKE) draw extract

# Copy the rebuilt views over the committed ones
views: draw
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/cdl/*.cdl cdl/
	cp $(BUILD)/verilog/*.v verilog/

unit-tests: generator
	$(TIMED) unit-tests bash -c 'cd $(GENERATOR_BUILD) && ctest --output-on-failure'

python-tests: draw
	$(TIMED) python-tests env ILKEEP_BIN=$(ILKEEP) $(PYTHON_ENV)/bin/python -m pytest -q tests/python

# Fail on FAIL or ERROR, and on a run that ends without a verdict
signoff:
	mkdir -p $(BUILD)
	$(TIMED) signoff signoff run $(SIGNOFF_CONFIG) | tee $(BUILD)/signoff.txt
	grep -v '^===' $(BUILD)/signoff.txt | tail -n 1 | grep -Eq '^SIGNOFF (PASS|OPEN)'

check: all unit-tests python-tests signoff

clean:
	rm -rf $(BUILD)
