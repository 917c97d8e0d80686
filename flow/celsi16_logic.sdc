# celsi16_logic's constraints for the stock OpenROAD flow (flow/run.sh) and the quick synthesis
# (flow/quick_sta.tcl); times in ns. celsi16_logic is two byte logics, celsi_logic #(.BITS(9)) u_byte0 and
# u_byte1, on the same clk125, clk250 and rst, each with its own receive word clock (wclk_0, wclk_1): each
# byte's constraints are those of flow/celsi_logic.sdc (the byte alone), on its own ports and instances.
#
# Clocks. clk125 (the 125 MHz word clock) and clk250 (the 250 MHz clock of the 16:8 stages) come from
# one source, clk125 rising with every other clk250 rising edge: both are timed against each other.
# wclk_0 and wclk_1 are the two bytes' receive word clocks, each its des_div's clk_e / 4: 250 MHz, its
# phase unknown (it follows that byte's strobe path and its des_div's release from reset), so each is its
# own clock, and its crossings are bounded as rtl/rx_cdc_fifo.sv states them (below). No path joins the
# two bytes' word clocks (each byte's crossing writes on its own wclk and is read on clk250 alone), so
# none is constrained between them: a path between them would be timed as between two 4 ns clocks of one
# phase, and would show in the reports.
set bytes {0 1}
create_clock -name clk125 -period 8.0 [get_ports clk125]
create_clock -name clk250 -period 4.0 [get_ports clk250]
foreach b $bytes {
  create_clock -name wclk_$b -period 4.0 [get_ports wclk_$b]
}
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# On-chip variation: 5% early and late, on cells and nets, at both Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports. Outside registers of the same clocks, budgets counted from each clock's mean arrival at this
# block's registers (signoff's procedure at_mean_arrival, its sdc.tcl, which flow/run.sh finds beside the
# signoff command and passes as SIGNOFF_SDC_TCL: '-clock' before the tree is built, and a
# -reference_pin at that arrival after it, right at each corner), as for neighbours on the same tree:
# the bus (one for both bytes, bus_byte choosing them), mission data and each byte's status on clk125, a
# quarter of its period each way; each byte's ser_d and its strobe's pattern leave on clk250 for its nine
# ser8 and its strobe's serialiser, whose clock the integration takes at this tree's arrival; each byte's
# des8 words arrive just after its wclk rises (their clk-to-q) and hold to the next.
set in125  [get_ports {tx_data[*] bus_byte[*] bus_addr[*] bus_wdata[*] bus_wr bus_rd}]
set out125 [get_ports {rx_data[*] bus_rdata[*] train_busy_* train_done_* des_rst_* vref_code_*[*] delay_code_*[*] trim_setting_*[*]}]
set out250 [get_ports {ser_d_*[*] stb_q_*[*]}]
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
# des_d_b comes from byte b's des8, clocked with its des_div, which drives wclk_b: its budget counts from
# wclk_b at the port.
foreach b $bytes {
  set_input_delay -clock wclk_$b -max 0.6 [get_ports "des_d_$b\[*\]"]
  set_input_delay -clock wclk_$b -min 0.1 [get_ports "des_d_$b\[*\]"]
}

# rst is asynchronous: it sets every reset_sync at once, and each domain leaves reset on its own clock's
# edges, two flip-flops after rst falls (rtl/reset_sync.sv), so no path from the port is timed.
set_false_path -from [get_ports rst]

# Each byte's 16:8 stage (rtl/tx_16to8.sv) takes the next word from clk125's registers into its low and
# high registers only on the clk250 edges that coincide with clk125's (they load where next_mid is 0), so
# each path from clk125 into them is captured one clk125 period after its launch: setup on the second
# clk250 edge, hold on the launch edge. The low register drives ser_d_b itself, and the synthesis names
# its flip-flops after the instance (u_byteB.u_tx.ser_d*, the stock flow's) or after the top port
# (ser_d_b*, the quick synthesis's flattened netlist); a byte's nine lanes have 72 low and 72 high
# flip-flops, which must all be found, 144 a byte.
foreach b $bytes {
  set tx_take [get_cells -quiet "u_byte$b.u_tx.low* u_byte$b.u_tx.ser_d* u_byte$b.u_tx.high* ser_d_$b\[*"]
  if {[llength $tx_take] != 144} {
    error "celsi16_logic.sdc: [llength $tx_take] flip-flops of byte $b's 16:8 stage's low and high registers found, not 144"
  }
  set_multicycle_path -setup 2 -from [get_clocks clk125] -to $tx_take
  set_multicycle_path -hold 1 -from [get_clocks clk125] -to $tx_take
}

# Each byte's receive crossing, wclk_b (falling edge) into clk250, as rtl/rx_cdc_fifo.sv states it: the
# entry that clk250 reads was written between two and three periods earlier and is not written again for
# one more, and the Gray write pointer changes one bit a write into a two-flip-flop synchroniser. The
# paths from the ring are bounded to two periods less the trim's whole drift of wclk_b's phase (0.5 ns):
# 7.5 ns; the pointer's, into the synchroniser's first flip-flops, to one period less the drift, 3.5 ns,
# so that its two bits stay within a write of each other; clock latencies aside, and no hold check, since
# no edge of one clock bears on the other. The 8:16 stage's word register (through its slip shifter and
# the repair's steering) and its prev register (rtl/rx_8to16.sv) take the entry that clk250 reads on the
# same edge (rd_word) on clk125, whose edges are clk250 edges, so their paths from the ring are bounded
# alike. Its e1r register (E1_CLK125, as celsi_logic builds it) takes on clk125 the entry after that one
# (the crossing's rd_mid), which was written one to two periods before that clk125 edge and is not written
# again for two more (rtl/rx_8to16.sv, rtl/rx_cdc_fifo.sv): its paths from the ring are bounded to one
# period less the drift, 3.5 ns; 8 flip-flops a lane, 72 a byte, must be found.
foreach b $bytes {
  set sync1 [get_cells -quiet "u_byte$b.u_fifo.sync1*"]
  if {[llength $sync1] != 2} {
    error "celsi16_logic.sdc: [llength $sync1] flip-flops of byte $b's pointer synchroniser (u_byte$b.u_fifo.sync1) found, not 2"
  }
  set e1r [get_cells -quiet "u_byte$b.u_rx.e1r*"]
  if {[llength $e1r] != 72} {
    error "celsi16_logic.sdc: [llength $e1r] flip-flops of byte $b's 8:16 stage's e1r (u_byte$b.u_rx.e1r) found, not 72"
  }
  set_max_delay 7.5 -ignore_clock_latency -from [get_clocks wclk_$b] -to [get_clocks clk250]
  set_max_delay 3.5 -ignore_clock_latency -from [get_clocks wclk_$b] -to $sync1
  set_false_path -hold -from [get_clocks wclk_$b] -to [get_clocks clk250]
  set_max_delay 7.5 -ignore_clock_latency -from [get_clocks wclk_$b] -to [get_clocks clk125]
  set_max_delay 3.5 -ignore_clock_latency -from [get_clocks wclk_$b] -to $e1r
  set_false_path -hold -from [get_clocks wclk_$b] -to [get_clocks clk125]
  # des_rst_b (a clk125 register of byte b) resets its write side's reset_sync, which releases it on
  # falling wclk_b edges (asynchronous assertion): bounded to one wclk_b period, no hold check.
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk125] -to [get_clocks wclk_$b]
  set_false_path -hold -from [get_clocks clk125] -to [get_clocks wclk_$b]
}
