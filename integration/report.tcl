read_db $::env(ROUTED_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set out [open $::env(INTEGRATION_REPORT) w]

proc um {value} {
    return [format %.3f [expr {double($value) / $::dbu}]]
}

proc box {rect} {
    return "[um [$rect xMin]] [um [$rect yMin]] [um [$rect xMax]] [um [$rect yMax]]"
}

proc net_name {object} {
    set net [$object getNet]
    if {$net eq "NULL"} {
        return "-"
    }
    return [$net getName]
}

# macro
set macros {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $::env(MACRO_MASTER)} {
        lappend macros $inst
    }
}
if {[llength $macros] != 1} {
    error "found [llength $macros] instances of $::env(MACRO_MASTER)"
}
set macro [lindex $macros 0]
lassign [$macro getLocation] x y
puts $out "macro [$macro getName] [[$macro getMaster] getName] [um $x] [um $y] [$macro getOrient] [$macro getPlacementStatus]"

# pins of the macro
set nets {}
foreach iterm [$macro getITerms] {
    set kind [expr {[$iterm getSigType] in {POWER GROUND} ? "supply" : "pin"}]
    set name [[$iterm getMTerm] getName]
    foreach shape [$iterm getGeometries] {
        lassign $shape layer rect
        puts $out "$kind $name [net_name $iterm] [$layer getName] [box $rect]"
    }
    if {$kind eq "pin" && [$iterm getNet] ne "NULL"} {
        lappend nets [$iterm getNet]
    }
}

# grid vias over the macro
set frame [$macro getBBox]
foreach net [$block getNets] {
    if {[$net getSigType] ni {POWER GROUND}} {
        continue
    }
    foreach swire [$net getSWires] {
        foreach sbox [$swire getWires] {
            if {![$sbox isVia]} {
                continue
            }
            if {[$sbox xMax] < [$frame xMin] || [$sbox xMin] > [$frame xMax]
                || [$sbox yMax] < [$frame yMin] || [$sbox yMin] > [$frame yMax]} {
                continue
            }
            set via [$sbox getTechVia]
            if {$via eq "NULL"} {
                set via [$sbox getBlockVia]
            }
            puts $out "grid_via [$net getName] [[$via getBottomLayer] getName] [[$via getTopLayer] getName] [box $sbox]"
        }
    }
}

# nets of the top-level ports
foreach bterm [$block getBTerms] {
    if {[$bterm getNet] ne "NULL" && [[$bterm getNet] getSigType] ni {POWER GROUND}} {
        lappend nets [$bterm getNet]
    }
}

# wiring of each net
proc cuts {via} {
    set count 0
    set cut "-"
    foreach shape [$via getBoxes] {
        set layer [$shape getTechLayer]
        if {$layer ne "NULL" && [$layer getType] eq "CUT"} {
            incr count
            set cut [$layer getName]
        }
    }
    return "$cut $count"
}

set done {}
foreach net $nets {
    set name [$net getName]
    if {$name in $done} {
        continue
    }
    lappend done $name
    puts $out "net $name [$net isDoNotTouch]"
    foreach iterm [$net getITerms] {
        set inst [$iterm getInst]
        puts $out "terminal $name [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName]"
    }
    foreach bterm [$net getBTerms] {
        foreach bpin [$bterm getBPins] {
            foreach shape [$bpin getBoxes] {
                puts $out "port $name [$bterm getName] [[$shape getTechLayer] getName] [box $shape]"
            }
        }
    }

    set wire [$net getWire]
    if {$wire eq "NULL"} {
        continue
    }
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set layer ""
    set width 0
    set last ""
    while {1} {
        set op [$decoder next]
        if {$op == $odb::dbWireDecoder_END_DECODE} {
            break
        }
        if {$op in [list $odb::dbWireDecoder_PATH $odb::dbWireDecoder_JUNCTION $odb::dbWireDecoder_SHORT]} {
            set layer [$decoder getLayer]
            set width [$layer getWidth]
            set last ""
        } elseif {$op == $odb::dbWireDecoder_RULE} {
            set width [[$decoder getRule] getWidth]
        } elseif {$op in [list $odb::dbWireDecoder_POINT $odb::dbWireDecoder_POINT_EXT]} {
            set point [$decoder getPoint]
            if {$last ne "" && $last ne $point} {
                lassign $last x1 y1
                lassign $point x2 y2
                puts $out "segment $name [$layer getName] [um $x1] [um $y1] [um $x2] [um $y2] [um $width]"
            }
            set last $point
        } elseif {$op in [list $odb::dbWireDecoder_VIA $odb::dbWireDecoder_TECH_VIA]} {
            # the path goes on from the via on its other layer
            set via [expr {$op == $odb::dbWireDecoder_VIA ? [$decoder getVia] : [$decoder getTechVia]}]
            set bottom [$via getBottomLayer]
            set top [$via getTopLayer]
            lassign $last x y
            puts $out "via $name [$via getName] [$bottom getName] [$top getName] [cuts $via] [um $x] [um $y]"
            set layer [expr {[$layer getName] eq [$bottom getName] ? $top : $bottom}]
            set width [$layer getWidth]
        }
    }
}

puts $out "end"
close $out
