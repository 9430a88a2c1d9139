# ----------------------------------------------------------------------------
# config.mk  stock flow settings of the power-down sequencer
# ----------------------------------------------------------------------------

SEQ_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT := $(patsubst %/,%,$(dir $(SEQ_FLOW)))
SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = dahram_seq
export DESIGN_NICKNAME    = dahram_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/dahram_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/dahram_seq.sdc

# The flow reads the SDC's period as picoseconds, but the kit's unit is the
# nanosecond, so ABC is given the 100 ns period here.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# the kit's slow and fast views, as signoff takes them for sky130hd
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55

# The port buffers are named, because the flow otherwise picks the delay cell
# clkdlybuf4s15_1, which puts 0.44 ns on the header's half-period path.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL = $(SEQ_FLOW)/padding.tcl
export PRE_CTS_TCL          = $(SEQ_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQ_FLOW)/padding.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

export OR_SEED = 42
