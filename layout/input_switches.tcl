load input_switches -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# device row, a b b a
# a half switch is five 5 um fingers, and its cell (4.24 by 5.88 um) is placed by the lower left corner
set centers [list -7.5 -2.5 2.5 7.5]
set names [list a_left b_left b_right a_right]
box -9.62um -2.94um -9.62um -2.94um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 a_left w 5 l 0.5 nf 5 guard 0
set device [lindex [cellname list children input_switches] 0]
foreach name [lrange $names 1 end] center [lrange $centers 1 end] {
    set x [expr {$center - 2.12}]
    box ${x}um -2.94um ${x}um -2.94um
    getcell $device
    identify $name
}

# source and drain tracks on metal2
set track_y [dict create sp 1.8 inp 0.6 inn -0.6 sn -1.8]
foreach net {sp sn} {
    set y [dict get $track_y $net]
    rect metal2 -9.75 [expr {$y - 0.4}] 11.0 [expr {$y + 0.4}]
}
foreach net {inp inn} {
    set y [dict get $track_y $net]
    rect metal2 -11.0 [expr {$y - 0.4}] 9.75 [expr {$y + 0.4}]
}

# stripe to track vias
# sp faces sn at each a-b boundary and the two inn stripes meet in the middle,
# so both switches see the same neighbours on their held side
foreach name $names center $centers {
    set switch [string index $name 0]
    set drain [expr {$switch eq "a" ? "inp" : "inn"}]
    set source [expr {$switch eq "a" ? "sp" : "sn"}]
    set drain_even [expr {($switch eq "a") == ($center < 0)}]
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$center - 1.975 + 0.79 * $k}]
        set net [expr {($k % 2 == 0) == $drain_even ? $drain : $source}]
        set y [dict get $track_y $net]
        stripe_via $x $y
    }
}

# gate straps above and below the row, joined by a metal3 spine
# crossing all four tracks alike
foreach side {1 -1} {
    rect metal1 -9.4 [expr {$side > 0 ? 2.66 : -2.96}] 9.4 [expr {$side > 0 ? 2.96 : -2.66}]
    rect via1 -0.3 [expr {$side > 0 ? 2.68 : -2.94}] 0.3 [expr {$side > 0 ? 2.94 : -2.68}]
    rect metal2 -0.4 [expr {$side > 0 ? 2.6 : -4.4}] 0.4 [expr {$side > 0 ? 4.4 : -2.6}]
    rect via2 -0.25 [expr {$side > 0 ? 3.8 : -4.3}] 0.25 [expr {$side > 0 ? 4.3 : -3.8}]
}
rect metal3 -0.4 -4.4 0.4 4.4

# p-tap guard ring on vss
guard_ring mvpsubdiff 10.29 3.69

# ports
port_label inp metal2 -11.0 0.2 -10.6 1.0
port_label inn metal2 -11.0 -1.0 -10.6 -0.2
port_label sp metal2 10.6 1.4 11.0 2.2
port_label sn metal2 10.6 -2.2 11.0 -1.4
port_label gt metal3 -0.4 4.0 0.4 4.4
port_label vss metal1 -10.29 -3.4 -10.0 -2.8

select top cell
gds write build/layout/input_switches.gds
quit -noprompt
