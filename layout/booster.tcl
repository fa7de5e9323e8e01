load booster -silent
snap internal

source [file join [file dirname [info script]] paint.tcl]

proc net_label {name x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center metal2
}

# source and drain contact pitch as the generator draws these lengths
set pitch [dict create nfet_01v8 0.48 pfet_01v8 0.54 nfet_g5v0d10v5 0.79 pfet_g5v0d10v5 0.79]

# every device is centred on y = 0, its left edge at x
proc device {name model w l nf x args} {
    global devices pitch
    select clear
    box [um $x] 0um [um $x] 0um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 {*}$args
    box 0um 0um 1um 1um
    set per_um [lindex [box values] 2]
    lassign [instance list abutment $name] x1 y1 x2 y2
    select cell $name
    move s [um [expr {($y1 + $y2) / 2.0 / $per_um}]]
    select clear
    dict set devices $name [dict create model $model w $w nf $nf \
        pitch [dict get $pitch $model] left $x right [expr {double($x2) / $per_um}] \
        centre [expr {($x1 + $x2) / 2.0 / $per_um}]]
}

proc param {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc column {name k} {
    return [expr {[param $name centre] + ($k - [param $name nf] / 2.0) * [param $name pitch]}]
}

proc finger {name k} {
    return [expr {[column $name $k] + [param $name pitch] / 2.0}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc contacts {name columns y} {
    foreach k $columns {
        via1 [column $name $k] $y
    }
}

# gate straps over the poly contacts, returns the x of the riser
# the 1.8 V generators alternate the contacts top and bottom on multi-finger
# devices, so those get both straps joined over the left side of the ring
proc gate_strap {name} {
    set model [param $name model]
    set nf [param $name nf]
    set offset [expr {[string match p* $model] ? 0.205 : 0.16}]
    set y1 [expr {[param $name w] / 2.0 + $offset}]
    set y2 [expr {$y1 + 0.23}]
    set half [expr {[string match *g5v0d10v5 $model] || $nf == 1 ? 0.23 : 0.145}]
    if {[string match *g5v0d10v5 $model] || $nf == 1} {
        set x1 [expr {[finger $name 0] - $half}]
        set x2 [expr {[finger $name [expr {$nf - 1}]] + $half}]
        rect metal1 $x1 $y1 $x2 $y2
        rect metal1 $x1 [expr {-$y2}] $x2 [expr {-$y1}]
        return [param $name centre]
    }
    set left [param $name left]
    rect metal1 [expr {$left - 0.115}] $y1 [expr {[finger $name [expr {$nf - 1}]] + $half}] $y2
    rect metal1 [expr {$left - 0.115}] [expr {-$y2}] [expr {[finger $name [expr {$nf - 2}]] + $half}] [expr {-$y1}]
    rect metal1 [expr {$left - 0.115}] [expr {-$y2}] [expr {$left + 0.115}] $y2
    return $left
}

proc riser {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    via1 $x $y2
}

proc connect_gate {name y} {
    riser [gate_strap $name] [expr {[param $name w] / 2.0 + 0.16}] $y
}

# device row
# inverter b, inverter a, m3 in their p-tap rings, then m2 and m1 sharing
# one ring side, so that both sit in the vb well far from the vdd wells
device invb_n nfet_01v8 5 0.15 2 0.0 viagr 100
device invb_p pfet_01v8 10 0.25 2 4.1 viagr 100
device inva_p pfet_01v8 4 0.25 2 8.32 viagr 100
device inva_n nfet_01v8 2 0.15 1 12.54 viagr 100
device m3 nfet_g5v0d10v5 10 0.5 2 17.12 viagr 100
device m2 pfet_g5v0d10v5 10 0.5 4 23.04 viagr 100
device m1 pfet_g5v0d10v5 10 0.5 4 [param m2 right] viagl 100

# gaps for the links up to the gate tracks and the risers to the capacitor
set plate_x [expr {([param invb_n right] + [param invb_p left]) / 2.0}]
set gate_x [expr {([param inva_n right] + [param m3 left]) / 2.0}]
set out_x [expr {([param m3 right] + [param m2 left]) / 2.0}]
set vb_x [expr {[param m1 right] + 1.5}]

# source and drain tracks on metal2
set out 3.0
set vdd 1.6
set gate 0.5
set vss -0.5
set plate -1.6
set vb -3.0
track $out [column m3 1] [column m2 3]
track $vdd -1.0 [column m1 3]
track $gate [column inva_p 1] $gate_x
track $vss -1.0 [param m3 right]
track $plate [column invb_n 1] [column invb_p 1]
track $vb [column m2 0] [expr {$vb_x + 0.5}]

contacts invb_n {0 2} $vss
contacts invb_n {1} $plate
contacts invb_p {0 2} $vdd
contacts invb_p {1} $plate
contacts inva_p {0 2} $vdd
contacts inva_p {1} $gate
contacts inva_n {0} $vss
contacts inva_n {1} $gate
contacts m3 {0 2} $vss
contacts m3 {1} $out
contacts m2 {0 2 4} $vb
contacts m2 {1 3} $out
contacts m1 {0 2 4} $vb
contacts m1 {1 3} $vdd

# ring ties
foreach name {invb_n inva_n m3} {
    via1 [param $name right] $vss
}
foreach name {invb_p inva_p} {
    via1 [param $name right] $vdd
}

# well of m1 and m2 on vb
via1 [param m2 right] $vb

# gate tracks above the row
set drive_track 8.0
set plate_b_track 8.8
set gate_track 9.6
set out_track 10.4
track $drive_track -1.0 [param inva_n centre]
track $plate_b_track -1.0 [param invb_p left]
track $gate_track $gate_x [param m2 centre]
track $out_track $out_x [expr {[param m1 centre] + 1.0}]

connect_gate invb_n $plate_b_track
connect_gate invb_p $plate_b_track
connect_gate inva_p $drive_track
connect_gate inva_n $drive_track
connect_gate m3 $gate_track
connect_gate m2 $gate_track
connect_gate m1 $out_track

# inverter a output and m2/m3 drains up to the gate tracks
via1 $gate_x $gate
riser $gate_x $gate $gate_track
via1 $out_x $out
riser $out_x $out $out_track

# boost capacitor
# the capm plate is on vb through metal4 stubs to a bus under the units, and
# the met3 plates are bridged into one plate driven from inverter b
# the generator brings each met3 plate up to a metal4 strip on its right
# edge, so the units are 32 um apart to keep that strip clear of the next
# top plate
set cap_y 14.5
set cap_pitch 32.0
proc capacitor {name x} {
    global cap_y
    select clear
    box [um $x] [um $cap_y] [um $x] [um $cap_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 30 l 30
    rect metal4 [expr {$x + 6.0}] 11.5 [expr {$x + 24.0}] [expr {$cap_y + 1.5}]
    if {$x > 0} {
        rect metal3 [expr {$x - 0.2}] $cap_y [expr {$x + 0.1}] [expr {$cap_y + 30.4}]
    }
}
foreach unit {1 2 3} {
    capacitor cb$unit [expr {($unit - 1) * $cap_pitch}]
}
rect metal4 0.0 11.5 [expr {2 * $cap_pitch + 31.86}] 13.0

# plate riser on metal3 into the first unit
rect m3contact [expr {$plate_x - 0.2}] [expr {$plate - 0.2}] [expr {$plate_x + 0.2}] [expr {$plate + 0.2}]
rect metal3 [expr {$plate_x - 0.2}] [expr {$plate - 0.2}] [expr {$plate_x + 0.2}] [expr {$cap_y + 1.0}]

# vb riser on metal4 from the row to the bus
rect metal3 [expr {$vb_x - 0.3}] [expr {$vb - 0.3}] [expr {$vb_x + 0.3}] [expr {$vb + 0.3}]
rect m3contact [expr {$vb_x - 0.2}] [expr {$vb - 0.2}] [expr {$vb_x + 0.2}] [expr {$vb + 0.2}]
rect via3 [expr {$vb_x - 0.2}] [expr {$vb - 0.2}] [expr {$vb_x + 0.2}] [expr {$vb + 0.2}]
rect metal4 [expr {$vb_x - 0.5}] [expr {$vb - 0.3}] [expr {$vb_x + 0.5}] 13.0

# labels
port_label vdd metal2 -1.0 [expr {$vdd - 0.16}] -0.5 [expr {$vdd + 0.16}]
port_label vss metal2 -1.0 [expr {$vss - 0.16}] -0.5 [expr {$vss + 0.16}]
port_label drive metal2 -1.0 [expr {$drive_track - 0.16}] -0.5 [expr {$drive_track + 0.16}]
port_label plate_b metal2 -1.0 [expr {$plate_b_track - 0.16}] -0.5 [expr {$plate_b_track + 0.16}]
set out_end [expr {[param m1 centre] + 1.0}]
port_label out metal2 [expr {$out_end - 0.5}] [expr {$out_track - 0.16}] $out_end [expr {$out_track + 0.16}]
port_label vb metal2 [expr {$vb_x - 0.5}] [expr {$vb - 0.16}] [expr {$vb_x + 0.5}] [expr {$vb + 0.16}]
net_label gate $gate_x [expr {$gate_track - 0.16}] [expr {$gate_x + 0.6}] [expr {$gate_track + 0.16}]
net_label plate [column invb_n 1] [expr {$plate - 0.16}] [column invb_p 1] [expr {$plate + 0.16}]

select clear
gds write build/layout/booster.gds
quit -noprompt
