# each analog port is placed on the die edge facing its macro pin, in line with
# it and on its layer, so that its route can be one straight wire and the p and
# n routes differ only as the macro's pins do
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set macro [$block findInst sampler_macro]
set frame [$macro getBBox]

foreach name {inp inn vcm outp outn} {
    lassign [lindex [[$macro findITerm $name] getGeometries] 0] layer rect
    set x [expr {([$rect xMin] + [$rect xMax]) / 2.0}]
    set y [expr {([$rect yMin] + [$rect yMax]) / 2.0}]
    set width [expr {double([$rect dx])}]
    set height [expr {double([$rect dy])}]

    # nearest edge of the macro
    set gaps [dict create \
        west [expr {$x - [$frame xMin]}] east [expr {[$frame xMax] - $x}] \
        south [expr {$y - [$frame yMin]}] north [expr {[$frame yMax] - $y}]]
    set side [lindex [lsort -real -stride 2 -index 1 $gaps] 0]
    switch $side {
        west { set x [$die xMin]; set size [list 0.8 [expr {$height / $dbu}]] }
        east { set x [$die xMax]; set size [list 0.8 [expr {$height / $dbu}]] }
        south { set y [$die yMin]; set size [list [expr {$width / $dbu}] 0.8] }
        north { set y [$die yMax]; set size [list [expr {$width / $dbu}] 0.8] }
    }
    place_pin -pin_name $name -layer [$layer getName] -location [list [expr {$x / $dbu}] [expr {$y / $dbu}]] \
        -pin_size $size -force_to_die_boundary
}
