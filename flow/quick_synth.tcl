# The logic's quick synthesis in yosys (yosys -c flow/quick_synth.tcl), as celsi/synth.py runs it, once
# flattened and once with the hierarchy kept. The steps are the stock flow's own (its scripts/synth.tcl and
# synth_preamble.tcl for sky130hd: read_slang with -D SYNTHESIS and --keep-hierarchy, synth, the latch map,
# dfflibmap and abc with abc_speed.script, the platform's dont-use cells excluded, the tie cells), with
# the typical Liberty read with read_liberty -lib, so that the clock gate's cell (rtl/clk_gate.sv,
# sky130_fd_sc_hd__dlclkp_1) stays a black box of known ports.
#
# Environment (celsi/synth.py sets every one):
#   CELSI_TOP        the top module (celsi16_logic, or celsi_logic for one byte alone)
#   CELSI_PARAMS     the top's parameters, pairs NAME VALUE separated by spaces (celsi_logic: BITS 9), each
#                    given to read_slang as -G NAME=VALUE, as the stock flow gives VERILOG_TOP_PARAMS; may
#                    be empty or unset (the top's defaults)
#   CELSI_RTL        the SystemVerilog files, as they stand when run (rtl/*.sv), separated by spaces
#   CELSI_LIB        the Liberty that abc maps on (sky130_fd_sc_hd__tt_025C_1v80.lib of the kit)
#   CELSI_DONT_USE   the platform's DONT_USE_CELLS
#   CELSI_LATCH_MAP  the platform's latch map (LATCH_MAP_FILE, cells_latch_hd.v)
#   CELSI_ABC_DRIVER, CELSI_ABC_LOAD
#                    the platform's ABC_DRIVER_CELL and ABC_LOAD_IN_FF (abc's constraints)
#   CELSI_TIEHI, CELSI_TIELO
#                    the platform's TIEHI_CELL_AND_PORT and TIELO_CELL_AND_PORT (cell and port)
#   CELSI_ABC_SCRIPT the flow's abc_speed.script
#   CELSI_ABC_PS     abc's delay target -D, in ps
#   CELSI_FLATTEN    1: synth -flatten, cells renamed after the wires they drive (as the stock flow's
#                    synthesis names them: u_byte0.u_tx.low[0]$_DFF_PP0_), netlist.v written for OpenSTA;
#                    0: the hierarchy kept, one module a copy (prbs7_chk16$celsi16_logic.u_byte0.g_bit[0].u_chk)
#   CELSI_OUT        the folder of the outputs: generic.json (stat -json after synth, before any mapping),
#                    mapped.json (stat -json -liberty of the mapped design), check.txt (check -mapped of it)
yosys -import

foreach name {CELSI_TOP CELSI_RTL CELSI_LIB CELSI_DONT_USE CELSI_LATCH_MAP CELSI_ABC_DRIVER CELSI_ABC_LOAD CELSI_TIEHI CELSI_TIELO
              CELSI_ABC_SCRIPT CELSI_ABC_PS CELSI_FLATTEN CELSI_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "quick_synth.tcl: $name is not set" }
}
set out $::env(CELSI_OUT)
set top $::env(CELSI_TOP)
set lib $::env(CELSI_LIB)
set params {}
if {[info exists ::env(CELSI_PARAMS)]} {
  if {[llength $::env(CELSI_PARAMS)] % 2} { error "quick_synth.tcl: CELSI_PARAMS '$::env(CELSI_PARAMS)' is not pairs NAME VALUE" }
  foreach {key value} $::env(CELSI_PARAMS) { lappend params -G "$key=$value" }
}
set dont_use {}
foreach cell $::env(CELSI_DONT_USE) { lappend dont_use -dont_use $cell }

read_liberty -lib $lib
read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top $top {*}$params {*}$::env(CELSI_RTL)
# as the stock flow does after read_slang (its workaround for yosys-slang#119)
setattr -unset init
hierarchy -check -top $top
if {$::env(CELSI_FLATTEN)} {
  synth -flatten -top $top
} else {
  synth -top $top
}
tee -q -o $out/generic.json stat -json
if {$::env(CELSI_FLATTEN)} {
  # yosys's rename, not Tcl's own command of that name
  yosys rename -wire
}
opt -purge
techmap -map $::env(CELSI_LATCH_MAP)
dfflibmap -liberty $lib {*}$dont_use
opt
setundef -zero
set constr [open $out/abc.constr w]
puts $constr "set_driving_cell $::env(CELSI_ABC_DRIVER)"
puts $constr "set_load $::env(CELSI_ABC_LOAD)"
close $constr
abc -script $::env(CELSI_ABC_SCRIPT) -liberty $lib {*}$dont_use -constr $out/abc.constr -D $::env(CELSI_ABC_PS)
splitnets
opt_clean -purge
hilomap -singleton -hicell {*}$::env(CELSI_TIEHI) -locell {*}$::env(CELSI_TIELO)
tee -q -o $out/mapped.json stat -json -liberty $lib
tee -q -o $out/check.txt check -mapped
if {$::env(CELSI_FLATTEN)} {
  write_verilog -noattr -noexpr -nohex -nodec $out/netlist.v
}
