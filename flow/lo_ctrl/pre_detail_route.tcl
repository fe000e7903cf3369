# PIN ACCESS
# A pass reuses the stored access points only while every connected pin has one. Otherwise it
# finds its own, because a pin with none (a diode from the antenna repair after the first pass)
# stops the route with DRT-0218.
proc pins_without_access {} {
  set count 0
  foreach instance [[ord::get_db_block] getInsts] {
    foreach pin [$instance getITerms] {
      set net [$pin getNet]
      if {$net ne "NULL" && [$net getSigType] ni {POWER GROUND}
          && [llength [$pin getPrefAccessPoints]] == 0} {
        incr count
      }
    }
  }
  return $count
}

rename ::detailed_route ::detailed_route_as_given
proc ::detailed_route {args} {
  set missing [pins_without_access]
  if {$missing > 0} {
    puts "pre_detail_route: $missing connected pins have no access point, so the pass finds its own"
    set args [lsearch -all -inline -not -exact $args -no_pin_access]
  }
  ::detailed_route_as_given {*}$args
}
