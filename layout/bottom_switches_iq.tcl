load bottom_switches_iq -silent
units microns
snap internal

source [file join [file dirname [info script]] paint.tcl]

# row a b b a repeated four times
# outp faces outn at each a-b boundary and vcm takes the two outer columns and both
# columns of every a-a and b-b boundary, so the two outputs have the same neighbours
set names [list a1 b1 b2 a2 a3 b3 b4 a4 a5 b5 b6 a6 a7 b7 b8 a8]
set centers [list -12 -10.4 -8.8 -7.2 -5.6 -4 -2.4 -0.8 0.8 2.4 4 5.6 7.2 8.8 10.4 12]
set columns [dict create a1 {vcm outp} b1 {outn vcm} b2 {vcm outn} a2 {outp vcm} \
    a3 {vcm outp} b3 {outn vcm} b4 {vcm outn} a4 {outp vcm} \
    a5 {vcm outp} b5 {outn vcm} b6 {vcm outn} a6 {outp vcm} \
    a7 {vcm outp} b7 {outn vcm} b8 {vcm outn} a8 {outp vcm}]
switch_row bottom_switches_iq $names $centers $columns

select top cell
gds write build/layout/bottom_switches_iq.gds
quit -noprompt
