load hold_capacitors -silent
snap internal

source [file join [file dirname [info script]] paint.tcl]

# unit geometry about the generated cell's origin
# the cell is placed by its plate box, which leaves out the via3 column on the east side
set plate_west 12.03
set plate_east 10.57
set plate_half_height 11.3
set top_stub -5.0
set bottom_stub 11.77
set stub_half_width 0.8

# array, dummies outermost
# the lower half is the upper half turned by 180 degrees about the origin, so each
# unit, stub and bus of one side has an exact twin on the other
set columns [list -39.0 -13.0 13.0 39.0]
set rows [dict create dummy_top 42.24 upper 17.7 lower -17.7 dummy_bottom -42.24]
set pattern [dict create \
    upper [list p n n p] \
    lower [list n p p n] \
    dummy_top [list d d d d] \
    dummy_bottom [list d d d d]]

# generate one unit, then place copies of it
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 22.2 l 22.2
set unit [lindex [cellname list children hold_capacitors] 0]
select cell unit
delete

set count [dict create p 0 n 0 d 0]
dict for {row y} $rows {
    set turned [expr {$y < 0}]
    foreach x $columns kind [dict get $pattern $row] {
        dict incr count $kind
        if {$turned} {
            set corner [expr {$x - $plate_east}]
        } else {
            set corner [expr {$x - $plate_west}]
        }
        box ${corner}um [expr {$y - $plate_half_height}]um ${corner}um [expr {$y - $plate_half_height}]um
        if {$turned} {
            getcell $unit 180
        } else {
            getcell $unit
        }
        identify x$kind[dict get $count $kind]
    }
}

# plate stubs on metal4
# each stub runs from the plate edge that faces its bus to the far side of the bus
# the buses keep 1.4 um from the bottom plates of the rows on either side
set bus_y [dict create sn 4.2 outp 1.4 outn -1.4 sp -4.2 vss_top 55.34 vss_bottom -55.34]
set nets [dict create p {outp sn} n {outn sp}]

proc stub {x y_plate y_bus} {
    global stub_half_width
    if {$y_bus < $y_plate} {
        rect metal4 [expr {$x - $stub_half_width}] [expr {$y_bus - 0.8}] [expr {$x + $stub_half_width}] [expr {$y_plate + 1.0}]
    } else {
        rect metal4 [expr {$x - $stub_half_width}] [expr {$y_plate - 1.0}] [expr {$x + $stub_half_width}] [expr {$y_bus + 0.8}]
    }
}

dict for {row y} $rows {
    set turned [expr {$y < 0}]
    set side [expr {$turned ? -1 : 1}]
    foreach x $columns kind [dict get $pattern $row] {
        if {$kind eq "d"} {
            set y_bus [dict get $bus_y [expr {$turned ? "vss_bottom" : "vss_top"}]]
            set y_plate [expr {$y + $side * $plate_half_height}]
            set buses [list $y_bus $y_bus]
        } else {
            set y_plate [expr {$y - $side * $plate_half_height}]
            set buses [lmap net [dict get $nets $kind] {dict get $bus_y $net}]
        }
        set x_top [expr {$x + $side * $top_stub}]
        set x_bottom [expr {$x + $side * $bottom_stub}]
        foreach x_stub [list $x_top $x_bottom] y_bus $buses {
            stub $x_stub $y_plate $y_bus
            if {$kind ne "d"} {
                rect via3 [expr {$x_stub - 0.6}] [expr {$y_bus - 0.6}] [expr {$x_stub + 0.6}] [expr {$y_bus + 0.6}]
            }
        }
    }
}

# signal buses on metal3
# metal3 in the gap between the rows leaves metal5 free over the whole array
foreach net {outp outn sp sn} {
    set y [dict get $bus_y $net]
    rect metal3 -52.0 [expr {$y - 0.8}] 52.0 [expr {$y + 0.8}]
}

# dummy ground ring
foreach name {vss_top vss_bottom} {
    set y [dict get $bus_y $name]
    rect metal4 -54.8 [expr {$y - 0.8}] 54.8 [expr {$y + 0.8}]
}
rect metal4 -54.8 -56.14 -53.2 56.14
rect metal4 53.2 -56.14 54.8 56.14

# ports
foreach net {outp outn sp sn} {
    set y [dict get $bus_y $net]
    port_label $net metal3 -52.0 [expr {$y - 0.8}] -50.4 [expr {$y + 0.8}]
}
port_label vss metal4 -54.8 54.54 -53.2 56.14

gds write build/layout/hold_capacitors.gds
quit -noprompt
