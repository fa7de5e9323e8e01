# painting and port labels shared by the layout scripts of the hold capacitors
# and the input switches; coordinates in microns

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}
