# ORFS design configuration of the wake-up sequencer (rtl/amaquad_seq.sv) on ihp-sg13g2.
# Run by scripts/flow.sh in build/flow (WORK_HOME), with the stock Makefile of $FLOW_HOME.
# Timing repair sees both Liberty corners of the kit's stdcells (slow 1.08 V 125 C, fast
# 1.32 V -40 C); flow/constraint.sdc holds the 8 MHz clock and the 5% derate.
AMAQUAD_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = amaquad_seq
export DESIGN_NICKNAME = amaquad_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(AMAQUAD_FLOW)/../rtl/amaquad_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AMAQUAD_FLOW)/constraint.sdc

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# about 20 cells (445 um2). The platform's grid (pdn.tcl: TopMetal1 straps, pitch 75.6 um, offset
# 13.6 um) needs a core about 54 um wide: 10% utilisation gives about 67 um.
export CORE_UTILIZATION = 10
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair hold to 0.1 ns beyond the derated check, setup to 0
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

export NUM_CORES = 2
