# wake_seq on sky130hd

# this folder and the project's root, whatever the flow's working folder is
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

export DESIGN_NAME = wake_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/wake_seq.sv
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time, size and repair at two corners ('signoff help closing'): slow at the lowest
# supply and hot, fast at the highest supply and cold. The kit's views bracket the
# block's 1.6 V to 2.0 V and 0 C to 70 C (1.95 V is the kit's highest ff view; the
# 5% derate in the SDC covers the rest). Synthesis keeps the platform's typical view.
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair hold past zero, so that routing and extraction leave some slack
export HOLD_SLACK_MARGIN = 0.1

# about ten flip-flops: a 45 um square die with a 35 um core (12 rows of unithd), the
# least that holds a pair of the stock grid's met4 and met5 straps (PDN-0185 below that)
export DIE_AREA  = 0 0 45 45
export CORE_AREA = 5 5 40 40

# bound the run by count where the flow gives a choice
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_GRT = 3
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
