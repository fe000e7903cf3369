set out [file normalize build/layout]
file mkdir $out
cd $out

# load would read the previous run's cell and paint over it
file delete {*}[glob -nocomplain *.mag]
load prescaler -force

# The empty start-up cell would be written by writeall, and gencell needs a box to place at.
cellname delete (UNNAMED)
box values 0 0 0 0

# FLOORPLAN (um)
# The nfets stand in a row above vss and the pfets hang in a row below vdd, one device to a
# column, with their gate contacts facing the channel between the rows. Each column has a single
# gate net, and a metal1 line joins its two gates across the channel. Metal1 stubs come down from
# pfet and up from nfet diffusions to metal2 tracks in the same channel. Diffusions of one net on
# neighbouring devices are joined by a metal1 bar instead.
set columns {
    1.00 2.02 3.04 4.06 5.08 6.10 7.34 8.36 9.38 10.40
    11.42 12.66 13.68 14.70 15.72 16.74 17.76 18.78 20.02 21.04
}
set x_end 22.0
set y_vss {0 0.48}
set y_ntop 1.9                    ;# top of every nfet diffusion
set y_pbot 4.62                   ;# bottom of every pfet diffusion
set y_vdd {6.95 7.43}
array set row {R1 4.24 R2 3.74 R3 3.24 R4 2.74 R5 2.24}

# DEVICES
# name, type, w, column, gate, left and right diffusion
set devices {
    M27 p 0.42  0 mc      vdd     ra
    M28 p 0.42  2 pre_out ra      xr
    M30 p 0.42  3 pre_out vdd     yr
    M33 p 0.42  4 yr      vdd     mb
    M36 p 0.42  5 mb      vdd     m
    M3  p 0.84  6 m       fa      fb
    M2  p 0.84  7 q2      fb      fa
    M1  p 0.84  8 q1      fa      vdd
    M4  p 0.84  9 clk     fb      x1
    M8  p 0.42 11 clk     vdd     y1
    M11 p 0.42 12 y1      vdd     q1
    M23 p 0.84 13 q1      vdd     q1b
    M25 p 2.0  14 q1b     vdd     pre_out
    M14 p 0.84 15 q1b     vdd     ga
    M15 p 0.84 16 clk     ga      x2
    M17 p 0.42 18 clk     vdd     y2
    M20 p 0.42 19 y2      vdd     q2
    M29 n 0.42  0 mc      xr      vss
    M31 n 0.42  1 xr      yr      rb
    M32 n 0.42  2 pre_out rb      vss
    M34 n 0.42  3 pre_out mb      rc
    M35 n 0.42  4 yr      rc      vss
    M37 n 0.42  5 mb      vss     m
    M7  n 0.42  6 m       vss     fc
    M6  n 0.42  7 q2      fc      x1
    M5  n 0.42  8 q1      x1      vss
    M10 n 0.42  9 clk     vss     fd
    M9  n 0.42 10 x1      fd      y1
    M12 n 0.42 11 clk     q1      fe
    M13 n 0.42 12 y1      fe      vss
    M24 n 0.42 13 q1      vss     q1b
    M26 n 1.0  14 q1b     vss     pre_out
    M16 n 0.42 15 q1b     vss     x2
    M19 n 0.42 16 clk     vss     gb
    M18 n 0.42 17 x2      gb      y2
    M21 n 0.42 18 clk     q2      gc
    M22 n 0.42 19 y2      gc      vss
}

# TRACKS
# Nets joined by bars alone need none. fa must lie above x1, whose stubs meet at one x, and the
# long tracks (clk, q2, pre_out) are kept apart to limit their coupling.
array set track {
    pre_out R1  y2 R1
    yr R2  fa R2  q1 R2  q1b R2  x2 R2
    xr R3  m R3  q2 R3
    x1 R4  y1 R4
    mb R5  fb R5  clk R5
}

# DRAWING HELPERS
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Cuts are painted last, because metal painted over a contact can replace it.
set cuts {}

proc via1 {x y} {
    global cuts
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    lappend cuts [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

# Stub from a diffusion edge at y_edge to the net's track, if it has one.
proc stub {net x y_edge} {
    global track row points
    if {![info exists track($net)]} return
    set y $row($track($net))
    vline m1 $x $y_edge $y 0.17
    via1 $x $y
    lappend points($net) $x
}

# PLACEMENT
# gencell puts the lower left corner of the new cell at the box. That corner is the nfet's
# diffusion and poly, or the pfet's own n-well, which reaches past its poly contact.
set params {l 0.15 nf 1 guard 0 viasrc 100 viadrn 100 viagate 100}
foreach {name type w column gate left right} $devices {
    set x [lindex $columns $column]
    if {$type eq "n"} {
        box position [um [expr {$x - 0.365}]] [um [expr {$y_ntop - $w - 0.13}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params w $w topc 1 botc 0
        set gate_y($column,n) [expr {$y_ntop + 0.275}]
        set span($name) [list [expr {$y_ntop - $w}] $y_ntop]
    } else {
        box position [um [expr {$x - 0.545}]] [um [expr {$y_pbot - 0.5}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$params w $w topc 0 botc 1
        set gate_y($column,p) [expr {$y_pbot - 0.32}]
        set span($name) [list $y_pbot [expr {$y_pbot + $w}]]
    }
    if {[info exists gate_net($column)] && $gate_net($column) ne $gate} {
        error "column $column has two gate nets, $gate_net($column) and $gate"
    }
    set gate_net($column) $gate
    set side($type,$column,left) $left
    set side($type,$column,right) $right
}

# DIFFUSION WIRING
# A stub leaves the diffusion through a short jog to 0.42 from the gate, clear of the gate
# contact. The nfet jog sits lower, because its gate contact is 0.045 closer to the diffusion.
foreach {name type w column gate left right} $devices {
    set x [lindex $columns $column]
    lassign $span($name) bottom top
    if {$type eq "p"} {
        set jog [list [expr {$bottom - 0.06}] [expr {$bottom + 0.11}]]
        set rail vdd
        set rail_y [lindex $y_vdd 1]
    } else {
        set jog [list [expr {$top - 0.15}] [expr {$top + 0.02}]]
        set rail vss
        set rail_y [lindex $y_vss 0]
    }
    foreach net [list $left $right] direction {-1 1} {
        set strip [expr {$x + 0.22 * $direction}]
        if {$net eq $rail} {
            set far [expr {$type eq "p" ? $top - 0.1 : $bottom + 0.1}]
            vline m1 $strip $far $rail_y 0.23
            continue
        }

        # a neighbour in the same row with the same net on its facing side
        set neighbour ""
        for {set c [expr {$column + $direction}]} {$c >= 0 && $c < [llength $columns]} {incr c $direction} {
            if {[info exists side($type,$c,left)]} {
                set neighbour $c
                break
            }
        }
        set facing [expr {$direction > 0 ? "left" : "right"}]
        if {$neighbour ne "" && $side($type,$neighbour,$facing) eq $net} {
            if {$direction > 0} {
                set other [expr {[lindex $columns $neighbour] - 0.22}]
                rect m1 $strip [lindex $jog 0] $other [lindex $jog 1]
                stub $net [expr {($strip + $other) / 2.0}] [lindex $jog [expr {$type eq "p" ? 0 : 1}]]
            }
            continue
        }

        set outer [expr {$x + 0.42 * $direction}]
        rect m1 $strip [lindex $jog 0] [expr {$outer + 0.085 * $direction}] [lindex $jog 1]
        stub $net $outer [lindex $jog [expr {$type eq "p" ? 0 : 1}]]
    }
}

# GATE LINES
foreach column [lsort -integer [array names gate_net]] {
    set x [lindex $columns $column]
    set net $gate_net($column)
    set ends {}
    foreach type {n p} {
        if {[info exists gate_y($column,$type)]} { lappend ends $gate_y($column,$type) }
    }
    if {[llength $ends] == 2} { vline m1 $x {*}$ends 0.17 }
    stub $net $x [lindex $ends 0]
}

# TRACKS
foreach net [array names points] {
    set xs $points($net)
    hline m2 $row($track($net)) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.14
}

# RAILS AND TAPS
# The substrate tap runs under vss and the n-well tap under vdd, along the whole cell.
foreach {rail diffusion contact} {vss psd psc vdd nsd nsc} {
    lassign [set y_$rail] bottom top
    rect m1 0 $bottom $x_end $top
    rect $diffusion 0.3 [expr {$bottom + 0.03}] [expr {$x_end - 0.3}] [expr {$top - 0.03}]
    rect li 0.4 [expr {$bottom + 0.07}] [expr {$x_end - 0.4}] [expr {$top - 0.07}]
    foreach cut [list $contact mcon] {
        lappend cuts [list $cut 0.45 [expr {$bottom + 0.155}] [expr {$x_end - 0.45}] [expr {$top - 0.155}]]
    }
}
rect nwell 0.1 [expr {$y_pbot - 0.6}] [expr {$x_end - 0.1}] [expr {[lindex $y_vdd 1] + 0.22}]

foreach cut $cuts {
    rect {*}$cut
}

# PORTS
proc port_label {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}
port_label clk m2 [lindex $columns 12] $row(R5) 1
port_label mc m1 [lindex $columns 0] $row(R3) 2
port_label pre_out m2 [lindex $columns 8] $row(R1) 3
port_label vdd m1 [expr {$x_end / 2}] [expr {[lindex $y_vdd 0] + 0.06}] 4
port_label vss m1 [expr {$x_end / 2}] [expr {[lindex $y_vss 1] - 0.06}] 5

# OUTPUT
select top cell
writeall force
gds write prescaler
quit -noprompt
