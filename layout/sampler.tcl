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

# label of the edit cell on the given layer, as {layer x1 y1 x2 y2} in microns.
# The logic labels its supplies on metal1 and metal5, so each copy is tried
proc label_of {name {layer ""}} {
    for {set index 0} {$index < 8} {incr index} {
        findlabel $name $index
        set found [microns [box values]]
        select clear
        if {$layer eq ""} {select area} else {select area $layer}
        foreach entry [lindex [what -list] 1] {
            lassign $entry text on owner
            if {$text eq $name && $owner eq "" && ($layer eq "" || $on eq $layer)} {
                select clear
                return [list $on {*}$found]
            }
        }
    }
    error "no label $name $layer in [cellname list self]"
}

proc cell_box {} {
    select top cell
    set found [microns [select bbox]]
    select clear
    return $found
}

# core
load sampler_core
box 0 0 0 0
lassign [cell_box] core_x1 core_y1 core_x2 core_y2
foreach net {vdd vss inp inn vcm outp outn clk pd track_drive stopped} {
    set core($net) [label_of $net]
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
    set logic($net) [label_of $net metal5]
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
set dx [expr {-$core_x1}]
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

# ready down the channel to the south edge
set y [centre_y $logic(ready)]
set pin_x2 [lindex $logic(ready) 3]
mrect metal3 [expr {$ready_x - 0.15}] [expr {$y - 0.15}] $pin_x2 [expr {$y + 0.15}]
mrect metal3 [expr {$ready_x - 0.15}] $south [expr {$ready_x + 0.15}] [expr {$y + 0.15}]

# supplies
# vdd joins the logic's metal5 strap straight to the core's metal5 trunk. vss
# runs under that trunk in metal4 from the core's metal4 trunk and rises to the
# logic's metal5 strap at its west end, clear of the stock metal4 straps
lassign $core(vdd) layer trunk_x1 trunk_y1 trunk_x2
lassign $logic(VDD) layer strap_x1 strap_y1 strap_x2 strap_y2
mrect metal5 $trunk_x1 $strap_y1 [expr {$strap_x1 + 1.6}] $strap_y2

lassign $core(vss) layer trunk_x1 trunk_y1 trunk_x2
lassign $logic(VSS) layer strap_x1 strap_y1 strap_x2 strap_y2
set y [expr {($strap_y1 + $strap_y2) / 2.0}]
set x [expr {$strap_x1 + 1.0}]
mrect metal4 $trunk_x1 [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
mrect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]

# south pins
# the core's pins are carried down to the macro's edge in their own metal
foreach net {vdd vss clk pd} {
    lassign $core($net) layer x1 y1 x2 y2
    if {$south < $y1} {
        mrect $layer $x1 $south $x2 $y2
    }
}

# ports, in the order of the schematic
foreach net {vdd vss} {
    lassign $core($net) layer x1 y1 x2 y2
    mlabel $net $layer $x1 $south $x2 [expr {$south + 0.5}]
}
foreach net {inp inn vcm outp outn} {
    mlabel $net {*}$core($net)
}
foreach net {clk pd} {
    lassign $core($net) layer x1 y1 x2 y2
    mlabel $net $layer $x1 $south $x2 [expr {$south + 0.5}]
}
mlabel ready metal3 [expr {$ready_x - 0.15}] $south [expr {$ready_x + 0.15}] [expr {$south + 0.5}]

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
