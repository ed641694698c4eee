# ==============================================================================
#  Makefile    build and sign-off of the lirtas blocks
# ==============================================================================

PYTHON ?= python3.11
VENV   := .venv
HDL    := .venv-hdl
BLOCKS := tsense_n tsense_p

NETLISTS := $(foreach block,$(BLOCKS),build/netlist/$(block).spice)
LAYOUTS  := $(foreach block,$(BLOCKS),build/layout/$(block).gds)
SIZED    := $(foreach block,$(BLOCKS),build/size/$(block)/sizes.toml)
WORKERS ?= 2

# what the search reads besides the block's start table and benches
SEARCH  := $(wildcard lirtas/*.py) $(wildcard benches/common/*.sp)

# size tables of tests/cases drawn at other mirror ratios, as CASE/BLOCK
CASES   := $(foreach case,mirror_1_1 mirror_2_1 mirror_3_2 mirror_3_1 mirror_8_7,$(case)/tsense_n) \
           $(foreach case,tsense_p_odd_rows,$(case)/tsense_p)

.SECONDEXPANSION:
.PHONY: all venv size netlist layout rules cases signoff test clean

all: size netlist layout signoff

# ------------------------------------------------------------------------------
#  Environments
# ------------------------------------------------------------------------------

venv: $(VENV)/.done $(HDL)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

$(HDL)/.done:
	$(PYTHON) -m venv $(HDL)
	$(HDL)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# ------------------------------------------------------------------------------
#  Sizing
# ------------------------------------------------------------------------------

# The search writes under build/; the block takes its tables once they are
# copied to blocks/, where sign-off holds them to the rebuilt ones.
size: $(SIZED)

build/size/%/sizes.toml: blocks/$$*/start.toml benches/$$*/tempsweep.sp benches/$$*/supply.sp \
                         benches/$$*/search_feasible.sp $(SEARCH) | venv
	$(VENV)/bin/python -m lirtas size $* --workers $(WORKERS)

# ------------------------------------------------------------------------------
#  Netlist and layout
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# Built under build/ so that sign-off can hold the committed netlist to it.
# python -m, not the lirtas script: the venv's editable install points at this
# tree, so a copy of the project (as sign-off makes for its faults) would
# otherwise run and write here.
build/netlist/%.spice: $$(wildcard blocks/$$*/sizes.toml blocks/$$*/start.toml) lirtas/netlist.py lirtas/topology.py lirtas/sizes.py | venv
	$(VENV)/bin/python -m lirtas netlist $* --out $@

layout: $(LAYOUTS)

# one floor plan for both blocks; layout/NAME.py names the rows of each
build/layout/%.gds: $$(wildcard blocks/$$*/sizes.toml blocks/$$*/start.toml) lirtas/topology.py lirtas/sizes.py $(wildcard layout/*.py) | venv
	$(VENV)/bin/python -m layout.$*

# closed guard rings around every device
rules: layout
	$(foreach gds,$(LAYOUTS),$(VENV)/bin/python rules/guard_ring.py $(gds) &&) true

cases: $(foreach case,$(CASES),build/cases/$(case).spice build/cases/$(case).gds)

build/cases/%.spice: tests/cases/$$(*D).toml lirtas/netlist.py lirtas/topology.py lirtas/sizes.py | venv
	$(VENV)/bin/python -m lirtas netlist $(*F) --sizes $< --out $@

build/cases/%.gds: tests/cases/$$(*D).toml lirtas/topology.py lirtas/sizes.py $(wildcard layout/*.py) | venv
	$(VENV)/bin/python -m layout.$(*F) --sizes $< --out $(@D)

# ------------------------------------------------------------------------------
#  Sign-off and tests
# ------------------------------------------------------------------------------

signoff: netlist layout
	$(foreach block,$(BLOCKS),signoff run signoff/$(block).toml &&) true

test: size netlist layout rules
	$(VENV)/bin/python -m pytest -q
	$(foreach block,$(BLOCKS),signoff run signoff/$(block).toml &&) true

clean:
	rm -rf build
