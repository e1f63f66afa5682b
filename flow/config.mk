export PLATFORM = asap7
export DESIGN_NAME = qdll_ctrl
export DESIGN_NICKNAME = qdll_ctrl

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/qdll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/qdll_ctrl.sdc

# CELLS
# LVT was chosen while lead_fall still drove the decision logic in its half cycle, which the
# RVT cells missed by about 170 ps already at floorplan. RVT has not been tried with the
# selection in front of the flops. The LVT flop leaks about a sixth of the SLVT one.
export ASAP7_USE_VT = LVT

# The platform's adder map places FAx1 and HAxp5 cells (a size that its own don't-use list
# keeps out elsewhere), and the decision path behind lead_fall came out 300 ps longer.
export ADDER_MAP_FILE =

# CORNERS
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10

# CLOCK TREE
# BUFx4f leaves without dummy loads cut the tree from 253 to 78 uW at TT, and the BUFx12f root
# keeps the port's load. BUFx2 leaves saved 15 uW more but left lead_fall 3 ps less time to
# resolve. These arguments replace the stock ones, so clustering and clock-net repair are
# repeated here.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -root_buf BUFx12f_ASAP7_75t_L -buf_list BUFx4f_ASAP7_75t_L

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.55

# ROUTING
# The router takes the access points that global routing stored in the design instead of
# searching them again, which saves about 1.5 CPU minutes and gave the same route. These
# arguments replace the stock ones, so its iteration limit and report step are repeated here.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
