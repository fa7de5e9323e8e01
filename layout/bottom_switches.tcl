load bottom_switches -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# row a b b a
# outp faces outn at each a-b boundary and vcm takes the outer and middle columns,
# so the two outputs have the same neighbours
set names [list a_left b_left b_right a_right]
set centers [list -2.4 -0.8 0.8 2.4]
set columns [dict create a_left {vcm outp} b_left {outn vcm} b_right {vcm outn} a_right {outp vcm}]
switch_row bottom_switches $names $centers $columns

select top cell
gds write build/layout/bottom_switches.gds
quit -noprompt
