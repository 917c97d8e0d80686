# celsi_logic through the stock OpenROAD flow scripts for sky130hd ($FLOW_HOME), by flow/run.sh.
# CELSI_ROOT (the project's root) comes from flow/run.sh; every output goes under its WORK_HOME.
export DESIGN_NAME     = celsi_logic
export DESIGN_NICKNAME = celsi_logic
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(sort $(wildcard $(CELSI_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(CELSI_ROOT)/flow/celsi_logic.sdc

# Timing at two Liberty corners. The lane's corners are 1.71 V at 125 C (slow) and 1.89 V at -40 C
# (fast); the kit's sky130_fd_sc_hd Liberty has neither, so each is the nearest view beyond it:
# slow ss_100C_1v60 (0.11 V lower supply, the kit has no ss view above 100 C), fast ff_n40C_1v95
# (0.06 V higher). Synthesis maps on the platform's typical view, as the stock flow does.
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Adders: left to ABC, which maps them for the clock period, in place of the platform's ripple-carry
# map (ADDER_MAP_FILE), whose full-adder chains are slow at the slow corner: a 16-bit sum between
# registers, mapped as the flow maps (its synthesis steps and abc_speed.script) and timed by OpenSTA at
# ss_100C_1v60 with an ideal clock, took 8.3 ns with the map (125 cells) and 4.8 ns without (147 cells),
# against the word clock's 8 ns.
export ADDER_MAP_FILE :=

# Floorplan and placement: a small, register-heavy block (the crossing's ring, the 16:8 and 8:16
# stages, eight PRBS checkers, the sequencer). The floorplan's utilisation has no platform default;
# placement at the platform's density (0.60): in design runs of the logic with a stub sequencer, a
# density of 0.50 left the detailed router as many violations after its first iteration (6,238 against
# 6,392) and the global route's repair a worse setup slack (-0.59 ns against -0.41).
export CORE_UTILIZATION = 40

# Global routing: met1 and met2 derated by half for the detailed router (flow/fastroute.tcl, read at
# the floorplan, which says what the platform's 0.2 cost); detailed routing as the platform sets it (the
# router took 1.5 GB at most in the design run of flow/fastroute.tcl).
export FASTROUTE_TCL = $(CELSI_ROOT)/flow/fastroute.tcl

# Repair: a hold margin ('signoff help closing'), since the two clocks of one source (clk125, clk250) and
# the receive word clock reach their registers through separate trees: in design runs of the logic with
# a stub sequencer, a margin of 0.05 ns left +0.07 ns of hold at the fast corner after routing and
# extraction (the 8:16 stage's word register from clk250), 0.15 ns left +0.14 (52 hold buffers more
# after the clock tree, setup at the slow corner -0.37 ns against -0.34). A little setup margin for the
# difference between the flow's extraction and sign-off's (within 25 ps on a small block, 'signoff help
# closing'). The setup repair takes every failing endpoint, as the stock flow does: a logic
# that meets its timing leaves it none, and the time it takes otherwise is the logic's to remove (in a
# design run of the logic with a stub sequencer, whose 8:16 stage and checkers failed by up to 0.35 ns,
# 358 endpoints took 9 minutes after the clock tree and 418 took 5.4 after the global route).
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.05

# After the clock tree: the constraints read again with the tree built (port budgets at the clocks'
# mean arrival), then the stock repair (flow/post_cts.tcl), as 'signoff help closing' describes.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CELSI_ROOT)/flow/post_cts.tcl
export CELSI_SDC = $(SDC_FILE)

# The per-corner worst slacks and the slow corner's power (OpenSTA's default activity, and mission mode
# with the sequencer and the checkers idle), written to the final reports by flow/corner_report.tcl.
export POST_FINAL_REPORT_TCL = $(CELSI_ROOT)/flow/corner_report.tcl
