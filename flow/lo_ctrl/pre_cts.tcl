# CLOCK ROOTS
# The tree is built from ref_clk, div_clk and the output of every clock gate. pre_clk ahead of its
# gates is left to its input driver, because a tree there would toggle at the prescaler's rate in
# lock for a handful of sinks.
set roots {ref_clk div_clk}
foreach instance [[ord::get_db_block] getInsts] {
  if {[string match "sky130_fd_sc_hd__dlclkp_*" [[$instance getMaster] getName]]} {
    set net [[$instance findITerm GCLK] getNet]
    if {$net eq "NULL"} {
      error "clock gate [$instance getName] drives no net"
    }
    lappend roots [$net getName]
  }
}
set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets {$roots}"
puts "pre_cts: [llength $roots] clock roots"
