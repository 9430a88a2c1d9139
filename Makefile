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

SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Constants become one conb cell, and insbuf puts a buffer between two ports
# that carry the same net, because SPICE can join them only through a device.
SEQ_YOSYS   := read_slang rtl/dahram_seq.sv; \
               synth -top dahram_seq -flatten; \
               dfflibmap -liberty $(SEQ_LIBERTY); \
               abc -liberty $(SEQ_LIBERTY); \
               opt_clean -purge; \
               hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
               insbuf -buf sky130_fd_sc_hd__buf_1 A X; \
               opt_clean -purge; \
               stat -liberty $(SEQ_LIBERTY); \
               write_verilog -noattr -noexpr -nohex -nodec build/seq/dahram_seq.v

seq: build/seq/dahram_seq.spice

build/seq/dahram_seq.v: rtl/dahram_seq.sv | build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -p '$(SEQ_YOSYS)'
	@test -s $@

build/seq/dahram_seq.spice: build/seq/dahram_seq.v scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py --kit $(SEQ_KIT) -o $@ $<

build/seq:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: netlist seq
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
