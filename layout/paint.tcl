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
