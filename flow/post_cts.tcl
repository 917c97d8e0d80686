# After clock tree synthesis (the stock flow's POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the
# constraints read again with the tree built, then the stock repair that cts.tcl runs otherwise, as
# 'signoff help closing' describes. The port budgets count from each clock's mean arrival at this
# block's registers (signoff's at_mean_arrival, flow/celsi_logic.sdc): '-clock' alone before the tree is
# built, a -reference_pin at that arrival once ::clock_tree_built is set, so the repair after the tree
# times the ports as sign-off does. SDC_FILE is unset by this step: flow/config.mk passes its path as
# CELSI_SDC.
#
# The trees are left as the tree builder makes them, with no delay cells to bring one clock's latency to
# the other's: in a design run of the logic with a stub sequencer, clk125's tree reached its registers
# 0.42 ns later than clk250's at the slow corner after routing (the middles of their least and largest
# latencies, 2.29 and 1.87 ns), the hold repair after the tree put 2 buffers (at a margin of 0.05 ns),
# and the worst paths each way across the two clocks failed alike (-0.34 ns from clk125 into clk250, the
# 8:16 stage's slip selects; -0.32 ns back, its word register): cells on either tree would trade one for
# the other.
set ::clock_tree_built 1
source $::env(CELSI_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
