# lavssc_ctrl through the stock ORFS flow ($FLOW_HOME) on sky130hd. flow/run.sh passes
# LAVSSC_ROOT (the repository) and runs the flow in a run folder outside it (WORK_HOME).
export DESIGN_NAME     = lavssc_ctrl
export DESIGN_NICKNAME = lavssc_ctrl
export PLATFORM        = sky130hd

# Synthesis: Yosys with its built-in slang front end (SystemVerilog; assertions sit under
# `ifndef SYNTHESIS, which the front end defines).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(LAVSSC_ROOT)/rtl/*.sv))
export SDC_FILE      = $(LAVSSC_ROOT)/flow/lavssc_ctrl.sdc

# Two corners in one session, so that the flow repairs both (closing notes: the stock flow repairs
# one corner otherwise). The kit has no Liberty at 125 C or at 1.71 V. slow: ss at 1.60 V and
# 100 C, its slowest hot library: 0.11 V under the supply's 1.71 V and 25 C under 125 C, which move
# the delay about as much in opposite directions (each some 6 %); fast: ff at 1.95 V and -40 C,
# above the supply's 1.89 V (faster, so harder on hold).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair targets: 50 ps of hold margin over the SDC's own uncertainty, twice the 25 ps by which
# the flow's last slack differed from sign-off's on a small block (closing notes); setup is
# repaired to zero.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0
export TNS_END_PERCENT    = 100

# Floorplan: a small block of about two thousand cells; 40 % utilisation leaves room for the
# hold buffers of both corners and routes in a few minutes.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# Arithmetic: the MASH's two 24-bit accumulators in series run on div_clk. Mapped onto the kit's
# full adders (the platform's ADDER_MAP_FILE) they ripple through twice div_clk's period at the
# slow corner; without that map Yosys builds the carries as a lookahead tree, which ABC maps for
# the clock period. (SWAP_ARITH_OPERATORS, the flow's other way, needs its hierarchical mode, and
# ABC9 aborts on its operator modules here.)
export ADDER_MAP_FILE :=

# Synthesis maps with the slow library (the platform's LIB_FILES is the typical one; `override`
# keeps the platform's later assignment from replacing it), and ABC aims at div_clk's period there
# (the flow's default takes the SDC's first -period as written, here a Tcl variable).
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 5880

# After the stock final report: each corner extracted again with its own RC (slow max, fast min)
# and the worst slacks written to reports/.../6_corners.rpt (benches/flow.py reads them).
export POST_FINAL_REPORT_TCL = $(LAVSSC_ROOT)/flow/report.tcl
