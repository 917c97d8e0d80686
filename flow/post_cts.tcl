# After clock tree synthesis (the stock flow's POST_CTS_TCL, with SKIP_CTS_REPAIR_TIMING = 1): the
# constraints read again with the tree built, then the stock repair that cts.tcl runs otherwise, as
# 'signoff help closing' describes. The port budgets count from each clock's mean arrival at this
# block's registers (signoff's at_mean_arrival, the top's SDC: flow/celsi_logic.sdc or
# flow/celsi16_logic.sdc): '-clock' alone before the tree is built, a -reference_pin at that arrival once
# ::clock_tree_built is set, so the repair after the tree times the ports as sign-off does. SDC_FILE is
# unset by this step: flow/config.mk passes its path as CELSI_SDC.
#
# clk125 and clk250 come from one source, clk125 rising with every other clk250 rising edge, and paths
# cross between them on shared edges: the 16:8 stage takes clk125's words on the coincident clk250 edge
# (rtl/tx_16to8.sv), the 8:16 stage's word register takes clk250's register and the crossing's entry on
# clk125's edge (rtl/rx_8to16.sv), the crossing's read selects (rtl/rx_cdc_fifo.sv), in the byte (and in
# each of celsi16_logic's two bytes). The tree builder builds each clock's tree on its own, and balances
# clk125's ungated registers to the latency of the trees behind the byte's three clock gates (u_cg_chk,
# u_cg_train and celsi_regs's u_cg_cnt; celsi16_logic has six, u_byte0.u_cg_chk, ...,
# u_byte1.u_regs.u_cg_cnt) with delay buffers at clk125's root. celsi16_logic's two bytes share clk125's
# and clk250's trees, so one count of delay cells at clk250's root serves both. In the flow's run on the
# byte alone (celsi_logic, BITS = 8) of 8e0c0b4 (the rebuilt sequencer, the stock settings otherwise),
# CTS-0036 put 10 delay buffers there and clk125 reached its registers about 3.7 ns after its port against
# clk250's 1.7 to 1.9 ns, slow corner; with the trees so left, the repair after the tree stopped at
# -0.45 ns on the crossing's read select (from clk125's tog125 into clk250) and the reset's removal into
# clk125's rsel_w read -1.65 ns. Delay cells at the root of clk250's tree take the difference back: where
# clk250's mean latency at the slow corner (the middle of its least and largest) is below clk125's by more
# than half a cell's delay, the count of cells that brings it nearest (the first cell's delay, as
# measured, sets it), at most max_cells. In the design run of celsi16_logic (`FLOW_CORES=3 signoff sim
# signoff/celsi.toml flow`, when the bench took that top): clk125 3.632 ns and clk250 2.735 ns after their
# ports at the slow corner after the tree, one delay cell (3.683 ns after it; 1.395 and 1.399 ns at the
# fast corner). In the design run of the byte with its spare (celsi_logic, BITS = 9, `FLOW_CORES=4
# signoff sim signoff/celsi.toml flow`): clk125 3.308 ns and clk250 1.841 ns, two delay cells (3.628 ns
# after them; 1.278 and 1.364 ns at the fast corner).
set max_cells 4
set cell sky130_fd_sc_hd__clkdlybuf4s50_2
set cell_delay_ns 0.85    ;# about one such cell at the slow corner (its first insertion measures it)

proc celsi_mid_latency { clk corner } {
  # the middle of a clock's least and largest network latency (rise), ns
  set text [sta::redirect_string_begin; report_clock_latency -clocks $clk -scenes $corner -digits 4; sta::redirect_string_end]
  foreach line [split $text "\n"] {
    if { [regexp {^\s*([-0-9.]+)\s+([-0-9.]+)\s+latency\s*$} $line -> lo hi] } {
      return [expr { ($lo + $hi) / 2.0 }]
    }
  }
  error "post_cts: no latency of $clk at $corner in: $text"
}

estimate_parasitics -placement
set root_net [[[[ord::get_db_block] findBTerm clk250] getNet] getName]
set l125 [celsi_mid_latency clk125 slow]
set l250 [celsi_mid_latency clk250 slow]
set count 0
if { $l125 - $l250 > $cell_delay_ns / 2.0 } {
  insert_buffer -buffer_cell $cell -net $root_net -buffer_name celsi_clk250_dly0
  estimate_parasitics -placement
  set one [expr { [celsi_mid_latency clk250 slow] - $l250 }]
  set count [expr { max(1, min($max_cells, round(($l125 - $l250) / $one))) }]
  for { set n 1 } { $n < $count } { incr n } {
    insert_buffer -buffer_cell $cell -net $root_net -buffer_name celsi_clk250_dly$n
  }
  estimate_parasitics -placement
}
puts [format "post_cts: clk125 %.3f ns, clk250 %.3f ns mean latency at slow before; %d delay cells;\
  after: %.3f and %.3f ns at slow, %.3f and %.3f ns at fast" $l125 $l250 $count \
  [celsi_mid_latency clk125 slow] [celsi_mid_latency clk250 slow] \
  [celsi_mid_latency clk125 fast] [celsi_mid_latency clk250 fast]]
detailed_placement

# the constraints again, with the tree built
set ::clock_tree_built 1
source $::env(CELSI_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
