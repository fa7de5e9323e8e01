snap internal

source [file join [file dirname [info script]] paint.tcl]

# both parts are kept as they were written, the logic's kit cells included
gds readonly true
gds read build/layout/sampler_core.gds
gds read build/flow/results/sky130hd/wake_control/base/6_final.gds

box 0um 0um 1um 1um
set per_um [expr {double([lindex [box values] 2])}]

proc microns {values} {
    global per_um
    return [lmap value $values {expr {$value / $per_um}}]
}

# labels of the edit cell with the given name and layer, each as
# {layer x1 y1 x2 y2} in microns. A name can label several shapes (the logic's
# supplies on metal1 and metal4, and each supply stripe of the core), so every
# copy is read
proc labels_of {name {layer ""}} {
    set found {}
    for {set index 0} {$index < 8} {incr index} {
        findlabel $name $index
        set here [microns [box values]]
        select clear
        if {$layer eq ""} {select area} else {select area $layer}
        foreach entry [lindex [what -list] 1] {
            lassign $entry text on owner
            set shape [list $on {*}$here]
            if {$text eq $name && $owner eq "" && ($layer eq "" || $on eq $layer)
                    && $shape ni $found} {
                lappend found $shape
            }
        }
        select clear
    }
    if {$found eq ""} {
        error "no label $name $layer in [cellname list self]"
    }
    return $found
}
proc label_of {name {layer ""}} {
    return [lindex [labels_of $name $layer] 0]
}

proc cell_box {} {
    select top cell
    set found [microns [select bbox]]
    select clear
    return $found
}

# core
# the core labels every supply stripe, its port on one of them
load sampler_core
box 0 0 0 0
lassign [cell_box] core_x1 core_y1 core_x2 core_y2
foreach net {inp inn vcm outp outn clk pd track_drive stopped} {
    set core($net) [label_of $net]
}
foreach net {vdd vss} {
    set stripes($net) [labels_of $net metal4]
}

# logic
load wake_control
box 0 0 0 0
lassign [cell_box] logic_x1 logic_y1 logic_x2 logic_y2
foreach net {track_drive stopped ready} {
    set logic($net) [label_of $net metal3]
    if {[lindex $logic($net) 1] > $logic_x1 + 0.5} {
        error "pin $net of wake_control is not on its west edge, see PLACE_PINS_ARGS in flow/config.mk"
    }
}
foreach net {VDD VSS} {
    set logic($net) [label_of $net metal4]
}

# floorplan in the core's frame
# the logic stands east of the lanes of clk, pd, track_drive and stopped, with a
# channel between for ready and the via pads of track_drive and stopped. It is
# placed as high as the core's shapes above it allow, and below the core's
# lowest metal2 over the lanes, which the metal2 of track_drive and stopped
# crosses
set halo 1.4
set ready_x [expr {[lindex $core(stopped) 3] + 0.75}]
set pad_x [expr {$ready_x + 1.0}]
set west [expr {$pad_x + 1.0}]
set x0 [expr {$west - $logic_x1}]
set east [expr {$x0 + $logic_x2}]

proc lowest {layers x1 x2} {
    global core_y1 core_y2
    box [um $x1] [um $core_y1] [um $x2] [um $core_y2]
    select clear
    select area {*}$layers
    if {[lindex [what -list] 0] eq ""} {
        set found $core_y2
    } else {
        set found [lindex [microns [select bbox]] 1]
    }
    select clear
    return $found
}

load sampler_core
flatten -nolabels sampler_core_flat
load sampler_core_flat
set ceiling [expr {min([lowest {} [expr {$ready_x - 0.5}] [expr {$east + $halo}]],
                       [lowest metal2 [expr {[lindex $core(track_drive) 1] - 0.5}] $ready_x])}]
cellname delete sampler_core_flat

set y0 [expr {min($ceiling - $halo - $logic_y2, $core_y1 - $logic_y1)}]
set south [expr {min($core_y1, $y0 + $logic_y1)}]

# macro frame, lower left at the origin
# a strip west of the core holds the pins of the input side and their vias
# down to the core's metal2
set pin_strip 3.5
set macro_west [expr {$core_x1 - $pin_strip}]
set dx [expr {-$macro_west}]
set dy [expr {-$south}]
proc mrect {layer x1 y1 x2 y2} {
    global dx dy
    rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
proc mlabel {name layer x1 y1 x2 y2} {
    global dx dy
    port_label $name $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}
proc in_logic {entry} {
    global x0 y0
    lassign $entry layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
}
foreach net [array names logic] {
    set logic($net) [in_logic $logic($net)]
}

proc centre_x {entry} {
    return [expr {([lindex $entry 1] + [lindex $entry 3]) / 2.0}]
}
proc centre_y {entry} {
    return [expr {([lindex $entry 2] + [lindex $entry 4]) / 2.0}]
}

# via2 with its metal2 and metal3 pads
proc via2 {x y} {
    mrect metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    mrect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    mrect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# routing tracks of the stock sky130hd flow in the macro's frame, which the
# pins keep wherever the macro's origin lies on a multiple of both pitches
set track_offset [dict create metal2 0.23 metal3 0.34]
set track_pitch [dict create metal2 0.46 metal3 0.68]
proc track {layer value direction} {
    global track_offset track_pitch
    set offset [dict get $track_offset $layer]
    set pitch [dict get $track_pitch $layer]
    set steps [expr {($value - $offset) / $pitch}]
    set steps [expr {$direction > 0 ? ceil($steps - 1e-6) : floor($steps + 1e-6)}]
    return [expr {$offset + $steps * $pitch}]
}

# placement
load sampler -silent
box [um $dx] [um $dy] [um $dx] [um $dy]
getcell sampler_core child 0 0
identify xcore
box [um [expr {$x0 + $dx}]] [um [expr {$y0 + $dy}]] [um [expr {$x0 + $dx}]] [um [expr {$y0 + $dy}]]
getcell wake_control child 0 0
identify xwake

# track_drive and stopped
# each leaves its core lane in metal2 and meets the logic's pin on a metal3
# stub from outside the logic, clear of the logic's own metal2. The flow draws
# a pin on the pin purpose alone, so every stub covers the whole pin to reach
# the routed metal
foreach net {track_drive stopped} {
    set lane_x [centre_x $core($net)]
    set y [centre_y $logic($net)]
    set pin_x2 [lindex $logic($net) 3]
    if {$y < [lindex $core($net) 2]} {
        mrect metal3 [expr {$lane_x - 0.15}] [expr {$y - 0.35}] [expr {$lane_x + 0.15}] [lindex $core($net) 4]
    }
    via2 $lane_x $y
    mrect metal2 $lane_x [expr {$y - 0.15}] $pad_x [expr {$y + 0.15}]
    via2 $pad_x $y
    mrect metal3 $pad_x [expr {$y - 0.15}] $pin_x2 [expr {$y + 0.15}]
}

# supply stripes over the whole height
set north $core_y2
foreach net {vdd vss} {
    foreach stripe $stripes($net) {
        lassign $stripe layer x1
        mrect metal4 $x1 $south [expr {$x1 + 1.6}] $north
    }
}

# logic supplies
# vdd joins the logic's west strap to the vdd stripes across the lanes, and
# vss runs from its east strap along the south edge, below the core, to the
# vss stripes
set vdd_west [tcl::mathfunc::min {*}[lmap stripe $stripes(vdd) {lindex $stripe 1}]]
set vss_east [expr {[tcl::mathfunc::max {*}[lmap stripe $stripes(vss) {lindex $stripe 1}]] + 1.6}]
set strap_x [centre_x $logic(VDD)]
set y [expr {$y0 + ($logic_y1 + $logic_y2) / 2.0}]
mrect metal4 $vdd_west [expr {$y - 0.6}] [expr {$strap_x + 0.8}] [expr {$y + 0.6}]
set strap_x [centre_x $logic(VSS)]
mrect metal4 [expr {$strap_x - 0.8}] [expr {$south + 0.5}] $vss_east [expr {$south + 2.1}]
mrect metal4 [expr {$strap_x - 0.8}] [expr {$south + 0.5}] [expr {$strap_x + 0.8}] [expr {$y0 + $logic_y2}]

# input side pins
# each pin is a metal3 stub on a track at the west edge, with a via down to a
# metal2 jog onto the core's wire; inp takes the track above its wire and inn
# the one below, so that their stubs stay two tracks apart
set pin_depth 1.95
set jog_x [expr {$macro_west + 1.6}]
foreach net {inp inn vcm} direction {1 -1 1} {
    lassign $core($net) layer x1 y1 x2 y2
    set wire_y [expr {($y1 + $y2) / 2.0}]
    set pin_y [expr {[track metal3 [expr {$wire_y + $dy}] $direction] - $dy}]
    set pin($net) [list metal3 $macro_west [expr {$pin_y - 0.15}] [expr {$macro_west + $pin_depth}] [expr {$pin_y + 0.15}]]
    mrect {*}$pin($net)
    via2 $jog_x $pin_y
    mrect metal2 [expr {$jog_x - 0.15}] [expr {min($pin_y, $wire_y)}] [expr {$jog_x + 0.15}] [expr {max($pin_y, $wire_y)}]
    mrect metal2 $jog_x $y1 $x1 $y2
}

# output side pins
# the core's tracks reach its east edge on metal2, and each pin is a metal3 stub
# on a track over the track's end
set macro_east $core_x2
set jog_x [expr {$macro_east - 1.6}]
foreach net {outp outn} direction {-1 1} {
    lassign $core($net) layer x1 y1 x2 y2
    set wire_y [expr {($y1 + $y2) / 2.0}]
    set pin_y [expr {[track metal3 [expr {$wire_y + $dy}] $direction] - $dy}]
    set pin($net) [list metal3 [expr {$macro_east - $pin_depth}] [expr {$pin_y - 0.15}] $macro_east [expr {$pin_y + 0.15}]]
    mrect {*}$pin($net)
    via2 $jog_x $pin_y
    mrect metal2 [expr {$jog_x - 0.15}] [expr {min($pin_y, $wire_y)}] [expr {$jog_x + 0.15}] [expr {max($pin_y, $wire_y)}]
}

# south pins
# clk and pd leave their lanes, and ready its channel, through a via onto a
# metal2 stub on a track at the south edge
mrect metal3 [expr {$ready_x - 0.15}] [expr {[centre_y $logic(ready)] - 0.15}] [lindex $logic(ready) 3] [expr {[centre_y $logic(ready)] + 0.15}]
set lane(clk) [list metal3 {*}[lrange $core(clk) 1 end]]
set lane(pd) [list metal3 {*}[lrange $core(pd) 1 end]]
set lane(ready) [list metal3 [expr {$ready_x - 0.15}] $south [expr {$ready_x + 0.15}] [expr {[centre_y $logic(ready)] + 0.15}]]
set jog_y [expr {$south + 1.6}]
set previous ""
foreach net {clk pd ready} direction {-1 1 1} {
    set lane_x [centre_x $lane($net)]
    set stub_x [expr {[track metal2 [expr {$lane_x + $dx}] $direction] - $dx}]
    if {$previous ne "" && $stub_x - $previous < 2 * 0.46 - 1e-6} {
        error "pin $net is less than two metal2 tracks from its neighbour"
    }
    set previous $stub_x
    mrect metal3 [expr {$lane_x - 0.15}] [expr {$jog_y - 0.35}] [expr {$lane_x + 0.15}] [lindex $lane($net) 4]
    via2 $lane_x $jog_y
    mrect metal2 [expr {min($lane_x, $stub_x) - 0.15}] [expr {$jog_y - 0.15}] [expr {max($lane_x, $stub_x) + 0.15}] [expr {$jog_y + 0.15}]
    set pin($net) [list metal2 [expr {$stub_x - 0.15}] $south [expr {$stub_x + 0.15}] [expr {$jog_y + 0.15}]]
    mrect {*}$pin($net)
}

# ports, in the order of the schematic
foreach net {vdd vss} {
    foreach stripe $stripes($net) {
        lassign $stripe layer x1
        mlabel $net metal4 $x1 $south [expr {$x1 + 1.6}] [expr {$south + 0.5}]
    }
}
foreach net {inp inn vcm outp outn clk pd ready} {
    mlabel $net {*}$pin($net)
}

foreach net {vdd vss inp inn vcm outp outn clk pd ready} \
        class {inout inout input input input output output input input output} \
        use {power ground analog analog analog analog analog clock signal signal} {
    port $net class $class
    port $net use $use
}

select top cell
gds write build/layout/sampler.gds
lef write build/layout/sampler.lef -hide
quit -noprompt
