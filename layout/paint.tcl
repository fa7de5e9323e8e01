# painting and port labels shared by the layout scripts; coordinates in
# microns, written to the nanometre

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

# tap ring of 0.29 um around a box of half-width x and half-height y about
# the origin, with its outer edge on that box
proc guard_ring {tap x y} {
    set inner_x [expr {$x - 0.29}]
    set inner_y [expr {$y - 0.29}]
    foreach {x1 y1 x2 y2} [list -$x $inner_y $x $y  -$x -$y $x -$inner_y \
                               -$x -$y -$inner_x $y  $inner_x -$y $x $y] {
        rect $tap $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    set row_x [expr {$x - 0.54}]
    set row_y [expr {$y - 0.54}]
    set near_x [expr {$x - 0.23}]
    set near_y [expr {$y - 0.23}]
    set far_x [expr {$x - 0.06}]
    set far_y [expr {$y - 0.06}]
    rect ${tap}cont -$row_x $near_y $row_x $far_y
    rect ${tap}cont -$row_x -$far_y $row_x -$near_y
    rect ${tap}cont -$far_x -$row_y -$near_x $row_y
    rect ${tap}cont $near_x -$row_y $far_x $row_y
    foreach {x1 y1 x2 y2} [list -$far_x $near_y $far_x $far_y  -$far_x -$far_y $far_x -$near_y \
                               -$far_x -$far_y -$near_x $far_y  $near_x -$far_y $far_x $far_y] {
        rect locali $x1 $y1 $x2 $y2
        rect viali $x1 $y1 $x2 $y2
    }
}

# source or drain stripe up to a metal2 track
proc stripe_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.35}] [expr {$x + 0.16}] [expr {$y + 0.35}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
}

# row of 5 um nfet_g5v0d10v5 fingers for the bottom switches about the origin,
# with the nets of each finger's west and east stripes in columns
proc switch_row {cell names centers columns} {
    set outer [tcl::mathfunc::max {*}[lmap center $centers {expr {abs($center)}}]]
    set ring [expr {$outer + 1.21}]
    set edge [expr {$ring + 0.69}]

    # devices
    # each finger has no gate contacts, and its cell (1.08 by 5.26 um) is
    # placed by the lower left corner
    set x [expr {[lindex $centers 0] - 0.54}]
    box [um $x] -2.63um [um $x] -2.63um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 [lindex $names 0] w 5 l 0.5 nf 1 guard 0 topc 0 botc 0
    set device [lindex [cellname list children $cell] 0]
    foreach name [lrange $names 1 end] center [lrange $centers 1 end] {
        set x [expr {$center - 0.54}]
        box [um $x] -2.63um [um $x] -2.63um
        getcell $device
        identify $name
    }

    # stripe positions
    set stripes [dict create outp {} vcm {} outn {}]
    foreach name $names center $centers {
        foreach net [dict get $columns $name] side {-1 1} {
            dict lappend stripes $net [expr {$center + 0.395 * $side}]
        }
    }

    # metal2 tracks, vcm between the two outputs
    # both output tracks start at the westmost output column to keep their
    # lengths equal
    set track_y [dict create outp 1.5 vcm 0.0 outn -1.5]
    set output_west [expr {[tcl::mathfunc::min {*}[dict get $stripes outp] {*}[dict get $stripes outn]] - 0.4}]
    foreach net {outp outn} {
        set y [dict get $track_y $net]
        rect metal2 $output_west [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
    }
    set vcm_east [expr {[tcl::mathfunc::max {*}[dict get $stripes vcm]] + 0.4}]
    rect metal2 -$edge -0.4 $vcm_east 0.4

    # column vias
    foreach name $names center $centers {
        foreach net [dict get $columns $name] side {-1 1} {
            stripe_via [expr {$center + 0.395 * $side}] [dict get $track_y $net]
        }
    }

    # gate strap above the row
    # the gates are joined in poly and contacted once at the centre, so no
    # gate metal runs along the output stripes or crosses the tracks
    foreach center $centers {
        rect poly [expr {$center - 0.25}] 2.6 [expr {$center + 0.25}] 3.2
    }
    rect poly [expr {-$outer - 0.25}] 2.9 [expr {$outer + 0.25}] 3.2
    rect polycont -0.085 2.965 0.085 3.135
    rect locali -0.165 2.965 0.165 3.135
    rect viali -0.085 2.965 0.085 3.135
    rect metal1 -0.4 2.905 0.4 3.195
    rect via1 -0.3 2.92 0.3 3.18

    # riser to the ge port
    rect metal2 -0.4 2.85 0.4 4.4
    rect via2 -0.25 3.8 0.25 4.3
    rect metal3 -0.4 3.7 0.4 4.4

    # p-tap guard ring on vss
    guard_ring mvpsubdiff $ring 3.69

    # ring tabs out to the cell edge
    rect metal1 -$edge 3.1 -$ring 3.69
    rect metal1 -$edge -3.69 -$ring -3.1

    # ports
    set port_west [expr {0.4 - $edge}]
    set port_east [expr {$edge - 0.4}]
    port_label vcm metal2 -$edge -0.4 $port_west 0.4
    port_label outp metal2 $port_east 1.1 $edge 1.9
    port_label outn metal2 $port_east -1.9 $edge -1.1
    port_label ge metal3 -0.4 4.0 0.4 4.4
    port_label vss metal1 -$edge -3.69 $port_west -3.1
}
