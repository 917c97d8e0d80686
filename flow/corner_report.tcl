# After the stock flow's final report (6_report, parasitics extracted by OpenRCX): at each Liberty corner
# of CORNERS, the worst setup and hold slack (ns) and the total power (W, OpenSTA's default activity), one
# line each, then the slow corner's total power in mission mode, into REPORTS_DIR/6_corners.rpt. The
# stock report gives the worst slack over all corners only.
#
# Mission mode: in each byte of the top (DESIGN_NAME: celsi_logic, the byte alone, its instances at the
# top; celsi16_logic, its two bytes u_byte0 and u_byte1, each instance under u_byteB.), the training
# sequencer (instance u_train) and the byte's CELSI_LANES PRBS checkers (g_bit[i].u_chk, i = 0..8 with
# CELSI_LANES = 9, flow/config.mk's: the eight data bits' and the unused lane's, all nine behind the
# byte's checker clock gate, which mission mode stops) idle; the rest at OpenSTA's default activity
# (every input 0.1 transitions a period of the fastest
# clock, propagated through the logic and its registers). Their registers are held: every output pin
# of each register whose name lies under those instances gets activity 0 (set_power_activity, which
# overrides the activity that OpenSTA propagates from D to Q). A register's clock pin keeps its clock's
# activity unless a clock gate stops it: a clock gate (a cell that its Liberty marks
# clock_gating_integrated_cell, such as sky130_fd_sc_hd__dlclkp) whose gated clock reaches only those
# registers (through the tree's buffers and inverters) gets activity 0 on its enables, and OpenSTA
# then gives its gated clock none (its activity is the clock's times the enable's probability); a
# gate that also clocks another register keeps its default activity. Activities set by command, not a VCD or SAIF
# of a simulation: the idle blocks' registers are held whatever the mission data, and the rest is timed
# at the same default activity as the first figure, so the two figures differ by the idle blocks alone.
# The generators stay at the default activity: the unused lane carries generator 8's PRBS7 in mission
# mode too, and the others run free. Where no register is found under a byte's sequencer or under any
# one of its checkers, the report says so in a comment and gives no mission power (celsi/flow.py then
# fails); so does a DESIGN_NAME that is neither top, or a CELSI_LANES that is not 8 or 9.
set idle_scopes {}
set mission_error ""
switch -- [expr { [info exists ::env(DESIGN_NAME)] ? $::env(DESIGN_NAME) : "" }] {
  celsi_logic   { set byte_prefixes [list ""] }
  celsi16_logic { set byte_prefixes [list "u_byte0." "u_byte1."] }
  default       { set byte_prefixes {}; set mission_error "DESIGN_NAME is neither celsi_logic nor celsi16_logic" }
}
set lanes [expr { [info exists ::env(CELSI_LANES)] ? $::env(CELSI_LANES) : "" }]
if { $lanes != "8" && $lanes != "9" } {
  set byte_prefixes {}
  set mission_error "CELSI_LANES is '$lanes', not 8 or 9"
}
foreach prefix $byte_prefixes {
  lappend idle_scopes "${prefix}u_train"
  for { set i 0 } { $i < $lanes } { incr i } { lappend idle_scopes "${prefix}g_bit\[$i\].u_chk" }
}

proc celsi_scope_of { name scopes } {
  # the scope (an instance path) that a flat instance name lies under, or ""
  foreach scope $scopes {
    if { [string first "$scope." $name] == 0 } { return $scope }
  }
  return ""
}

proc celsi_net_of { pin } {
  # the net on a pin, or "" where the pin is unconnected (such as the output of a clock tree's dummy load)
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "NULL" } { return "" }
  return $net
}

proc celsi_reg_scope { reg scopes } {
  # the idle scope of a register: that of its instance name, or only where synthesis left the instance
  # unnamed (_1234_), that of a net on its outputs (the register's own name in the logic). A named
  # register outside the scopes is not theirs, whatever its output net is called: the flattened netlist
  # may name a register's output after the port that it drives (u_rx.word[128..143], the unused lane's
  # received word, u_byteB.u_rx.word[...] in celsi16_logic, drives g_bit[8].u_chk's word alone, and its
  # net takes that name; it runs in mission mode, on generator 8's PRBS7; docs/failures/
  # flow-mission-idle-by-net-name.md)
  set name [get_full_name $reg]
  set scope [celsi_scope_of $name $scopes]
  if { $scope != "" || ![regexp {^_[0-9]+_$} $name] } { return $scope }
  foreach out [get_pins -quiet -of_objects $reg -filter "direction == output"] {
    set net [celsi_net_of $out]
    if { $net == "" } { continue }
    set scope [celsi_scope_of [get_full_name $net] $scopes]
    if { $scope != "" } { return $scope }
  }
  return ""
}

proc celsi_clock_gate_enables { inst } {
  # the enables of a clock gate's instance: every input pin that is not a clock (GATE, and SCE where
  # there is one)
  set pins {}
  foreach pin [get_pins -quiet -of_objects $inst -filter "direction == input"] {
    if { ![get_property $pin is_clock] } { lappend pins $pin }
  }
  return $pins
}

proc celsi_clock_sinks { pin depth } {
  # the instances that a driver pin's net reaches, through the buffers and inverters of the clock
  # tree, at most depth levels deep
  set sinks {}
  set net [celsi_net_of $pin]
  if { $net == "" } { return $sinks }
  foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
    set inst [get_cells -quiet -of_objects $load]
    if { $inst == "" } { continue }
    if { $depth > 0 && ([get_property $inst is_buffer] || [get_property $inst is_inverter]) } {
      foreach out [get_pins -quiet -of_objects $inst -filter "direction == output"] {
        lappend sinks {*}[celsi_clock_sinks $out [expr { $depth - 1 }]]
      }
    } else {
      lappend sinks $inst
    }
  }
  return $sinks
}

set rpt [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $rpt "# CORNER setup|hold worst slack (ns), CORNER power total (W): after detailed routing, RC extracted"
foreach corner $::env(CORNERS) {
  puts $rpt [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $rpt [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
  puts $rpt [format "%s power %.6g" $corner [lindex [sta::design_power [sta::find_scene $corner]] 3]]
}

# mission mode: the idle blocks' registers held, their clock gates' enables low
set idle_regs [dict create]
set found [dict create]
foreach scope $idle_scopes { dict set found $scope 0 }
foreach reg [all_registers -cells] {
  set scope [celsi_reg_scope $reg $idle_scopes]
  if { $scope == "" } { continue }
  dict set idle_regs [get_full_name $reg] 1
  dict incr found $scope
  set outs [get_pins -quiet -of_objects $reg -filter "direction == output"]
  if { $outs != "" } { set_power_activity -pins $outs -activity 0 -duty 0 }
}
set gates 0
foreach inst [get_cells -quiet -hierarchical * -filter "is_clock_gate == 1"] {
  set enables [celsi_clock_gate_enables $inst]
  set gclk [get_pins -quiet -of_objects $inst -filter "direction == output"]
  set sinks [celsi_clock_sinks $gclk 64]
  set all_idle [expr { [llength $sinks] > 0 }]
  foreach sink $sinks {
    if { ![dict exists $idle_regs [get_full_name $sink]] } { set all_idle 0; break }
  }
  if { $all_idle } {
    set_power_activity -pins $enables -activity 0 -duty 0
    incr gates
  }
}
set missing {}
dict for {scope count} $found { if { $count == 0 } { lappend missing $scope } }
puts $rpt [format "# mission: %d registers held (%s), %d clock gates' enables held low" \
  [dict size $idle_regs] [join [lmap {s c} $found {format "%s %d" $s $c}] ", "] $gates]
if { $mission_error != "" } {
  puts $rpt "# mission: $mission_error: no mission power"
} elseif { $missing == "" } {
  puts $rpt [format "slow power_mission %.6g" [lindex [sta::design_power [sta::find_scene slow]] 3]]
} else {
  puts $rpt "# mission: no register under [join $missing {, }]: no mission power"
}
close $rpt
