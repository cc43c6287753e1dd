# kd_top on the stock OpenROAD flow, asap7 (read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG).
export DESIGN_NAME     = kd_top
export DESIGN_NICKNAME = kd_top
export PLATFORM        = asap7

KD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES      = $(sort $(wildcard $(KD_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KD_ROOT)/flow/kd_top.sdc
# the SDC again after the tree (post_cts.tcl), where SDC_FILE is no longer set
export KD_SDC             = $(KD_ROOT)/flow/kd_top.sdc

# Synthesis maps to the slow library; placement, the tree and routing repair
# both the slow and the fast one (ss 0.63 V 100 C, ff 0.77 V 0 C).
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# About 19000 cells, 2800 um2 of them after synthesis: 50 % leaves room for the
# tree, the hold buffers at ff and the repair, in a core of about 74 um a side;
# the global router's use stays under a fifth of its tracks. The power grid is
# the project's own (flow/pdn.tcl: no M2 rails); a core at 40 % routed no faster.
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.62
export PDN_TCL           = $(KD_ROOT)/flow/pdn.tcl

# Timing repair once the tree is built, against port budgets that follow it
# (the SDC is read again in post_cts.tcl); margins so that the flow's own
# estimate leaves room for the extracted parasitics of the final timing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KD_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 30
# Slew and capacitance repaired to 80 % of the Liberty's limits (the slow library's
# 320 ps), so that the extracted wires of the routed layout stay inside them.
export SLEW_MARGIN            = 20
export CAP_MARGIN             = 20
export HOLD_SLACK_MARGIN      = 15
# The repairs work on every violating endpoint, with their last gasp (a final sizing
# sweep over the violating paths), and placement is timing driven: after the logic's
# pipelining the late paths left are wires and fanout (the register port, the role
# strap, the echo search's shifter and its state's decode), which placement and
# sizing can shorten. The stages' own timing reports are left out (about a minute
# each): bench/flow.py times the routed layout itself. Synthesis's buffers are taken
# out before placement rather than timed and resized on a netlist with no wires;
# placement's repair_design buffers it again.
export SKIP_LAST_GASP      = 0
export TNS_END_PERCENT     = 100
export GPL_TIMING_DRIVEN   = 1
export SKIP_REPORT_METRICS = 1
export REMOVE_ABC_BUFFERS  = 1
# The timing repair is the one after the tree (post_cts.tcl); the global
# router's incremental repair would run it again, unbounded, on paths it can't mend.
export SKIP_INCREMENTAL_REPAIR = 1
# The global router's pin access (about 13 CPU minutes on this design) is kept
# in the odb with each pin's access points, and nothing moves or resizes a cell
# between it and the detailed router (no incremental repair, no power recovery,
# and the platform has no antenna diode): the detailed router takes those
# points rather than finding them again. Its other arguments are the stock
# ones; should a stale point cost a wire, its DRC report shows it.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
