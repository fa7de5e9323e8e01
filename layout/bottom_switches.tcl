load bottom_switches -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# device row, a b b a
# each half switch is one 5 um finger, and its cell (1.08 by 5.88 um) is placed by the lower left corner
set centers [list -2.4 -0.8 0.8 2.4]
set names [list a_left b_left b_right a_right]
box -2.94um -2.94um -2.94um -2.94um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 a_left w 5 l 0.5 nf 1 guard 0
set device [lindex [cellname list children bottom_switches] 0]
foreach name [lrange $names 1 end] center [lrange $centers 1 end] {
    set x [expr {$center - 0.54}]
    box ${x}um -2.94um ${x}um -2.94um
    getcell $device
    identify $name
}

# tracks on metal2, vcm between the two outputs
set track_y [dict create outp 1.5 vcm 0.0 outn -1.5]
foreach net {outp outn} {
    set y [dict get $track_y $net]
    rect metal2 -2.405 [expr {$y - 0.4}] 4.3 [expr {$y + 0.4}]
}
rect metal2 -4.3 -0.4 3.195 0.4

# column vias
# outp faces outn at each a-b boundary and vcm takes the outer and middle columns,
# so the two outputs have the same neighbours
set columns [dict create a_left {vcm outp} b_left {outn vcm} b_right {vcm outn} a_right {outp vcm}]
foreach name $names center $centers {
    foreach net [dict get $columns $name] side {-1 1} {
        stripe_via [expr {$center + 0.395 * $side}] [dict get $track_y $net]
    }
}

# gate straps above and below the row, joined by a metal3 spine
# crossing all three tracks alike
foreach side {1 -1} {
    rect metal1 -2.63 [expr {2.66 * $side}] 2.63 [expr {2.96 * $side}]
    rect via1 -0.3 [expr {2.68 * $side}] 0.3 [expr {2.94 * $side}]
    rect metal2 -0.4 [expr {2.6 * $side}] 0.4 [expr {4.4 * $side}]
    rect via2 -0.25 [expr {3.8 * $side}] 0.25 [expr {4.3 * $side}]
}
rect metal3 -0.4 -4.4 0.4 4.4

# p-tap guard ring on vss
guard_ring mvpsubdiff 3.61 3.69

# ring tabs out to the cell edge
rect metal1 -4.3 3.1 -3.61 3.69
rect metal1 -4.3 -3.69 -3.61 -3.1

# ports
port_label vcm metal2 -4.3 -0.4 -3.9 0.4
port_label outp metal2 3.9 1.1 4.3 1.9
port_label outn metal2 3.9 -1.9 4.3 -1.1
port_label ge metal3 -0.4 4.0 0.4 4.4
port_label vss metal1 -4.3 -3.69 -3.9 -3.1

select top cell
gds write build/layout/bottom_switches.gds
quit -noprompt
