# The quick synthesis's timing in OpenSTA (sta -exit flow/quick_sta.tcl), as celsi/synth.py runs it: the
# flattened netlist of flow/quick_synth.tcl at one Liberty corner with the project's SDC, the clocks ideal
# (the SDC propagates none before a clock tree exists) and no wires (no parasitics, no wire-load model:
# the Liberty's default_wire_load is not applied unless set_wire_load_model names one).
# Recovery and removal are not checked: the reset nets are unbuffered here (one register's output drives
# every flip-flop of a domain), which the stock flow's repair buffers; their slews would stand for nothing.
#
# Environment (celsi/synth.py sets every one):
#   CELSI_TOP        the top module of the netlist (celsi16_logic, or celsi_logic for one byte alone)
#   CELSI_LIB        the Liberty of the corner (sky130_fd_sc_hd__ss_100C_1v60.lib of the kit)
#   CELSI_NETLIST    the flattened netlist
#   CELSI_SDC        the top's SDC (flow/celsi16_logic.sdc; flow/celsi_logic.sdc for celsi_logic)
#   SIGNOFF_SDC_TCL  signoff's SDC helper (at_mean_arrival), which the SDC sources
# Prints 'quick_sta setup SLACK_NS' and 'quick_sta hold SLACK_NS' (the worst of each, in ns), then the
# worst path's endpoint of each path group, both checks.
foreach name {CELSI_TOP CELSI_LIB CELSI_NETLIST CELSI_SDC SIGNOFF_SDC_TCL} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "quick_sta: $name is not set"
    exit 1
  }
}
read_liberty $::env(CELSI_LIB)
read_verilog $::env(CELSI_NETLIST)
link_design $::env(CELSI_TOP)
set sta_recovery_removal_checks_enabled 0
source $::env(CELSI_SDC)
set_cmd_units -time ns
puts "quick_sta setup [format %.4f [worst_slack -max]]"
puts "quick_sta hold [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format end -group_path_count 1
report_checks -path_delay min -format end -group_path_count 1
