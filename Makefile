# ----------------------------------------------------------------------------
# Makefile  build and check the dahram macro
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG     := signoff/dahram.toml

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist seq test check clean

all: netlist seq
	signoff sim $(CONFIG) march --corner tt

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@test -s $@

build/netlist:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

seq:

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: netlist seq
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
