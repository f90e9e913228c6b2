KITS := sky130
VENV := .venv
PYTHON := $(VENV)/bin/python

# signoff runs the benches' scripts as python3, which must be the project's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

SOURCES := $(wildcard solvesense/*.py solvesense/kits/*.toml)
LAYOUT_SOURCES := $(SOURCES) $(wildcard solvesense/layout/*.py)

all: $(foreach kit,$(KITS),build/$(kit)/cdet.spice build/$(kit)/cdet.gds build/$(kit)/rca8.spice build/$(kit)/rca8.gds \
     build/$(kit)/extracted/rca8.spice build/$(kit)/sensor_cost.md build/$(kit)/table1.md)

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

build/%/cdet.spice: design/cdet_%.toml $(SOURCES) $(VENV)/installed
	$(PYTHON) -m solvesense netlist $< -o $@

build/%/rca8.spice: design/rca8_%.toml $(SOURCES) $(VENV)/installed
	$(PYTHON) -m solvesense netlist $< -o $@

# the sensor study's report: the sizing model beside the committed sweep (doc/sensor_cost_<kit>.md is a copy)
build/%/sensor_cost.md: design/targets_%.toml tests/cases/sensor_sweep_%.tsv $(SOURCES) $(VENV)/installed
	$(PYTHON) -m solvesense study $< --simulated tests/cases/sensor_sweep_$*.tsv -o $@

# Table I of the paper beside the model and the schematic over Ccouple and Cload (doc/table1_<kit>.md is a copy)
build/%/table1.md: design/cdet_%.toml tests/fixtures/table1_paper.tsv $(SOURCES) $(VENV)/installed
	$(PYTHON) -m solvesense table1 design/cdet_$*.toml --paper tests/fixtures/table1_paper.tsv -f build/$*/table1 -o $@

build/%/cdet.gds: design/cdet_%.toml $(LAYOUT_SOURCES) $(VENV)/installed
	$(PYTHON) -m solvesense layout $< -f build/$*

build/%/rca8.gds: design/rca8_%.toml $(LAYOUT_SOURCES) $(VENV)/installed
	$(PYTHON) -m solvesense layout $< -f build/$*

# the extracted adder that the trials run as their load, as signoff's timing benches do
build/%/extracted/rca8.spice: build/%/rca8.gds build/%/rca8.spice signoff/cdet_%.toml
	signoff extract signoff/cdet_$*.toml rca8 --to build/$*/extracted --out build/$*/extract

test: all
	$(PYTHON) -m pytest -q tests
	for kit in $(KITS); do signoff run signoff/cdet_$$kit.toml || exit 1; done
	# the trials against the run just made: mean Request at tt within 1 %, ff handshake margin within 5 ns
	for kit in $(KITS); do $(PYTHON) -m solvesense fidelity design/cdet_$$kit.toml --view design/cdet_$$kit.wiring.toml \
	    --load design/rca8_$$kit.toml --run build/signoff/cdet_$$kit -f build/$$kit/fidelity || exit 1; done

clean:
	rm -rf build

.PHONY: all test clean
