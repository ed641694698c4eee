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
.PHONY: all venv size netlist layout rules cases start crossings draws signoff test clean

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

build/size/%/sizes.toml: blocks/$$*/start.toml blocks/$$*/guard.toml benches/$$*/tempsweep.sp \
                         benches/$$*/supply.sp benches/$$*/current.sp benches/$$*/search_feasible.sp \
                         $(SEARCH) | venv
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
#  Studies outside CI
# ------------------------------------------------------------------------------

# Start tables netlisted and drawn as the sized ones, for
# signoff run signoff/start.toml -D block=BLOCK (doc/sizing.rst, section 10).
start: $(foreach block,$(BLOCKS),build/start/$(block)/$(block).spice build/start/$(block)/$(block).gds)

build/start/%.spice: blocks/$$(*F)/start.toml lirtas/netlist.py lirtas/topology.py lirtas/sizes.py | venv
	$(VENV)/bin/python -m lirtas netlist $(*F) --sizes $< --out $@

build/start/%.gds: blocks/$$(*F)/start.toml lirtas/topology.py lirtas/sizes.py $(wildcard layout/*.py) | venv
	$(VENV)/bin/python -m layout.$(*F) --sizes $< --out $(@D)

# Range crossings of the sized extractions: every corner at -20 and 100 C and
# at 3.0 and 3.6 V, one bench run each (doc/crossings.rst). Each target is
# build/crossings/BLOCK/BENCH_CORNER_TEMP_VDD.txt, the output of one run.
# signoff sim exits 1 where a row is missed at the crossing; that run is kept
# only when it is whole and a row says missed. A run that stopped partway
# stops make. 'lirtas crossings build/crossings/BLOCK' prints the table.
CROSS_BENCHES := current startup
CROSS_CORNERS := tt ss ff sf fs
CROSS_TEMPS   := -20 100
CROSS_VDDS    := 3.0 3.6
CROSSINGS := $(foreach block,$(BLOCKS),$(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSS_CORNERS),\
             $(foreach temp,$(CROSS_TEMPS),$(foreach vdd,$(CROSS_VDDS),\
             build/crossings/$(block)/$(bench)_$(corner)_$(temp)_$(vdd).txt)))))

crossings: $(CROSSINGS)

build/crossings/%.txt: $(NETLISTS) $(LAYOUTS)
	mkdir -p $(@D)
	signoff sim signoff/$(*D).toml $(word 1,$(subst _, ,$(*F))) --corner $(word 2,$(subst _, ,$(*F))) \
	    --at temp=$(word 3,$(subst _, ,$(*F))) --at vdd=$(word 4,$(subst _, ,$(*F))) \
	    --samples 0 -j 1 --out build/crossings/$* > $@.part || $(VENV)/bin/python -m lirtas crossings --check --missed $@.part
	$(VENV)/bin/python -m lirtas crossings --check $@.part
	mv $@.part $@

# Mismatch draws of the start-up from the powered zero state: 200 samples of
# the kit's mismatch at ss and sf, -20 C, 3.0 V, seeds 38001 to 38200, on the
# extraction that make crossings took (doc/sizing.rst, section 17). Each target
# is build/draws/BLOCK/BENCH_CORNER.txt; a run that fails stops make.
DRAW_CORNERS := ss sf
DRAWS := $(foreach block,$(BLOCKS),$(foreach corner,$(DRAW_CORNERS),build/draws/$(block)/startup_zero_$(corner).txt))

draws: $(DRAWS)

build/draws/%.txt: build/crossings/$$(*D)/startup_ss_-20_3.0.txt
	mkdir -p $(@D)
	$(VENV)/bin/python -m lirtas draw $(*D) $(patsubst %_$(lastword $(subst _, ,$(*F))),%,$(*F)) \
	    --corner $(lastword $(subst _, ,$(*F))) --temp -20 --vdd 3.0 --samples 200 --workers $(WORKERS) \
	    --cell build/crossings/$(*D)/startup_ss_-20_3.0/netlists/$(*D).spice > $@.part
	mv $@.part $@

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
