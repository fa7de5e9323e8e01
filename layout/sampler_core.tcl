load sampler_core -silent
snap internal

source [file join [file dirname [info script]] paint.tcl]

foreach cell {hold_capacitors booster input_switches bottom_switches hold_switch clock_generator} {
    gds read build/layout/$cell.gds
}
load sampler_core

proc place {name cell orientation x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation
    identify $name
}

# box of a leaf's port label in microns, as placed
proc pin {name} {
    findlabel $name
    box 0um 0um 1um 1um
    set per_um [lindex [box values] 2]
    findlabel $name
    return [lmap value [box values] {expr {double($value) / $per_um}}]
}
proc pin_x {name} {
    lassign [pin $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}
proc pin_y {name} {
    lassign [pin $name] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc probe_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# wires of half-width w along x at y, or along y at x
proc hwire {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w}] $x2 [expr {$y + $w}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w}] $y1 [expr {$x + $w}] $y2
}

# via stacks between two metals at a point
proc via {lower upper x y} {
    set levels {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set half {0.13 0.2 0.2}
    set pad {0.2 0.35 0.35}
    for {set k [lsearch $levels $lower]} {$k < [lsearch $levels $upper]} {incr k} {
        set h [lindex $half $k]
        set p [lindex $pad $k]
        rect [lindex $levels $k] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect [lindex $levels [expr {$k + 1}]] [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        rect [lindex $cuts $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# floorplan
# the hold array in the middle, turned so that sp and outn lie above sn and
# outp; the track booster above it and the early booster below, each with its
# device row towards the array; the input switches and the hold switch on the
# input side, the bottom switches on the output side, and the clock generator
# on its side below the input switches, so that the early phases stay short
place xcap hold_capacitors 180 -54.8 -56.14
place xtrack booster 0 -48.43 58.64
place xearly booster v -48.43 -110.025
place xinput input_switches 0 -90.0 -4.4
place xhold hold_switch 90h -64.5 -2.3
place xbottom bottom_switches v 57.3 -4.4
set clock_bottom -81.2
place xclock clock_generator 90 -96.0 $clock_bottom

set west -101.0
set east 68.0
set south -110.025

# supply stripes
# two vdd stripes on metal4 run over the metal3 lanes of the clock phases on
# the input side, and two vss stripes on the output side. Each net reaches
# its leaves from its own side, so no supply wire crosses the other supply,
# and the hold array's dummy ring carries vss across the core
set vdd_stripes {-100.2 -98.2}
set vss_stripes {63.7 66.7}
set vdd_west [expr {[lindex $vdd_stripes 0] - 0.8}]
set lane [dict create track_drive -100.6 track_plate_b -99.6 clk -98.6 pd -97.6 stopped -96.6]
foreach x [concat $vdd_stripes $vss_stripes] {
    vwire metal4 $x $south 110.025 0.8
}

# vdd from the stripes, vss to the ring
set ring_west -54.0
set ring_y 55.34
proc to_vdd {x y} {
    global vdd_west
    hwire metal4 $y $vdd_west $x 0.5
}
proc to_ring {x y} {
    global ring_west
    via metal1 metal4 $x $y
    hwire metal4 $y $x $ring_west 0.5
}

# booster supplies at their west ends
# vss lies on the array's side of vdd in both boosters, so it drops straight
# to the ring
foreach booster {xtrack xearly} side {1 -1} {
    set x [expr {[lindex [pin $booster/vdd] 0] - 1.0}]
    foreach net {vdd vss} {
        set y [pin_y $booster/$net]
        hwire metal2 $y $x [lindex [pin $booster/$net] 2] 0.16
        via metal2 metal4 $x $y
    }
    to_vdd $x [pin_y $booster/vdd]
    vwire metal4 $x [expr {$side * $ring_y}] [pin_y $booster/vss] 0.5
}

# clock generator supplies at its top end, vss on the rail beside clk and pd
lassign [pin xclock/vss] x1 y1 x2 y2
set top $y2
set x [expr {($x1 + $x2) / 2.0}]
vwire metal1 $x $top [expr {$top + 0.7}] 0.24
to_ring $x [expr {$top + 0.5}]
set x [pin_x xclock/vdd]
vwire metal1 $x $top [expr {$top + 2.3}] 0.24
via metal1 metal4 $x [expr {$top + 2.1}]
to_vdd $x [expr {$top + 2.1}]

# input switch ring, from its east side midway between sp and sn
lassign [pin xinput/sp] x1 y1 x2 y2
set x [expr {$x2 + 0.4}]
set y [expr {([pin_y xinput/sp] + [pin_y xinput/sn]) / 2.0}]
hwire metal1 $y [expr {$x2 - 0.29}] $x 0.2
to_ring $x $y

# ring to the vss stripes
foreach y {-30.0 30.0} {
    hwire metal4 $y [expr {-$ring_west}] [expr {[lindex $vss_stripes end] + 0.8}] 0.5
}

# hold switch and bottom switches to the array's ring
lassign [pin xhold/vss] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
via metal1 metal4 [expr {($x1 + $x2) / 2.0}] $y
hwire metal4 $y [expr {($x1 + $x2) / 2.0}] $ring_west 0.35
lassign [pin xbottom/vss] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
via metal1 metal4 [expr {($x1 + $x2) / 2.0}] $y
hwire metal4 $y 54.0 [expr {($x1 + $x2) / 2.0}] 0.35

# clock generator pins
# each pin is a metal1 track end on the cell edge; a metal1 stub leaves it,
# and the net goes on in metal2 from a via at the stub's end. The wires are
# found from the labels, so that they follow the clock generator's ports.
proc stub {name y} {
    lassign [pin $name] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    vwire metal1 $x [expr {min($y, $y1)}] [expr {max($y, $y2)}] 0.13
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    return $x
}

# one phase from its stub across to a metal3 column at x and up or down to
# the booster's pin
proc phase {net y x booster pin_net} {
    set x_stub [stub xclock/$net $y]
    set y_pin [pin_y $booster/$pin_net]
    hwire metal2 $y $x_stub $x 0.16
    via metal2 metal3 $x $y
    vwire metal3 $x $y $y_pin 0.15
    via metal2 metal3 $x $y_pin
    hwire metal2 $y_pin $x [lindex [pin $booster/$pin_net] 2] 0.16
}

# early phases to the early booster, short and on the side away from the lanes
set early_x [dict create early_drive -49.4 early_plate_b -50.4]
set early_y [dict create early_drive [expr {$clock_bottom - 0.6}] early_plate_b [expr {$clock_bottom - 1.4}]]
foreach net {early_drive early_plate_b} pin_net {drive plate_b} {
    phase $net [dict get $early_y $net] [dict get $early_x $net] xearly $pin_net
}

# track phases out to the lanes and up to the track booster
set track_y [dict create track_drive [expr {$clock_bottom - 2.2}] track_plate_b [expr {$clock_bottom - 3.0}]]
foreach net {track_drive track_plate_b} pin_net {drive plate_b} {
    phase $net [dict get $track_y $net] [dict get $lane $net] xtrack $pin_net
}

# track_drive on to the pin for the wake-up logic
vwire metal3 [dict get $lane track_drive] $south [dict get $track_y track_drive] 0.15

# clk, pd and stopped on their lanes
foreach net {clk pd stopped} y [list [expr {$top + 1.1}] [expr {$top + 1.9}] [expr {$top + 3.7}]] {
    set x [stub xclock/$net $y]
    set x_lane [dict get $lane $net]
    hwire metal2 $y $x_lane $x 0.16
    via metal2 metal3 $x_lane $y
    vwire metal3 $x_lane $south $y 0.15
}

# p2 up to the hold switch, crossing the sn extension once at right angles
set y [expr {$top + 2.9}]
set x [stub xclock/p2 $y]
lassign [pin xhold/p2] x1 y1 x2 y2
set p2_x [expr {$x1 - 0.5}]
set p2_y [expr {($y1 + $y2) / 2.0}]
hwire metal2 $y $x $p2_x 0.16
via metal2 metal3 $p2_x $y
vwire metal3 $p2_x $y $p2_y 0.15
via metal2 metal3 $p2_x $p2_y
hwire metal2 $p2_y $p2_x $x2 0.3

# sp and sn
# the input switches and the hold switch reach the array's buses on metal4,
# which drops to metal3 to pass under the ring, the sn side the mirror image
# of the sp side
set bus_end -52.0
set riser_x -66.8
set ring_via [expr {$ring_west - 1.45}]
foreach net {sp sn} side {1 -1} {
    set bus_y [pin_y xcap/$net]
    lassign [pin xinput/$net] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    hwire metal2 $y $x1 [expr {$riser_x + 0.16}] 0.4
    vwire metal2 $riser_x $y $bus_y 0.16
    via metal2 metal4 $riser_x $bus_y
    lassign [pin xhold/$net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    vwire metal2 $x [expr {$side > 0 ? $y1 : $bus_y}] [expr {$side > 0 ? $bus_y : $y2}] 0.3
    via metal2 metal4 $x $bus_y
    hwire metal4 $bus_y [expr {$riser_x - 0.35}] [expr {$ring_via + 0.35}] 0.8
    via metal3 metal4 $ring_via $bus_y
    hwire metal3 $bus_y [expr {$ring_via - 0.35}] [expr {$bus_end + 1.6}] 0.8
}

# gt from the track booster to the input switches' gate line
lassign [pin xtrack/out] x1 y1 x2 y2
set gt_y [expr {($y1 + $y2) / 2.0}]
lassign [pin xinput/gt] x1 y1 x2 y2
set gt_x [expr {($x1 + $x2) / 2.0}]
hwire metal2 $gt_y $gt_x [lindex [pin xtrack/out] 2] 0.16
via metal2 metal3 $gt_x $gt_y
vwire metal3 $gt_x $y1 $gt_y 0.4

# ge from the early booster to the bottom switches' gate line
lassign [pin xearly/out] x1 y1 x2 y2
set ge_y [expr {($y1 + $y2) / 2.0}]
lassign [pin xbottom/ge] x1 y1 x2 y2
set ge_x [expr {($x1 + $x2) / 2.0}]
hwire metal2 $ge_y [lindex [pin xearly/out] 0] $ge_x 0.16
via metal2 metal3 $ge_x $ge_y
vwire metal3 $ge_x $ge_y $y2 0.4

# outputs
# the array's buses pass under the ring on metal3 and come down to the bottom
# switches' tracks on metal4 between their two western fingers, clear of the
# gates, so that no output metal runs over the gate strap, and the tracks go
# on to the pins on metal2
lassign [pin xbottom/vcm] bottom_west
foreach net {outp outn} {
    set bus_y [pin_y xcap/$net]
    lassign [pin xbottom/$net] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set x [expr {$bottom_west + 2.7}]
    hwire metal3 $bus_y [expr {-$bus_end - 1.6}] [expr {-$ring_via + 0.35}] 0.8
    via metal3 metal4 [expr {-$ring_via}] $bus_y
    hwire metal4 $bus_y [expr {-$ring_via - 0.35}] [expr {$x + 0.35}] 0.8
    vwire metal2 $x $bus_y $y 0.4
    via metal2 metal4 $x $bus_y
    hwire metal2 $y $x $east 0.4
}

# vcm between the array and the track booster, beside their vss rings
# the riser keeps clear of the outputs' metal3 under the ring
set vcm_y 57.39
set vcm_x 56.6
lassign [pin xbottom/vcm] x1 y1 x2 y2
hwire metal2 $vcm_y $west $vcm_x 0.15
via metal2 metal3 $vcm_x $vcm_y
vwire metal3 $vcm_x [expr {($y1 + $y2) / 2.0}] $vcm_y 0.15
via metal2 metal3 $vcm_x [expr {($y1 + $y2) / 2.0}]
hwire metal2 [expr {($y1 + $y2) / 2.0}] $vcm_x $x2 0.3

# inputs
foreach net {inp inn} {
    lassign [pin xinput/$net] x1 y1 x2 y2
    hwire metal2 [expr {($y1 + $y2) / 2.0}] $west $x2 0.3
}

# boosted rails on top-level stubs
foreach booster {xtrack xearly} net {vb_track vb_early} {
    lassign [pin $booster/vb] x1 y1 x2 y2
    rect metal2 $x2 $y1 [expr {$x2 + 2.0}] $y2
    probe_label $net metal2 [expr {$x2 + 1.0}] $y1 [expr {$x2 + 2.0}] $y2
}

# ports, in the order of the schematic
# the port of each supply is on its first stripe, and the others are labelled
# for the macro, which runs every stripe over its whole height
foreach net {vdd vss} xs [list $vdd_stripes $vss_stripes] {
    set x [lindex $xs 0]
    port_label $net metal4 [expr {$x - 0.8}] $south [expr {$x + 0.8}] [expr {$south + 1.0}]
}
foreach net {inp inn} {
    set y [pin_y xinput/$net]
    port_label $net metal2 $west [expr {$y - 0.3}] [expr {$west + 0.5}] [expr {$y + 0.3}]
}
port_label vcm metal2 $west [expr {$vcm_y - 0.15}] [expr {$west + 0.5}] [expr {$vcm_y + 0.15}]
set output_y [dict create outp [pin_y xbottom/outp] outn [pin_y xbottom/outn]]
dict for {net y} $output_y {
    port_label $net metal2 [expr {$east - 0.5}] [expr {$y - 0.4}] $east [expr {$y + 0.4}]
}
foreach net {clk pd track_drive stopped} {
    set x [dict get $lane $net]
    port_label $net metal3 [expr {$x - 0.15}] $south [expr {$x + 0.15}] [expr {$south + 0.5}]
}

foreach net {vdd vss} xs [list $vdd_stripes $vss_stripes] {
    foreach x [lrange $xs 1 end] {
        probe_label $net metal4 [expr {$x - 0.8}] $south [expr {$x + 0.8}] [expr {$south + 1.0}]
    }
}

# inner nets that the benches probe, under their schematic names
probe_label gt metal3 [expr {$gt_x - 0.4}] 10.0 [expr {$gt_x + 0.4}] 11.0
probe_label ge metal3 [expr {$ge_x - 0.4}] -11.0 [expr {$ge_x + 0.4}] -10.0
probe_label p2 metal3 [expr {$p2_x - 0.15}] [expr {$p2_y - 3.0}] [expr {$p2_x + 0.15}] [expr {$p2_y - 2.0}]
foreach net {sp sn} {
    set y [pin_y xcap/$net]
    probe_label $net metal4 [expr {$riser_x + 1.0}] [expr {$y - 0.8}] [expr {$riser_x + 2.0}] [expr {$y + 0.8}]
}
foreach net {track_plate_b} {
    set x [dict get $lane $net]
    probe_label $net metal3 [expr {$x - 0.15}] 20.0 [expr {$x + 0.15}] 21.0
}
foreach net {early_drive early_plate_b} pin_net {drive plate_b} {
    set x [dict get $early_x $net]
    set y [pin_y xearly/$pin_net]
    probe_label $net metal3 [expr {$x - 0.15}] [expr {$y - 1.5}] [expr {$x + 0.15}] [expr {$y - 0.5}]
}

select top cell
gds write build/layout/sampler_core.gds
quit -noprompt
