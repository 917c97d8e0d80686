# flow/corner_report.tcl: registers held idle by their output net's name

What was seen: in the design run of celsi16_logic through the stock flow (`FLOW_CORES=3 signoff sim
signoff/celsi.toml flow --out build/signoff/h4_flow`, the RTL of the repair's first step; slow corner,
ss_100C_1v60 Liberty, RC extracted by OpenRCX after the detailed route), the final report's mission-mode
line held 1802 registers: 37 under each byte's ninth checker (u_byteB.g_bit[8].u_chk) against 21 or 22
under each of the other eight, whose checkers are the same module. Mission power 37.905 mW.

Cause: the report takes a register as idle where its instance name lies under an idle block
(u_train, g_bit[i].u_chk), and also where a net on its outputs does, so as to catch the registers that
synthesis leaves unnamed (_1234_). The flattened netlist names a register's output net after the port
that it drives where that net has no other name: u_byteB.u_rx.word[128..143], the unused lane's
received word (index 8, 16 registers a byte), drives the ninth checker's word alone, and its net is
called u_byteB.g_bit[8].u_chk.word[...]. The report held those 32 registers of the 8:16 stage, which run in
mission mode (the unused lane carries generator 8's PRBS7 in every mode), as if they were the checker's.

Fix: a register's output net decides its block only where its instance is unnamed (_N_); a named register
outside the idle blocks is not theirs, whatever its net is called (celsi_reg_scope in
flow/corner_report.tcl). tests/test_flow.py holds both: a named u_rx.word[130] whose net carries the
ninth checker's name stays active, an unnamed _1234_ on u_train's net is held
(test_corner_report_takes_an_output_net_s_scope_for_unnamed_registers_alone, both tops). On the same
final database, SDC and SPEF (read again by OpenROAD with the report as fixed, a design run): 1770
registers held, 21 under each ninth checker, mission power 38.000 mW (+0.096 mW).
