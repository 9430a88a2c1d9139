# ----------------------------------------------------------------------------
# Makefile  build and check the dahram macro
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIG     := signoff/dahram.toml
BANK       := signoff/ls_bank.toml
CORE       := signoff/core.toml

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist seq flow layout crossings sparse-march modes records datasheet test check clean

# a short typical demonstration of the whole macro; make check runs the rest
all: netlist seq layout
	$(PYTHON) -m dahram.demo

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
# Sequencer through the stock flow
# ----------------------------------------------------------------------------

FLOW_HOME  ?= /opt/orfs/flow

# synthesis to routing in build/flow, then STA at the slow and fast corners
flow:
	PDK_ROOT=$(PDK_ROOT) FLOW_HOME=$(FLOW_HOME) $(PYTHON) -m dahram.seqflow

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
CORE_PARTS := build/layout/array/array.gds build/layout/column/column_upper.gds \
              build/layout/sense_amp/sense_amp.gds

layout: build/layout/ls_bank.gds build/layout/core/core.gds build/pex/core.spice

# Magic would add to the cells left by the last run, so they are removed first.
build/layout/ls_bank.gds: layout/ls_bank.tcl | build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && $(MAGIC) ../../layout/ls_bank.tcl > magic.log 2>&1
	@test -s $@

# each part of the core in a folder of its own, then the core from their GDS
define draw
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) ../../../$< > magic.log 2>&1
	@test -s $@
endef

build/layout/array/array.gds: layout/array.tcl
	$(draw)

build/layout/column/column_upper.gds: layout/column.tcl
	$(draw)

build/layout/sense_amp/sense_amp.gds: layout/sense_amp.tcl
	$(draw)

build/layout/core/core.gds: layout/core.tcl $(CORE_PARTS)
	$(draw)

# The macro's benches simulate the core's extraction with its couplings under
# 0.2 fF folded to ground. Each net keeps its capacitance, and the capacitors
# fall from 8,714 to 2,225, which cut a whole-macro run by a sixth (design
# review, section 2.12). The core's own configuration simulates all of them.
build/pex/core.spice: build/layout/core/core.gds scripts/fold_caps.py
	@mkdir -p $(@D)
	signoff extract $(CORE) core
	$(PYTHON) scripts/fold_caps.py build/extracted/core.spice $@

doc/ls_bank_layout.png: build/layout/ls_bank.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

doc/core_layout.png: build/layout/core/core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@ -rd width=800 -rd height=760

build/layout:
	mkdir -p $@

# ----------------------------------------------------------------------------
# Crossings, outside CI
# ----------------------------------------------------------------------------

CROSSINGS  := crossings/crossings.toml
CROSS_OUT  := build/crossings

crossings: netlist seq layout
	signoff sim $(CROSSINGS) shifter snm saoffset column writemargin --out $(CROSS_OUT)/blocks
	signoff sim $(CROSSINGS) wake --out $(CROSS_OUT)/macro
	$(PYTHON) scripts/crossings_table.py $(CROSS_OUT)/blocks/spec/values.csv \
	    $(CROSS_OUT)/macro/spec/values.csv -o doc/crossings_table.rst

# The march deck with Sparse chosen over the configuration's KLU, at sf_cold
# with both patterns, as a cross-check of the solver (design review, R21)
sparse-march: netlist seq layout
	@mkdir -p build/sparse
	sed 's/^\.csparam tmax=.*/&\n\n.option sparse/' benches/march.sp > build/sparse/march.sp
	grep -q '^\.option sparse' build/sparse/march.sp
	signoff sim crossings/sparse.toml march_sparse --corner sf_cold \
	    --at pattern=1,2 --at vddl=0.8 -j 2 --out build/sparse/run

# ----------------------------------------------------------------------------
# Modes beyond the specification, outside CI
# ----------------------------------------------------------------------------

MODES_OUT  := build/modes

# the retention at VRET on the whole macro at every corner, VDDL 0.8 V
modes: netlist seq layout
	signoff sim modes/modes.toml retention_vret -j 5 --out $(MODES_OUT)/retention

# ----------------------------------------------------------------------------
# Model records and datasheet plots, outside CI
# ----------------------------------------------------------------------------

RECORDS    := build/records

# the model bench at every corner, then its blocks alone over VDDH and
# temperature at tt; records.py fits nothing, it reads each run's model.json.
# The second sim leaves the whole-macro reads out, so the rows on them get
# no figure and signoff sim exits 1; records.py fails on any missing run.
records: netlist seq layout
	signoff sim $(CONFIG) model -j 5 --out $(RECORDS)/corners
	-signoff sim $(CONFIG) model --corner tt --at vdd=1.62,1.8,1.98 \
	    --at temp=0,27,70 --at reads=0 -j 5 --out $(RECORDS)/supply
	$(PYTHON) -m model.records $(RECORDS)/corners $(RECORDS)/supply --doc doc

# power against VDDL and the plots of the datasheet; run after make records,
# whose runs at the five corners the plots read
datasheet:
	signoff sim $(CONFIG) power --corner tt --at vddl=0.8,1.2,1.8 -j 3 --out $(RECORDS)/power
	signoff sim $(CONFIG) pdcurrent --corner ff_hot --at vddl=0.8,1.2,1.8 -j 3 --out $(RECORDS)/pdcurrent
	$(PYTHON) scripts/datasheet_plots.py $(RECORDS) --doc doc

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

test: netlist seq layout
	$(PYTHON) -m pytest -q tests

# The drawn bank's run is short, so it goes beside the others and its log is
# printed once all have ended. The drawn core's run comes before the macro's,
# because eight whole-macro runs of 2.7 GB each leave no memory for its
# simulations. Any verdict failing fails the check.
check: test
	signoff run $(BANK) > build/bank_signoff.log 2>&1 & bank=$$!; \
	signoff run $(CORE); core=$$?; \
	signoff run $(CONFIG); macro=$$?; \
	wait $$bank; status=$$?; \
	cat build/bank_signoff.log; \
	test $$core -eq 0 && test $$macro -eq 0 && test $$status -eq 0

clean:
	rm -rf build
