# The logic through the stock OpenROAD flow scripts for sky130hd ($FLOW_HOME), by flow/run.sh, on one of
# two tops, CELSI_TOP (flow/run.sh passes it; celsi_logic where unset):
#   celsi_logic     the byte logic with its spare (BITS = 9, the lanes CELSI_LANES): the block that
#                   celsi16_logic places twice, and the bench flow's (python3 -m celsi.flow, make flow):
#                   the flow rows judge it (signoff/celsi.toml's flow, which says why)
#   celsi16_logic   the CELSI16 lane's logic, two byte logics celsi_logic #(.BITS(9)) (u_byte0,
#                   u_byte1) on one bus: make flow16, a longer run whose results are recorded, not CI's
# CELSI_ROOT (the project's root) comes from flow/run.sh; every output goes under its WORK_HOME.
CELSI_TOP ?= celsi_logic
# each byte's lanes: eight data lanes and the spare (celsi_logic's BITS; flow/corner_report.tcl's checkers)
export CELSI_LANES = 9
ifeq ($(CELSI_TOP),celsi_logic)
export DESIGN_NAME     = celsi_logic
export DESIGN_NICKNAME = celsi_logic
# The top's parameter: the stock synthesis (scripts/synth_preamble.tcl) gives each pair of
# VERILOG_TOP_PARAMS to read_slang as -G NAME=VALUE (to chparam with the other front ends). Checked in
# the netlist: with it the stock synthesis's netlist has nine checkers (g_bit[0..8].u_chk) and ser_d
# 72 bits wide, and the top keeps its name (celsi_logic).
export VERILOG_TOP_PARAMS = BITS $(CELSI_LANES)
export SDC_FILE        = $(CELSI_ROOT)/flow/celsi_logic.sdc
else ifeq ($(CELSI_TOP),celsi16_logic)
export DESIGN_NAME     = celsi16_logic
export DESIGN_NICKNAME = celsi16_logic
export SDC_FILE        = $(CELSI_ROOT)/flow/celsi16_logic.sdc
else
$(error flow/config.mk: CELSI_TOP=$(CELSI_TOP) is neither celsi_logic nor celsi16_logic)
endif
export PLATFORM        = sky130hd

# The logic's files: rtl/*.sv of the tree, or those of CELSI_RTL_DIR where it is set (a copy of rtl/ that a
# design run keeps fixed while the tree changes: the stock flow redoes its synthesis, and every step after
# it, when a file that the synthesis read is newer than its netlist, as an edit of rtl/ between flow/run.sh's
# two runs of the flow's Makefile would make it).
CELSI_RTL_DIR ?= $(CELSI_ROOT)/rtl
export VERILOG_FILES   = $(sort $(wildcard $(CELSI_RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang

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

# Floorplan and placement: a register-heavy block, a byte (the crossing's ring, the 16:8 and 8:16 stages
# with the repair's steering, nine PRBS generators and checkers, the register block, the sequencer; two
# of them on one bus in celsi16_logic). The floorplan's utilisation has no platform default (40 %: a core
# of 353,499 um2 for the byte with its spare, celsi_logic at BITS = 9, 703,300 for celsi16_logic, in the
# design runs below); placement at the platform's density (0.60): in
# design runs of one byte's logic (celsi_logic, BITS = 8) with a stub sequencer, a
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
# with each byte's sequencer and its CELSI_LANES checkers idle), written to the final reports by
# flow/corner_report.tcl.
export POST_FINAL_REPORT_TCL = $(CELSI_ROOT)/flow/corner_report.tcl

# The flow's time, and why the bench's flow is the byte. CI's 60 minutes: CI starts the flow about 15
# minutes in and ends with the planted faults, 9 minutes after it, so they hold a flow of about 35. The
# flow rows judge the byte logic with its spare (celsi_logic, BITS = 9), the block that is placed and
# routed, twice, in celsi16_logic; celsi16_logic's own flow (make flow16) takes about 54 minutes on CI's
# eight threads (below), which CI's time cannot hold.
# - The byte, celsi_logic at BITS = 9 (`FLOW_CORES=4 signoff sim signoff/celsi.toml flow --out
#   build/signoff/h4b_flow`, on a copy of rtl/ of the working tree of 87cfd98 with the 8:16 stage's e1
#   taken on clk125, these settings, beside other benches on this machine): 24.6 minutes and 75.9 CPU
#   minutes (flow_wall_min, flow_cpu_min): synthesis 0.7, floorplan 0.4, placement 2.1, clock tree 0.8
#   (its setup repair on 19 endpoints), global route 3.1 (pin access 1.7, the setup repair on 125
#   endpoints 0.4), detailed route 16.5 (58.7 CPU minutes, 1.8 GB at most), fill and final report 1.0.
#   The detailed route routed three times: its first route 8.9 minutes (pin access 1.5, then 7,678
#   violations after the first iteration, 0 after the sixth), then the stock antenna repair after it
#   (detail_route.tcl, at most MAX_REPAIR_ANTENNAS_ITER_DRT = 5 rounds), each round a whole route again,
#   its pin access included: 55 antenna violations and 65 diodes, a route of 4.1 minutes; 1 and 1, 2.9;
#   then none. One byte without the spare in CI (celsi_logic at BITS = 8, 8fdaf5f, eight threads): 16.6
#   minutes and 52.6 CPU minutes, its route 10.6 (38.0 CPU). Each step's CPU minutes here at the wall
#   minutes that a CPU minute of the same step took in that CI run give about 24 minutes for the byte with
#   its spare in CI (the route 16.3), within its 35.
# - celsi16_logic (make flow16; `FLOW_CORES=3 signoff sim signoff/celsi.toml flow --out
#   build/signoff/h4_flow` while the bench took that top, on the working tree of 87cfd98 with the RTL of
#   the repair's first step, these settings, beside other benches on this machine): 72.1 minutes and
#   171.4 CPU minutes: synthesis 1.0, floorplan 0.6, placement 4.7, clock tree 3.7 (its setup repair 2.2,
#   393 failing endpoints), global route 10.8 (pin access 3.7, the setup repair 4.3 on 639 endpoints),
#   detailed route 49.3 (133.5 CPU minutes, 2.8 GB at most), fill and final report 2.1. The detailed route
#   routed four times: its first route 25.1 minutes (pin access 5.5, then 16,985 violations after the
#   first iteration, 0 after the eighth), then the antenna repair's rounds: 104 antenna violations and 118
#   diodes, a route of 9.6 minutes; 3 and 3, 6.3; 1 and 1, 6.1; then none. Those three routes took 22.0
#   minutes and 63.4 CPU minutes, 45 % of the route. The same way from the CI run above: about 54 minutes
#   on CI's eight threads (the route 37). On the RTL with the 8:16 stage's e1 on clk125 (make flow16's
#   flow, `CELSI_TOP=celsi16_logic FLOW_CORES=4 flow/run.sh build/h4b_flow/flow16` on the same copy of
#   rtl/ as the byte's run above), up to the global route: 14.5 minutes (synthesis 1.3, floorplan 0.6,
#   placement 3.6, clock tree 1.6 with its setup repair on 60 endpoints, global route 7.4 with its setup
#   repair on 322 endpoints, which left 4 at -0.047 ns, a checker's lol, before the detailed route); the
#   detailed route not run to its end (the run was stopped each time it came to run beside a run of
#   .ci/run, whose times it would have changed).
# What a departure would save celsi16_logic's flow, none of them taken here:
# - the antenna rounds would save 22.0 minutes on three threads, about 17.6 on eight (their 63.4 CPU
#   minutes at the route's 0.28 wall minutes a CPU minute in CI), a flow of about 36 there, were the
#   detailed route to leave no antenna violation. A second antenna repair after the global route's own
#   (which found none left on the global route's estimate), at a ratio margin of 30 % (repair_antennas
#   -ratio_margin 30, a design run from the same clock-tree database, a hook of its own): 261 diodes and
#   24 jumpers more, and still 93 antenna violations after the first detailed route (against 104): the
#   detailed route's wires, not the estimate's margin, make most of them: a margin on the global route's
#   repair does not remove the rounds;
# - the byte (celsi_logic, BITS = 9) through the flow as a block, placed twice in celsi16_logic (the
#   stock flow's BLOCKS): each byte's route the byte's (above), the top's route the bus and the ports
#   alone; not tried, a different flow (the bytes' timing at the block's boundary from its abstract) and
#   a different layout;
# - fewer antenna rounds (MAX_REPAIR_ANTENNAS_ITER_DRT = 1: the third and fourth routes' 12.4 minutes,
#   about 10 on eight threads, with 3 antenna violations left in the layout): an eased check, not an
#   option;
# - the setup repairs' 6.5 minutes went with the logic's failing paths (the 8:16 stage's half-cycle path
#   through the repair's steering, since taken a word clock early: rtl/rx_8to16.sv's E1_CLK125), which
#   are the logic's to remove, not the flow's.
