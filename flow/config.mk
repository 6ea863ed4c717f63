# gatvo_ctrl through the stock OpenROAD flow ($FLOW_HOME), platform sky130hd.
# Read by the flow's own Makefile (DESIGN_CONFIG); flow/run.sh sets WORK_HOME
# to a folder outside git and GATVO_RTL to the logic's source.
GATVO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
GATVO_RTL ?= $(abspath $(GATVO_FLOW)/../rtl/gatvo_ctrl.sv)

export DESIGN_NAME = gatvo_ctrl
export PLATFORM    = sky130hd
export VERILOG_FILES = $(GATVO_RTL)
# SYNTH_HDL_FRONTEND is left unset, for Yosys's own SystemVerilog reader:
# read_slang refuses en's flip-flop, which has both an asynchronous set and
# an asynchronous reset ("multiple asynchronous loads unsupported").

# The SDC under a name of the project's own: the flow unsets SDC_FILE before
# its CTS hooks, and flow/post_cts.tcl sources the SDC again once the tree is built.
export SDC_FILE  = $(GATVO_FLOW)/gatvo_ctrl.sdc
export GATVO_SDC = $(GATVO_FLOW)/gatvo_ctrl.sdc
# The synthesis mapper's target, in ps: the SDC's 1.35 ns period.
export ABC_CLOCK_PERIOD_IN_PS = 1350

# The slow and the fast Liberty, repaired at once. Slow: the project's ss_cold
# (ss, 1.62 V, -20 C) as the kit's nearest ss view, 1.60 V at -40 C (its
# delays a few per cent under those at -20 C, which lie between the kit's
# -40 and 100 C views). Fast: the kit's fastest view at its highest supply,
# ff at 1.95 V and -40 C, faster than ff_hot (ff, 1.98 V, 85 C), for hold
# over the whole range.
GATVO_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GATVO_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(GATVO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair to 50 ps of margin either way, so that the timing after routing and
# extraction, one corner at a time, keeps a positive slack.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# The tree's timing repair waits for the SDC's second reading (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GATVO_FLOW)/post_cts.tcl
# The clock gates' CLK on the registers' level of the tree, not earlier by
# the gate's own delay: their enables come from registers of clk_div2 in
# one period, and the flip-flops behind the count's gate take only their
# own chain and a reset.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# Port buffers of the kit's clock buffer (balanced edges, for clk_out too);
# left to itself the flow put a delay buffer, clkdlybuf4s15_1, on each port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__clkbuf_2

# A die just large enough: 46 x 46 um, a core of 35 x 35 um (13 rows) that
# holds at least one of the kit grid's met4 and met5 stripes (pitch 27 um).
export DIE_AREA  = 0 0 46 46
export CORE_AREA = 5.52 5.44 40.48 40.8
export PLACE_DENSITY = 0.5

# Two threads for OpenROAD (Yosys and KLayout run on one).
export NUM_CORES = 2
