# celsi_logic's constraints for the stock OpenROAD flow (flow/run.sh) and the quick synthesis
# (flow/quick_sta.tcl); times in ns. The byte's lanes (BITS: 9 in the flow and make synth --top
# celsi_logic, the byte with its spare; 8, the default, the byte without) are read from its ports, ser_d
# being 8 bits a lane, and the register counts below follow them.
#
# Clocks. clk125 (the 125 MHz word clock) and clk250 (the 250 MHz clock of the 16:8 stage) come from
# one source, clk125 rising with every other clk250 rising edge: both are timed against each other.
# wclk is the receive word clock, des_div's clk_e / 4: 250 MHz, its phase unknown (it follows the
# strobe path and des_div's release from reset), so it is its own clock, and its crossings are bounded
# as rtl/rx_cdc_fifo.sv states them (below).
create_clock -name clk125 -period 8.0 [get_ports clk125]
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name wclk   -period 4.0 [get_ports wclk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# On-chip variation: 5% early and late, on cells and nets, at both Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports. Outside registers of the same clocks, budgets counted from each clock's mean arrival at this
# block's registers (signoff's procedure at_mean_arrival, its sdc.tcl, which flow/run.sh finds beside the
# signoff command and passes as SIGNOFF_SDC_TCL: '-clock' before the tree is
# built, and a -reference_pin at that arrival after it, right at each corner), as for neighbours on the
# same tree: the bus, mission data and status on clk125, a quarter of its period each way; ser_d and the
# strobe's pattern leave on clk250 for the eight ser8 and the strobe's serialiser, whose clock the
# integration takes at this tree's arrival; des8's words arrive just after wclk rises (its clk-to-q) and
# hold to the next.
set in125  [get_ports {tx_data[*] bus_addr[*] bus_wdata[*] bus_wr bus_rd}]
set out125 [get_ports {rx_data[*] bus_rdata[*] train_busy train_done des_rst vref_code[*] delay_code[*] trim_setting[*]}]
set out250 [get_ports {ser_d[*] stb_q[*]}]
set lanes [expr { [llength [get_ports -quiet {ser_d[*]}]] / 8 }]
if { $lanes != 8 && $lanes != 9 } {
  error "celsi_logic.sdc: ser_d has [llength [get_ports -quiet {ser_d[*]}]] bits, not 8 a lane of 8 or 9 lanes"
}
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
source $::env(SIGNOFF_SDC_TCL)
set at125 [at_mean_arrival clk125]
set at250 [at_mean_arrival clk250]
set_input_delay  {*}$at125 -max 2.0 $in125
set_input_delay  {*}$at125 -min 0.2 $in125
set_output_delay {*}$at125 -max 2.0 $out125
set_output_delay {*}$at125 -min 0.0 $out125
set_output_delay {*}$at250 -max 1.0 $out250
set_output_delay {*}$at250 -min 0.0 $out250
# des_d comes from des8, clocked with des_div, which drives wclk: its budget counts from wclk at the port.
set_input_delay  -clock wclk -max 0.6 [get_ports {des_d[*]}]
set_input_delay  -clock wclk -min 0.1 [get_ports {des_d[*]}]

# rst is asynchronous: it sets every reset_sync at once, and each domain leaves reset on its own clock's
# edges, two flip-flops after rst falls (rtl/reset_sync.sv), so no path from the port is timed.
set_false_path -from [get_ports rst]

# The 16:8 stage (rtl/tx_16to8.sv) takes the next word from clk125's registers into its low and high
# registers only on the clk250 edges that coincide with clk125's (they load where next_mid is 0), so each
# path from clk125 into them is captured one clk125 period after its launch: setup on the second clk250
# edge, hold on the launch edge. The low register drives ser_d itself, and the synthesis names its
# flip-flops after the instance (u_tx.ser_d*, the stock flow's) or after the port (ser_d*, the quick
# synthesis's flattened netlist); 8 low and 8 high flip-flops a lane (128 for 8 lanes, 144 for 9) must all
# be found.
set tx_take [get_cells -quiet {u_tx.low* u_tx.ser_d* u_tx.high* ser_d[*}]
if {[llength $tx_take] != 16 * $lanes} {
  error "celsi_logic.sdc: [llength $tx_take] flip-flops of the 16:8 stage's low and high registers found, not [expr {16 * $lanes}]"
}
set_multicycle_path -setup 2 -from [get_clocks clk125] -to $tx_take
set_multicycle_path -hold 1 -from [get_clocks clk125] -to $tx_take

# The receive crossing, wclk (falling edge) into clk250, as rtl/rx_cdc_fifo.sv states it: the entry that
# clk250 reads was written between two and three periods earlier and is not written again for one more,
# and the Gray write pointer changes one bit a write into a two-flip-flop synchroniser. The paths from the
# ring are bounded to two periods less the trim's whole drift of wclk's phase (0.5 ns): 7.5 ns; the
# pointer's, into the synchroniser's first flip-flops, to one period less the drift, 3.5 ns, so that its
# two bits stay within a write of each other; clock latencies aside, and no hold check, since no edge of
# one clock bears on the other. The 8:16 stage's word register (through its slip shifter and, with the
# spare, the repair's steering) and its prev register (rtl/rx_8to16.sv) take the entry that clk250 reads
# on the same edge (rd_word) on clk125, whose edges are clk250 edges, so their paths from the ring are
# bounded alike. Its e1r register (E1_CLK125, as celsi_logic builds it) takes on clk125 the entry after
# that one (the crossing's rd_mid), which was written one to two periods before that clk125 edge and is
# not written again for two more (rtl/rx_8to16.sv, rtl/rx_cdc_fifo.sv): its paths from the ring are
# bounded to one period less the drift, 3.5 ns; 8 flip-flops a lane (64, or 72) must be found.
set sync1 [get_cells -quiet {u_fifo.sync1*}]
if {[llength $sync1] != 2} {
  error "celsi_logic.sdc: [llength $sync1] flip-flops of the pointer synchroniser (u_fifo.sync1) found, not 2"
}
set e1r [get_cells -quiet {u_rx.e1r*}]
if {[llength $e1r] != 8 * $lanes} {
  error "celsi_logic.sdc: [llength $e1r] flip-flops of the 8:16 stage's e1r (u_rx.e1r) found, not [expr {8 * $lanes}]"
}
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks clk250]
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks wclk] -to $sync1
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk250]
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks clk125]
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks wclk] -to $e1r
set_false_path -hold -from [get_clocks wclk] -to [get_clocks clk125]
# des_rst (a clk125 register) resets the write side's reset_sync, which releases it on falling wclk
# edges (asynchronous assertion): bounded to one wclk period, no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk125] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks clk125] -to [get_clocks wclk]
