# CORNER
# Slow Liberty with maximum RC, fast with minimum, typical with nominal, one corner a session.
set corners {
  slow    {sky130_fd_sc_hd__ss_100C_1v60 max}
  fast    {sky130_fd_sc_hd__ff_n40C_1v95 min}
  typical {sky130_fd_sc_hd__tt_025C_1v80 nom}
}
set corner $::env(LO_CTRL_CORNER)
if {![dict exists $corners $corner]} {
  error "unknown corner $corner"
}
lassign [dict get $corners $corner] liberty rc
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre
set folder [file dirname $::env(LO_CTRL_REPORT)]

# DESIGN AND CONSTRAINTS
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$liberty.lib
read_db $::env(LO_CTRL_ODB)
set ::clock_tree_built 1
read_sdc $::env(LO_CTRL_SDC)

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $folder/$corner.spef
read_spef $folder/$corner.spef

# CHECKS
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4

# The counter's clock gate needs no SDC of its own. Its enable is timed by the cell's setup and hold
# against pre_clk, and its output carries pre_clk to the gated flops.
set gate_enable [get_pins -quiet {freq_counter.pre_gate.gate/GATE}]
if {[llength $gate_enable] != 1} {
  error "no clock gate enable freq_counter.pre_gate.gate/GATE"
}
report_checks -to $gate_enable -path_delay min_max -digits 4

# REPORT
# Clock-to-output delays of p and s are arrivals at the ports counted from the div_clk edge at
# its port, so they hold the clock tree's latency and the 5 % derate.
set report [open $::env(LO_CTRL_REPORT).tmp w]
puts $report "corner $corner"
puts $report "liberty $liberty"
puts $report "extraction [file tail $rules]"
puts $report [format "setup_slack_ns %.4f" [sta::worst_slack -max]]
puts $report [format "hold_slack_ns %.4f" [sta::worst_slack -min]]
foreach port {p[0] p[1] p[2] p[3] s} {
  set arrivals {}
  foreach side {max min} {
    set path [find_timing_paths -to [get_ports $port] -path_delay $side]
    if {[llength $path] != 1 || [get_full_name [get_property $path endpoint_clock]] ne "div_clk"} {
      error "no $side path from div_clk to $port"
    }
    lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
  }
  puts $report [format "output %s late_ns %.4f early_ns %.4f" $port {*}$arrivals]
}
close $report
file rename -force $::env(LO_CTRL_REPORT).tmp $::env(LO_CTRL_REPORT)
