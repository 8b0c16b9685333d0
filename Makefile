VENV = build/venv
PYTHON = $(VENV)/bin/python
CELLS ?= cells.txt
CORNER ?= tt
# Cores from the CPU affinity, since nproc honours the OMP_NUM_THREADS=1 that
# signoff gives every fault command
JOBS ?= $(shell python3 -c 'import os; print(len(os.sched_getaffinity(0)))')
BUILD ?= build
STAVE = $(PYTHON) -m stave.cli

# Uniform shifts of the fit, and the ageing condition of the main job
SHIFTS ?= 0,5,20,35,50
YEARS ?= 10
PROB ?= 0.58
K_MV ?= 30

LIBRARY_tt = stave_sg13g2_tt_1p20V_25C
LIBRARY_ss = stave_sg13g2_ss_1p08V_125C
LIBRARY_ff = stave_sg13g2_ff_1p32V_m40C
LIBRARY = $(LIBRARY_$(CORNER))
CELL_NAMES = $(shell sed -e 's/\#.*//' $(CELLS))

# One cell of each library is also written alone and committed in liberty/
SAMPLE_CELL = sg13g2_inv_1
FRAGMENTS = $(foreach cell,$(CELL_NAMES),$(BUILD)/lib/$(LIBRARY)/cells/$(cell).lib)

# Read in recipes only, after set-up has installed the package
AGED = $(shell $(STAVE) condition --corner $(CORNER) --years $(YEARS) --prob $(PROB) --k-mv $(K_MV))
AGED_CORNER = $(word 1,$(AGED))
AGED_LIBRARY = $(word 2,$(AGED))

.PHONY: all setup sim fit age check lib verdicts report sample test unit built capacitance named-arc paths path-shift signoff

all: lib

# SET-UP
# Debian's Python refuses pip install outside a virtual environment, so the
# package goes into one under build/, made by the first python3 on PATH
setup: $(VENV)/.setup

$(VENV)/.setup: pyproject.toml $(VENV)/pyvenv.cfg
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# A half-made environment is removed so that the next run starts it again
$(VENV)/pyvenv.cfg:
	python3 -m venv --clear $(VENV) || { rm -rf $(VENV); exit 1; }

# MAIN JOB
sim: setup
	$(STAVE) sim --cells $(CELLS) --corner $(CORNER) --dvt $(SHIFTS) --jobs $(JOBS) --build $(BUILD)

fit: sim
	$(STAVE) fit --cells $(CELLS) --corner $(CORNER) --build $(BUILD)

# A cell that fails to age is left out and the merge goes on; signoff and the
# pending list then decide
age: fit
	-$(STAVE) age --cells $(CELLS) --corner $(CORNER) --years $(YEARS) --prob $(PROB) --k-mv $(K_MV) --plots \
		--build $(BUILD)

# The merge runs whatever the check returned and leaves out each cell whose
# verdict failed; signoff and the pending list then decide
check: age
	-$(STAVE) check --cells $(CELLS) --corner $(CORNER) --jobs $(JOBS) --build $(BUILD)

lib: check
	mkdir -p $(BUILD)/lib/$(CORNER) $(BUILD)/lib/$(AGED_CORNER)
	$(PYTHON) -m stave.merge --verdict $(BUILD)/check/$(LIBRARY)/verdict.json \
		--header $(BUILD)/lib/$(LIBRARY)/header.lib \
		--out $(BUILD)/lib/$(CORNER)/$(LIBRARY).lib $(FRAGMENTS)
	$(PYTHON) -m stave.derate --library $(BUILD)/lib/$(CORNER)/$(LIBRARY).lib --sdc $(BUILD)/sdc/$(AGED_LIBRARY).sdc
	$(PYTHON) -m stave.merge --present --verdict $(BUILD)/check/$(AGED_LIBRARY)/verdict.json \
		--header $(BUILD)/lib/$(AGED_LIBRARY)/header.lib \
		--out $(BUILD)/lib/$(AGED_CORNER)/$(AGED_LIBRARY).lib \
		$(foreach cell,$(CELL_NAMES),$(BUILD)/lib/$(AGED_LIBRARY)/cells/$(cell).lib)
	mkdir -p $(BUILD)/liberty
	-$(PYTHON) -m stave.merge --verdict $(BUILD)/check/$(LIBRARY)/verdict.json \
		--header $(BUILD)/lib/$(LIBRARY)/header.lib \
		--out $(BUILD)/liberty/$(SAMPLE_CELL).$(CORNER).lib $(BUILD)/lib/$(LIBRARY)/cells/$(SAMPLE_CELL).lib
	-$(PYTHON) -m stave.merge --verdict $(BUILD)/check/$(AGED_LIBRARY)/verdict.json \
		--header $(BUILD)/lib/$(AGED_LIBRARY)/header.lib \
		--out $(BUILD)/liberty/$(SAMPLE_CELL).$(AGED_CORNER).lib $(BUILD)/lib/$(AGED_LIBRARY)/cells/$(SAMPLE_CELL).lib

# Every cell the check left out must stand in signoff/pending with its error
verdicts:
	$(PYTHON) -m stave.pending --pending signoff/pending \
		$(BUILD)/check/$(LIBRARY)/verdict.json $(BUILD)/check/$(AGED_LIBRARY)/verdict.json

# Per cell, signoff's figures of the last run of signoff/$(SIGNOFF_NAME).toml beside those of stave check
SIGNOFF_NAME ?= stave
report:
	$(PYTHON) -m stave.report --signoff build/signoff/$(SIGNOFF_NAME) --check $(BUILD)/check --corner $(CORNER) \
		--out $(BUILD)/report.md

# TESTS AND SIGN-OFF
sample:
	$(MAKE) CELLS=sample_cells.txt CORNER=tt lib verdicts

unit: setup
	$(PYTHON) -m pytest -q -m "not built and not named_arc"

built: sample
	$(PYTHON) -m pytest -q -m built

# signoff leaves pin capacitance to our own definition, so every input pin of the
# sample's fresh library is held here against the kit's Liberty. The aged pins meet
# a receiver deck of their own in the built tests.
capacitance: sample
	$(PYTHON) -m stave.capacitance --cells sample_cells.txt --corner tt --build $(BUILD)

# The named arc is aged at 10 years, p = 0.2 and K = 10 mV in a build of its own
named-arc: setup
	$(STAVE) sim --cells tests/cases/named_arc_cells.txt --grids tests/cases/named_arc_grids --dvt $(SHIFTS) \
		--jobs $(JOBS) --build $(BUILD)/named_arc --quiet
	$(STAVE) fit --build $(BUILD)/named_arc
	$(STAVE) age --years 10 --prob 0.2 --k-mv 10 --build $(BUILD)/named_arc
	NAMED_ARC_BUILD=$(BUILD)/named_arc $(PYTHON) -m pytest -q -s -m named_arc tests/test_named_arc.py

# PATH CHECK
# The adder on the libraries of BUILD, against its own transistor-level decks
paths: setup
	$(STAVE) paths --corner $(CORNER) --years $(YEARS) --prob $(PROB) --k-mv $(K_MV) --jobs $(JOBS) --build $(BUILD)

# The path-shift comparison on libraries made again from their ngspice runs, with no
# check between, for the cells of the sample's aged library. It shares the
# sample's decks through the cache, so only a change to the method reruns any.
PATH_CELLS = tests/cases/adder/cells.txt
PATH_BUILD = build/path_shift
PATH_NAMES = $(shell sed -e 's/\#.*//' $(PATH_CELLS))
path-shift: setup
	$(MAKE) CELLS=$(PATH_CELLS) BUILD=$(PATH_BUILD) age
	mkdir -p $(PATH_BUILD)/lib/$(CORNER) $(PATH_BUILD)/lib/$(AGED_CORNER)
	$(PYTHON) -m stave.merge --header $(PATH_BUILD)/lib/$(LIBRARY)/header.lib \
		--out $(PATH_BUILD)/lib/$(CORNER)/$(LIBRARY).lib \
		$(foreach cell,$(PATH_NAMES),$(PATH_BUILD)/lib/$(LIBRARY)/cells/$(cell).lib)
	$(PYTHON) -m stave.merge --header $(PATH_BUILD)/lib/$(AGED_LIBRARY)/header.lib \
		--out $(PATH_BUILD)/lib/$(AGED_CORNER)/$(AGED_LIBRARY).lib \
		$(foreach cell,$(PATH_NAMES),$(PATH_BUILD)/lib/$(AGED_LIBRARY)/cells/$(cell).lib)
	$(MAKE) BUILD=$(PATH_BUILD) paths

signoff:
	signoff run signoff/sample.toml

test: unit sample built capacitance named-arc paths signoff
