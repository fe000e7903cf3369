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

# POWER
# Only the typical session is given an activity file. It holds the toggle density and duty of every
# lo_ctrl signal in the logic bench's locked run (dacite_lo.logic_bench --activity), which are set on
# the driver of the routed net of the same name; OpenSTA propagates them through the nets that
# synthesis renamed. The clocks take the run's own periods, so pre_clk runs at the locked
# oscillator's rate and the gated counter clock follows its enable.
if {[info exists ::env(LO_CTRL_ACTIVITY)]} {
  set signals {}
  set source [open $::env(LO_CTRL_ACTIVITY)]
  while {[gets $source line] >= 0} {
    if {[string match "#*" $line] || [lindex $line 0] eq "net"} {
      continue
    }
    if {[llength $line] != 3 || ![string is double [lindex $line 1]] || ![string is double [lindex $line 2]]} {
      error "activity: unparsed line '$line'"
    }
    dict set signals [lindex $line 0] [lrange $line 1 2]
  }
  close $source

  set clock_names {ref_clk div_clk pre_clk}
  foreach clock $clock_names {
    if {![dict exists $signals $clock] || [lindex [dict get $signals $clock] 0] <= 0.0} {
      error "activity: no toggles of $clock"
    }
    set period [expr {2.0e9 / [lindex [dict get $signals $clock] 0]}]
    create_clock -name $clock -period $period [get_ports $clock]
    lappend clock_periods $clock [format %.4f $period]
  }

  set annotated 0
  dict for {name values} $signals {
    lassign $values density duty
    set density [expr {$density * 1.0e-9}]
    if {$name in $clock_names} {
      continue
    }
    set port [get_ports -quiet $name]
    if {[llength $port] == 1 && [get_property $port direction] eq "input"} {
      set_power_activity -input_ports $port -density $density -duty $duty
      incr annotated
      continue
    }
    set net [get_nets -quiet $name]
    if {[llength $net] != 1} {
      continue
    }
    set drivers {}
    foreach pin [get_pins -quiet -of_objects $net] {
      if {[get_property $pin direction] eq "output"} {
        lappend drivers $pin
      }
    }
    if {[llength $drivers] == 1} {
      set_power_activity -pins $drivers -density $density -duty $duty
      incr annotated
    }
  }
  # OpenSTA adds the toggle densities of a gate's inputs, which in the modulator's adder chains gives
  # nets up to 85 times the 32 MHz that launches them. In lock every toggling net is launched by
  # ref_clk or div_clk, and a glitch-free net toggles at most once a cycle, so each propagated
  # density is capped at the slower clock's rate, three passes deep. Glitches are left out.
  set cap [expr {1.0 / max([dict get $clock_periods ref_clk], [dict get $clock_periods div_clk])}]
  set capped 0
  for {set pass 0} {$pass < 3} {incr pass} {
    set over {}
    foreach pin [get_pins -quiet -hierarchical *] {
      if {[get_property $pin direction] ne "output"} {
        continue
      }
      lassign [get_property $pin activity] density duty origin
      if {$origin eq "propagated" && $density * 1.0e-9 > $cap} {
        lappend over $pin $duty
      }
    }
    foreach {pin duty} $over {
      set_power_activity -pins $pin -density $cap -duty $duty
    }
    incr capped [expr {[llength $over] / 2}]
  }
  report_activity_annotation

  set power [sta::design_power [sta::cmd_scene]]
  set report [open $folder/power.txt.tmp w]
  puts $report "liberty $liberty"
  puts $report "activity [file tail $::env(LO_CTRL_ACTIVITY)]"
  puts $report "clock_periods_ns $clock_periods"
  puts $report "signals [dict size $signals] annotated $annotated"
  puts $report "capped $capped"
  foreach group {total sequential combinational clock} offset {0 4 8 12} {
    lassign [lrange $power $offset [expr {$offset + 3}]] internal switching leakage total
    puts $report [format "%s internal_w %.6e switching_w %.6e leakage_w %.6e total_w %.6e" \
                    $group $internal $switching $leakage $total]
  }
  close $report
  report_power
  file rename -force $folder/power.txt.tmp $folder/power.txt
}
