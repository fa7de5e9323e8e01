load bottom_switches -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# device row, a b b a
# each half switch is one 5 um finger without gate contacts, and its cell
# (1.08 by 5.26 um) is placed by the lower left corner
set centers [list -2.4 -0.8 0.8 2.4]
set names [list a_left b_left b_right a_right]
box -2.94um -2.63um -2.94um -2.63um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 a_left w 5 l 0.5 nf 1 guard 0 topc 0 botc 0
set device [lindex [cellname list children bottom_switches] 0]
foreach name [lrange $names 1 end] center [lrange $centers 1 end] {
    set x [expr {$center - 0.54}]
    box ${x}um -2.63um ${x}um -2.63um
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

# gate strap above the row
# the four gates are joined in poly and contacted once between the b halves,
# so no gate metal runs along the output stripes or crosses the tracks
foreach center $centers {
    rect poly [expr {$center - 0.25}] 2.6 [expr {$center + 0.25}] 3.2
}
rect poly -2.65 2.9 2.65 3.2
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
