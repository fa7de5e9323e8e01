load clock_generator -silent
snap internal

source [file join [file dirname [info script]] paint.tcl]

# row geometry in local y, from the vss rail centre up to the vdd rail centre
# the nmos are aligned on their bottom edge and the pmos on their top edge, and
# the band between them holds the gate contacts with one join level above them
set nmos_bottom 0.6
set gate_y 2.3
set join_y 2.85
set pmos_top 5.2
set well_bottom 2.85
set rail_y 5.7

# row 1 faces up from y = 0, row 2 is its mirror about the vdd rail
set row_base [dict create 1 0.0 2 [expr {2 * $rail_y}]]
set row_side [dict create 1 1 2 -1]

# local to global
set origin 0.0
set base 0.0
set side 1
proc gx {x} {
    global origin
    return [expr {$origin + $x}]
}
proc gy {y} {
    global base side
    return [expr {$base + $side * $y}]
}
proc lrect {layer x1 y1 x2 y2} {
    rect $layer [gx $x1] [gy $y1] [gx $x2] [gy $y2]
}

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# generated device centred on the global point x y
# the generator draws no gate contacts, because they sit in the band
proc device {name model w l x y} {
    select clear
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc 0 botc 0
    box 0um 0um 1um 1um
    set per_um [lindex [box values] 2]
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [grid [expr {$x - ($x1 + $x2) / 2.0 / $per_um}]]
    set dy [grid [expr {$y - ($y1 + $y2) / 2.0 / $per_um}]]
    select cell $name
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

proc nfet {name x w l} {
    global nmos_bottom
    device $name nfet_01v8 $w $l [gx $x] [gy [expr {$nmos_bottom + $w / 2.0}]]
}

proc pfet {name x w} {
    global pmos_top
    device $name pfet_01v8 $w 0.2 [gx $x] [gy [expr {$pmos_top - $w / 2.0}]]
}

# contact centre from the gate centre, as the generator draws it
proc contact {l} {
    return [expr {$l / 2.0 + 0.145}]
}

# metal1 in local coordinates
proc vstrip {x y1 y2} {
    lrect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
proc hbar {y x1 x2} {
    lrect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}
proc vss_strap {x w} {
    global nmos_bottom
    lrect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$nmos_bottom + $w / 2.0}]
}
proc vdd_strap {x w} {
    global pmos_top rail_y
    lrect metal1 [expr {$x - 0.115}] [expr {$pmos_top - $w / 2.0}] [expr {$x + 0.115}] $rail_y
}
proc nmos_bar {x1 x2 w} {
    global nmos_bottom
    lrect metal1 [expr {$x1 - 0.115}] $nmos_bottom [expr {$x2 + 0.115}] [expr {$nmos_bottom + $w}]
}
proc pmos_bar {x1 x2 w} {
    global pmos_top
    lrect metal1 [expr {$x1 - 0.115}] [expr {$pmos_top - $w}] [expr {$x2 + 0.115}] $pmos_top
}

# gate poly from the nmos up to the pmos, or only up to the band where wp is
# 0, with its contact 0.3 um to one side; returns the contact x
proc gate {x wn wp join side} {
    global nmos_bottom pmos_top gate_y
    set bottom [expr {$nmos_bottom + $wn + 0.05}]
    set top [expr {$wp > 0 ? $pmos_top - $wp - 0.05 : $gate_y}]
    lrect poly [expr {$x - $join / 2.0}] $bottom [expr {$x + $join / 2.0}] $top
    set xc [expr {$x + 0.3 * $side}]
    lrect poly $x [expr {$gate_y - 0.165}] [expr {$xc + 0.165 * $side}] [expr {$gate_y + 0.165}]
    lrect polycont [expr {$xc - 0.085}] [expr {$gate_y - 0.085}] [expr {$xc + 0.085}] [expr {$gate_y + 0.085}]
    lrect locali [expr {$xc - 0.165}] [expr {$gate_y - 0.085}] [expr {$xc + 0.165}] [expr {$gate_y + 0.085}]
    lrect viali [expr {$xc - 0.085}] [expr {$gate_y - 0.085}] [expr {$xc + 0.085}] [expr {$gate_y + 0.085}]
    lrect metal1 [expr {$xc - 0.145}] [expr {$gate_y - 0.175}] [expr {$xc + 0.145}] [expr {$gate_y + 0.175}]
    return $xc
}

# pins to the routing channel of the current row
set pins {}
set row 1
proc pin {net x y} {
    global pins row
    lappend pins [list $net $row [grid [gx $x]] [grid [gy $y]]]
}
proc out_pin {net x} {
    global nmos_bottom
    pin $net $x [expr {$nmos_bottom + 0.21}]
}

# gates
# each draws at the local origin, records its pins and returns its width

proc inverter {name a y} {
    global nmos_bottom pmos_top gate_y
    set c 0.6
    nfet ${name}_n $c 0.42 0.15
    pfet ${name}_p $c 1
    vss_strap [expr {$c - 0.22}] 0.42
    vdd_strap [expr {$c - 0.245}] 1
    vstrip [expr {$c + 0.23}] $nmos_bottom $pmos_top
    pin $a [gate $c 0.42 1 0.15 -1] $gate_y
    out_pin $y [expr {$c + 0.23}]
    return 1.2
}

proc nand2 {name a b y} {
    global nmos_bottom pmos_top gate_y join_y
    set cb 0.6
    set ca 1.8
    nfet ${name}_nb $cb 0.84 0.15
    nfet ${name}_na $ca 0.84 0.15
    pfet ${name}_pb $cb 1
    pfet ${name}_pa $ca 1
    vss_strap [expr {$cb - 0.22}] 0.84
    nmos_bar [expr {$cb + 0.22}] [expr {$ca - 0.22}] 0.84
    vdd_strap [expr {$cb + 0.245}] 1
    vdd_strap [expr {$ca - 0.245}] 1
    vstrip [expr {$ca + 0.23}] $nmos_bottom $pmos_top
    vstrip [expr {$cb - 0.245}] [expr {$join_y - 0.13}] $pmos_top
    hbar $join_y [expr {$cb - 0.375}] [expr {$ca + 0.36}]
    pin $b [gate $cb 0.84 1 0.15 -1] $gate_y
    pin $a [gate $ca 0.84 1 0.15 -1] $gate_y
    out_pin $y [expr {$ca + 0.23}]
    return 2.4
}

# input a may drive several pfets in parallel, their gates joined in poly
# across the band
proc nand3 {name a b c y {fingers 1} {wa 1}} {
    global nmos_bottom pmos_top gate_y join_y
    set cc 0.6
    set cb 1.8
    set ca 3.0
    nfet ${name}_nc $cc 1.26 0.15
    nfet ${name}_nb $cb 1.26 0.15
    nfet ${name}_na $ca 1.26 0.15
    pfet ${name}_pc $cc 1
    pfet ${name}_pb $cb 1
    vss_strap [expr {$cc - 0.22}] 1.26
    nmos_bar [expr {$cc + 0.22}] [expr {$cb - 0.22}] 1.26
    nmos_bar [expr {$cb + 0.22}] [expr {$ca - 0.22}] 1.26
    vdd_strap [expr {$cc - 0.245}] 1
    vdd_strap [expr {$cb + 0.245}] 1
    pmos_bar [expr {$cc + 0.245}] [expr {$cb - 0.245}] 1
    set last $ca
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$ca + 1.2 * $k}]
        pfet ${name}_pa[expr {$fingers > 1 ? $k : ""}] $x $wa
        vdd_strap [expr {$x - 0.245}] $wa
        vstrip [expr {$x + 0.23}] [expr {$k == 0 ? $nmos_bottom : $join_y - 0.13}] $pmos_top
        if {$k > 0} {
            lrect poly [expr {$x - 0.1}] [expr {$gate_y - 0.165}] [expr {$x + 0.1}] [expr {$pmos_top - $wa - 0.05}]
        }
        set last $x
    }
    if {$fingers > 1} {
        lrect poly $ca [expr {$gate_y - 0.165}] [expr {$last + 0.1}] [expr {$gate_y + 0.165}]
    }
    set middle [expr {($cc + $cb) / 2.0}]
    vstrip $middle [expr {$join_y - 0.13}] [expr {$pmos_top - 0.5}]
    hbar $join_y [expr {$middle - 0.13}] [expr {$last + 0.36}]
    pin $c [gate $cc 1.26 1 0.15 -1] $gate_y
    pin $b [gate $cb 1.26 1 0.15 -1] $gate_y
    pin $a [gate $ca 1.26 $wa 0.15 -1] $gate_y
    out_pin $y [expr {$ca + 0.23}]
    return [expr {$last + 0.6}]
}

# input a drives the pfet next to vdd
proc nor2 {name a b y} {
    global nmos_bottom pmos_top gate_y join_y
    set ca 0.6
    set cb 1.8
    nfet ${name}_na $ca 0.42 0.15
    nfet ${name}_nb $cb 0.42 0.15
    pfet ${name}_pa $ca 2
    pfet ${name}_pb $cb 2
    vss_strap [expr {$ca + 0.22}] 0.42
    vss_strap [expr {$cb - 0.22}] 0.42
    vdd_strap [expr {$ca - 0.245}] 2
    pmos_bar [expr {$ca + 0.245}] [expr {$cb - 0.245}] 2
    vstrip [expr {$cb + 0.23}] $nmos_bottom $pmos_top
    vstrip [expr {$ca - 0.23}] $nmos_bottom [expr {$join_y + 0.13}]
    hbar $join_y [expr {$ca - 0.36}] [expr {$cb + 0.36}]
    pin $a [gate $ca 0.42 2 0.15 1] $gate_y
    pin $b [gate $cb 0.42 2 0.15 -1] $gate_y
    out_pin $y [expr {$cb + 0.23}]
    return 2.4
}

# two inverter columns in parallel, their gates joined in poly under the
# output strip
proc inverter4 {name a y} {
    global nmos_bottom pmos_top gate_y
    set c1 0.6
    set c2 1.8
    nfet ${name}_n1 $c1 0.84 0.15
    nfet ${name}_n2 $c2 0.84 0.15
    pfet ${name}_p1 $c1 2
    pfet ${name}_p2 $c2 2
    vss_strap [expr {$c1 - 0.22}] 0.84
    vss_strap [expr {$c2 + 0.22}] 0.84
    vdd_strap [expr {$c1 - 0.245}] 2
    vdd_strap [expr {$c2 + 0.245}] 2
    nmos_bar [expr {$c1 + 0.22}] [expr {$c2 - 0.22}] 0.84
    pmos_bar [expr {$c1 + 0.245}] [expr {$c2 - 0.245}] 2
    set middle [expr {($c1 + $c2) / 2.0}]
    vstrip $middle $nmos_bottom $pmos_top
    pin $a [gate $c1 0.84 2 0.15 -1] $gate_y
    lrect poly [expr {$c2 - 0.075}] [expr {$nmos_bottom + 0.89}] [expr {$c2 + 0.075}] [expr {$pmos_top - 2.05}]
    lrect poly $c1 [expr {$gate_y - 0.165}] [expr {$c2 + 0.075}] [expr {$gate_y + 0.165}]
    out_pin $y $middle
    return 2.4
}

# two slow inverting stages on long nfets, a dummy long gate on the slow node,
# then two plain inverters
proc delay {name l in out} {
    global nmos_bottom pmos_top gate_y join_y
    set half [expr {$l / 2.0 + 0.29}]
    set d [contact $l]
    set c1 [expr {$half + 0.2}]
    set c2 [expr {$c1 + 2 * $half + 0.4}]
    set c3 [expr {$c2 + 2 * $half + 0.4}]
    set c4 [expr {$c3 + $half + 0.66}]
    set c5 [expr {$c4 + 1.2}]
    foreach stage {1 2} c [list $c1 $c2] {
        nfet ${name}_n$stage $c 0.42 $l
        pfet ${name}_p$stage $c 2
        vss_strap [expr {$c - $d}] 0.42
        vdd_strap [expr {$c - 0.245}] 2
        vstrip [expr {$c + $d}] $nmos_bottom [expr {$join_y + 0.13}]
        hbar $join_y [expr {$c + 0.115}] [expr {$c + $d + 0.13}]
        vstrip [expr {$c + 0.245}] [expr {$join_y - 0.13}] $pmos_top
    }
    nfet ${name}_c $c3 0.42 $l
    vss_strap [expr {$c3 - $d}] 0.42
    vss_strap [expr {$c3 + $d}] 0.42
    set input [gate $c1 0.42 2 0.2 -1]
    gate $c2 0.42 2 0.2 -1
    gate $c3 0.42 0 0.2 -1
    hbar $gate_y [expr {$c1 + $d - 0.13}] [expr {$c2 - 0.3}]
    hbar $gate_y [expr {$c2 + $d - 0.13}] [expr {$c4 - 0.3}]

    foreach stage {1 2} c [list $c4 $c5] {
        nfet ${name}_bn$stage $c 0.42 0.15
        pfet ${name}_bp$stage $c 1
        vss_strap [expr {$c - 0.22}] 0.42
        vdd_strap [expr {$c - 0.245}] 1
        vstrip [expr {$c + 0.23}] $nmos_bottom $pmos_top
        gate $c 0.42 1 0.15 -1
    }
    hbar $gate_y [expr {$c4 + 0.1}] [expr {$c5 - 0.3}]
    pin $in $input $gate_y
    out_pin $out [expr {$c5 + 0.23}]
    return [expr {$c5 + 0.6}]
}

# placement
# each row is filled from x = 0 in the order given, gates abutting
proc place_row {number gates} {
    global origin base side row row_base row_side
    set row $number
    set base [dict get $row_base $number]
    set side [dict get $row_side $number]
    set origin 0.0
    foreach gate $gates {
        set origin [expr {$origin + [{*}$gate]}]
    }
    return $origin
}

set width1 [place_row 1 {
    {nor2 xin pd clk hold_request}
    {nor2 xset set run run_b}
    {nor2 xreset pd run_b run}
    {inverter xstop run stopped}
    {nand3 xa clk run p2_idle a_b}
    {inverter xab a_b a}
    {delay xd1 3.3 a a1}
    {delay xes 1.4 a a_short}
    {nor2 xesi a a_short early_stop}
    {inverter4 xedo early_stop early_drive}
    {nand3 xepb clk run a1 early_plate_b 6 2}
    {nor2 xed a a1 early_idle}
    {delay xd2 3.3 a1 a2}
}]




# row 2 runs from right to left
set width2 [place_row 2 {
    {nor2 xp2busy p2 p2_delayed p2_idle}
    {delay xp2d 3.3 p2 p2_delayed}
    {inverter xp2o p2_b p2}
    {nand3 xp2b run hold_request track_idle p2_b}
    {nor2 xtdbusy track_drive track_delayed track_idle}
    {nand2 xsetg hold_request track_idle set_b}
    {inverter xseti set_b set}
    {delay xtdd 4.3 track_drive track_delayed}
    {nand2 xtdo early_idle late_idle track_drive}
    {inverter xtpb a2 track_plate_b}
    {nor2 xtd a2 a3 late_idle}
    {delay xd3 3.3 a2 a3}
}]

set left -1.0
set right [expr {max($width1, $width2) + 1.0}]

# rails over their taps, and the shared n-well
# the taps stop short of the cell's ends so that the well encloses the n-tap
proc rail {tap y} {
    global left right
    rect $tap [expr {$left + 0.3}] [expr {$y - 0.145}] [expr {$right - 0.3}] [expr {$y + 0.145}]
    rect ${tap}cont [expr {$left + 0.5}] [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
    rect locali [expr {$left + 0.42}] [expr {$y - 0.085}] [expr {$right - 0.42}] [expr {$y + 0.085}]
    rect viali [expr {$left + 0.5}] [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
    rect metal1 $left [expr {$y - 0.24}] $right [expr {$y + 0.24}]
}
set vss_top [expr {2 * $rail_y}]
rail psubdiff 0.0
rail nsubdiff $rail_y
rail psubdiff $vss_top
rect nwell $left $well_bottom $right [expr {$vss_top - $well_bottom}]

# routing channels
# metal1 tracks below row 1 and above row 2, metal2 stubs from the pins, and
# metal2 feedthroughs over both rows for the nets that change rows, placed
# where neither row has a pin
set tracks [dict create \
    1 {clk 0 early_plate_b 0
       pd 1 p2_idle 1 a1 1 a2 1
       stopped 2 a_b 2 early_idle 2
       hold_request 3 a_short 3 early_stop 3 early_drive 3
       run 4
       run_b 5 a 5
       set 6} \
    2 {p2 0 track_idle 0 set_b 0 early_idle 0 a2 0
       p2_delayed 1 p2_b 1 track_delayed 1 late_idle 1
       p2_idle 2 hold_request 2 a3 2
       run 3 set 3 track_plate_b 3
       track_drive 4}]
set feedthroughs [dict create p2_idle 15.45 hold_request 15.9 run 16.35 set 28.6 early_idle 33.0 a2 60.0]
set edge_ports [dict create pd {1 left} clk {1 left} stopped {1 left} p2 {2 left} \
    early_drive {1 right} early_plate_b {1 right} track_drive {2 right} track_plate_b {2 right}]

proc track_y {number index} {
    global vss_top
    if {$number == 1} {
        return [expr {-0.8 - 0.5 * $index}]
    }
    return [expr {$vss_top + 0.8 + 0.5 * $index}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc stub {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
    via1 $x $y1
    via1 $x $y2
}

# both vss rails are joined past the end of the rows
set joint [expr {$right - 0.5}]

# feedthroughs clear of every other metal2 wire
set wires [list $joint {*}[dict values $feedthroughs]]
foreach entry $pins {
    lappend wires [lindex $entry 2]
}
dict for {net x} $feedthroughs {
    foreach other $wires {
        if {$other != $x && abs($other - $x) < 0.4} {
            error "feedthrough of $net at $x is $other from a metal2 wire"
        }
    }
}

stub $joint 0.0 $vss_top

# x of every via on each track
set spans [dict create]
foreach entry $pins {
    lassign $entry net number x y
    set y_track [track_y $number [dict get $tracks $number $net]]
    stub $x $y $y_track
    dict lappend spans "$number $net" $x
}
dict for {net x} $feedthroughs {
    stub $x [track_y 1 [dict get $tracks 1 $net]] [track_y 2 [dict get $tracks 2 $net]]
    dict lappend spans "1 $net" $x
    dict lappend spans "2 $net" $x
}
dict for {net place} $edge_ports {
    lassign $place number end
    dict lappend spans "$number $net" [expr {$end eq "left" ? $left + 0.15 : $right - 0.15}]
}

set used [dict create]
dict for {key xs} $spans {
    lassign $key number net
    set index [dict get $tracks $number $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set key "$number $index"
    if {[dict exists $used $key]} {
        foreach other [dict get $used $key] {
            lassign $other name o1 o2
            if {$x1 < $o2 + 0.14 && $o1 < $x2 + 0.14} {
                error "track $index of channel $number: $net overlaps $name"
            }
        }
    }
    dict lappend used $key [list $net $x1 $x2]
    set y [track_y $number $index]
    rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}


# ports, in the order of the schematic
# each edge port is a label on the cell-edge end of its net's track
proc edge_label {name net} {
    global edge_ports tracks left right
    lassign [dict get $edge_ports $net] number end
    set y [track_y $number [dict get $tracks $number $net]]
    set x [expr {$end eq "left" ? $left : $right - 0.3}]
    port_label $name metal1 $x [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
}
port_label vdd metal1 $left [expr {$rail_y - 0.24}] [expr {$left + 0.3}] [expr {$rail_y + 0.24}]
port_label vss metal1 $left -0.24 [expr {$left + 0.3}] 0.24
edge_label clk clk
edge_label pd pd
edge_label track_drive track_drive
edge_label track_plate_b track_plate_b
edge_label early_drive early_drive
edge_label early_plate_b early_plate_b
edge_label p2 p2
edge_label stopped stopped

select clear
gds write build/layout/clock_generator.gds
quit -noprompt
