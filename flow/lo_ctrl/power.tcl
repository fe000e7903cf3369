# DESIGN
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(LO_CTRL_ODB)
set ::clock_tree_built 1
read_sdc $::env(LO_CTRL_SDC)
read_spef $::env(LO_CTRL_SPEF)

# ACTIVITY
# Each net's toggle rate and duty from the netlist replay are set on every pin of the net. read_vcd
# finds pins only in the dumped scope itself, so the cell ports below it in Icarus's dump are never
# read and only the 74 port bits would be annotated.
set activity {}
set source [open $::env(LO_CTRL_ACTIVITY)]
while {[gets $source line] >= 0} {
  if {[string match "#*" $line]} {
    continue
  }
  if {[llength $line] != 3 || ![string is double -strict [lindex $line 1]]
      || ![string is double -strict [lindex $line 2]]} {
    error "activity: unparsed line '$line'"
  }
  dict set activity [lindex $line 0] [lrange $line 1 2]
}
close $source

# Each clock takes the replayed period at its source port, where OpenSTA sets no activity of its own
set clock_ports {}
foreach clock [all_clocks] {
  set port [get_full_name [get_property $clock sources]]
  lappend clock_ports $port
  if {![dict exists $activity $port] || [lindex [dict get $activity $port] 0] <= 0.0} {
    error "activity: no toggles of clock $port"
  }
  create_clock -name [get_full_name $clock] -period [expr {2.0e9 / [lindex [dict get $activity $port] 0]}] \
    [get_ports $port]
}

# The supply nets are the only ones the replay's dump can't hold, and are reported as constants
set nets 0
set annotated 0
set missing {}
set constants {}
foreach net [get_nets *] {
  set name [get_full_name $net]
  incr nets
  if {![dict exists $activity $name]} {
    if {[$net is_power] || [$net is_ground]} {
      lappend constants $name
    } else {
      lappend missing $name
    }
    continue
  }
  lassign [dict get $activity $name] rate duty
  set density [expr {$rate * 1.0e-9}]
  set pins [get_pins -quiet -of_objects $net]
  if {[llength $pins] > 0} {
    set_power_activity -pins $pins -density $density -duty $duty
  }
  foreach port [get_ports -quiet -of_objects $net] {
    if {[get_property $port direction] eq "input" && [get_full_name $port] ni $clock_ports} {
      set_power_activity -input_ports $port -density $density -duty $duty
    }
  }
  incr annotated
}
report_activity_annotation

# REPORT
# Power by group, then each instance's, which the replay's script sums by block
set scene [sta::cmd_scene]
set power [sta::design_power $scene]
set report [open $::env(LO_CTRL_POWER).tmp w]
puts $report "nets $nets annotated $annotated"
foreach name $constants {
  puts $report "constant $name supply"
}
foreach name $missing {
  puts $report "unannotated $name"
}
foreach group {total sequential combinational clock} offset {0 4 8 12} {
  lassign [lrange $power $offset [expr {$offset + 2}]] internal switching leakage
  puts $report [format "group %s internal_w %.6e switching_w %.6e leakage_w %.6e" $group $internal $switching $leakage]
}
foreach instance [get_cells *] {
  lassign [sta::instance_power $instance $scene] internal switching leakage
  puts $report [format "instance %s internal_w %.6e switching_w %.6e leakage_w %.6e" \
                  [get_full_name $instance] $internal $switching $leakage]
}

# Registers and each instance's loads, from which the script gives the unnamed gates a block
foreach register [all_registers -cells] {
  puts $report "register [get_full_name $register]"
}
foreach instance [get_cells *] {
  set loads {}
  foreach pin [get_pins -of_objects $instance] {
    if {[get_property $pin direction] ne "output"} {
      continue
    }
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq ""} {
      continue
    }
    foreach load [get_pins -quiet -of_objects $net] {
      if {[get_property $load direction] eq "input"} {
        lappend loads [get_full_name [get_cells -of_objects $load]]
      }
    }
    foreach port [get_ports -quiet -of_objects $net] {
      lappend loads "port:[get_full_name $port]"
    }
  }
  if {[llength $loads] > 0} {
    puts $report "fanout [get_full_name $instance] [join [lsort -unique $loads] " "]"
  }
}
close $report
file rename -force $::env(LO_CTRL_POWER).tmp $::env(LO_CTRL_POWER)
report_power
