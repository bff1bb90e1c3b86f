# silvern_encoder on the stock OpenROAD flow (ORFS), platform ihp-sg13g2, sg13g2_stdcell.
# Run by flow/run.py (the bench `flow`), which passes FLOW_DIR, WORK_HOME and NUM_CORES;
# every output stays under build/flow.
export DESIGN_NAME     = silvern_encoder
export DESIGN_NICKNAME = silvern_encoder
export PLATFORM        = ihp-sg13g2

# The RTL as the slice uses it: capture at the clk fall (CAPTURE_NEGEDGE = 1, the Makefile's
# cosim build), read by Yosys's built-in read_slang.
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/silvern_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CAPTURE_NEGEDGE 1
export SDC_FILE           = $(FLOW_DIR)/silvern_encoder.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under a name of our own.
export SILVERN_SDC        = $(FLOW_DIR)/silvern_encoder.sdc

# Both corners in one session, so repair sees the slow setup and the fast hold
# (signoff help closing, every kit). The platform's own Liberty lists.
export CORNERS = slow fast

# Small die: 19 flip-flops and a 15-input ones count, ~1,500 um2 of cells at 30 % use inside the
# platform's 17.5 um core margin (its TopMetal rings).
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ihp-sg13g2 closing settings (signoff help closing):
# the Liberty fanout limit of 8 binds the clock tree, so leaves of 8 and a buffer distance at
# the root;
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# the tree's buffers from the two smallest (19 sinks need no more): the platform's default gave
# five sg13g2_buf_4, whose switching drew ~20 uW more of the encoder's power on the slice's
# near-Nyquist sine (scratch runs of the routed encoder on transistors, tt; timing unchanged)
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2
# tracks on the cells' grid (0.48 in x, 0.42 in y on Metal1-5) and a 0.3 layer adjustment;
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# fill without decap cells;
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# timing repaired after the tree with the SDC read again (propagated clock), with hold margin.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export TNS_END_PERCENT        = 100
