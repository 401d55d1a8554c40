VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/dac8.toml
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all build map decks check-layout floorplan signoff test unit sizing clean

all: build

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $(PYTHON)

# CELLS names some cells, which are built with the cells they place: make build CELLS=dac8_array
build: $(PYTHON)
	$(PYTHON) -m pocketarray.build $(CELLS)

# Regenerates the committed unit map of dac8_array from pocketarray/sequence.py
map: $(PYTHON)
	$(PYTHON) -m pocketarray.sequence --write designs/dac8_map.txt

# Regenerates the committed benches that follow designs/dac8.toml
decks: $(PYTHON)
	$(PYTHON) -m pocketarray.decks --write benches

check-layout: build
	$(PYTHON) -m pocketarray.check.layout build/gds/dac8_array.gds

# Sizes of the array, the matrix and the bias, and the planned bounding box of dac8_core
floorplan: build
	$(PYTHON) -m pocketarray.floorplan

sizing: $(PYTHON)
	$(PYTHON) -m pocketarray.sizing --write designs/dac8.toml

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: build
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "sign-off run took $$(( $$(date +%s) - start )) s"; exit $$status

# Design-time decks outside sign-off, on the schematics: make design-zout_hand
# A deck that includes corner.inc runs at the specification's corner CORNER: make design-bias_op CORNER=slow
# NETLISTS=build/extracted runs a deck on the netlists of `signoff extract signoff/dac8.toml CELL ...`, where
# an inner net x1.n of the schematic is the flat x1_n; the deck reads the separator from {$sep}.
CORNER ?= tt
NETLISTS ?= build/netlist
SEP = $(if $(filter build/extracted,$(NETLISTS)),_,.)

# Each deck and corner runs in a folder of its own, so corners can run side by side (make -j3 design-X ...).
design-%: build
	rm -rf build/design/$*/$(CORNER) && mkdir -p build/design/$*/$(CORNER)
	cp benches/$*.sp $(NETLISTS)/*.spice $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/design/$*/$(CORNER)/
	echo 'set sep = "$(SEP)"' >> build/design/$*/$(CORNER)/.spiceinit
	$(PYTHON) -m pocketarray.corner $(CORNER) > build/design/$*/$(CORNER)/corner.inc
	cd build/design/$*/$(CORNER) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $*.sp | grep -E '^[a-z0-9_()]+ = '

test: unit check-layout signoff

clean:
	rm -rf build
