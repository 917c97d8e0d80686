# The flow: STATUS's read of the crossing's running flag missed setup from the clk250 domain

**Seen.** A design run of the byte's flow (`FLOW_CORES=8 make flow`, celsi_logic at BITS = 9, the stock
sky130hd settings and the project's post_cts.tcl) on the logic with the DAC-end test by width and the full
bits' test: no route violation, but setup at the slow corner -0.2468 ns after detailed routing and
extraction (the row slack_setup_slow, at least 0), on one path: rx_cdc_fifo's started (clk250; the
crossing's running flag) into celsi_regs's bus_rdata [6] (clk125; STATUS [6]) through the read select's
four gates. clk250 reached started 4.08 ns after its port, behind the three delay cells that post_cts.tcl
put at its root; clk125 reached the register block's bus_rdata 3.20 ns after its port, on an early branch of
its tree; the path has the 4 ns between clk250's edge and clk125's next, less that difference. After the
global route's repair the same path stood at -0.37 ns.

**Cause.** The tests added some 480 clk125 flip-flops to the sequencer; clk125's tree and its mean latency
grew with them, and post_cts.tcl, which balances clk250's mean latency against clk125's with delay cells
at clk250's root, put a third cell there (the byte's earlier runs took two). The register block's branch
of clk125 stayed early, so the one path from clk250 into it that carries logic, the status read, lost the
difference. The path itself was there before: a status bit of another clock domain read through a select.

**Fix.** rtl/celsi_regs.sv: the running flag taken into a clk125 register (rx_run_q) before STATUS's read
select, so that the path from clk250 is that register's input alone; STATUS [6] reads a clock later, of no
account for a status bit. The same design run after it: setup +0.2164 ns at the slow corner (the worst
path now the crossing's own read select, tog250 into rsel_w) and +1.2051 ns at the fast, hold +0.2033 and
+0.0945 ns, no route violation, 25,212 instances, 37.4 wall minutes.
