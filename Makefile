PYTHON ?= python3
CELLS ?= cells.txt
CORNER ?= tt
JOBS ?= $(shell nproc)
BUILD ?= build

LIBRARY_tt = stave_sg13g2_tt_1p20V_25C
LIBRARY_ss = stave_sg13g2_ss_1p08V_125C
LIBRARY_ff = stave_sg13g2_ff_1p32V_m40C
LIBRARY = $(LIBRARY_$(CORNER))
CELL_NAMES = $(shell sed -e 's/\#.*//' $(CELLS))
FRAGMENTS = $(foreach cell,$(CELL_NAMES),$(BUILD)/lib/$(LIBRARY)/cells/$(cell).lib)

.PHONY: all setup sim lib sample test unit signoff

all: lib

# SET-UP
setup: $(BUILD)/.setup

$(BUILD)/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# MAIN JOB
sim: setup
	$(PYTHON) -m stave.cli sim --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS) --build $(BUILD)

lib: sim
	mkdir -p $(BUILD)/lib/$(CORNER)
	$(PYTHON) -m stave.merge --header $(BUILD)/lib/$(LIBRARY)/header.lib \
		--out $(BUILD)/lib/$(CORNER)/$(LIBRARY).lib $(FRAGMENTS)

# TESTS AND SIGN-OFF
sample:
	$(MAKE) CELLS=sample_cells.txt CORNER=tt lib

unit: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/sample.toml

test: unit sample signoff
