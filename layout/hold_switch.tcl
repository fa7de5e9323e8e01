load hold_switch -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# two 4 um fingers, each with sp on its left column and sn on its right
# the cell (0.73 by 4.88 um) is placed by the lower left corner
# the wiring of sn is that of sp turned by 180 degrees about the origin, so the two
# plates see the same junctions and wires
box -1.015um -2.44um -1.015um -2.44um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 left w 4 l 0.15 nf 1 guard 0
set device [lindex [cellname list children hold_switch] 0]
box 0.285um -2.44um 0.285um -2.44um
getcell $device
identify right

# tracks on metal2, sp leaving west and sn east
rect metal2 -2.3 0.4 0.83 1.2
rect metal2 -0.83 -1.2 2.3 -0.4
foreach x {-0.87 0.43} {
    stripe_via $x 0.8
    stripe_via [expr {-$x}] -0.8
}

# gate straps above and below the row, each with a riser to the cell edge
foreach side {1 -1} {
    rect metal1 -0.795 [expr {2.16 * $side}] 0.795 [expr {2.46 * $side}]
    rect via1 -0.13 [expr {2.18 * $side}] 0.13 [expr {2.44 * $side}]
    rect metal2 -0.3 [expr {2.1 * $side}] 0.3 [expr {3.6 * $side}]
}

# p-tap guard ring on vss
guard_ring psubdiff 1.69 3.14

# ring tabs out to the cell edge
rect metal1 -2.3 -3.14 -1.69 -2.55
rect metal1 1.69 2.55 2.3 3.14

# ports
port_label sp metal2 -2.3 0.4 -1.9 1.2
port_label sn metal2 1.9 -1.2 2.3 -0.4
port_label p2 metal2 -0.3 3.2 0.3 3.6
port_label vss metal1 -2.3 -3.14 -1.9 -2.55

select top cell
gds write build/layout/hold_switch.gds
quit -noprompt
