# Scitrim controller on sky130hd through OpenROAD-flow-scripts
# Run as make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<run folder> from the run folder.
SCITRIM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SCITRIM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = scitrim_controller
export DESIGN_NICKNAME = scitrim_controller
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
# the clock gate's simulation model stays out; synthesis takes the kit's cell from the Liberty
export VERILOG_FILES = $(sort $(filter-out %/clock_gate_model.sv,$(wildcard $(SCITRIM_ROOT)/rtl/*.sv)))

export SDC_FILE = $(SCITRIM_ROOT)/flow/constraint.sdc

# slow and fast repair, judged later one corner at a time
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SCITRIM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SCITRIM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# At 65% utilisation and a placement density of 0.75 the router still had 1,380 violations after
# 18 CPU-minutes of detailed routing. At 40% and 0.5 the controller with the spare cell held one
# short for nine iterations (75 to 78 core-minutes); at 30% and 0.4 the flow took 52.
export CORE_UTILIZATION = 30
# Pins stay on the top and bottom edges (met2). Pins on met3 at the side edges met the VDD grid's met3
# shapes there and left 14 spacing faults that the router could not clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export PLACE_DENSITY = 0.4
# the controller's ports drive the array's lines inside the IP, not pads
export DONT_BUFFER_PORTS = 1
export TNS_END_PERCENT = 100

# Each gated register group gets its own small clock tree. At 1 MHz its skew needs no dummy loads,
# and hold is repaired after the tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Route on four threads whatever the machine, unless the caller sets another count. signoff sets
# OMP_NUM_THREADS=1 for its benches and nproc follows it, so the flow ran on one thread and ended
# CI alone. This controller's routed DEF came out byte for byte the same on one, two and four
# threads; a fixed count keeps it the same on any machine even where that does not hold.
export NUM_CORES ?= 4
export OR_SEED = 1
