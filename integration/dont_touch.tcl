# runs before the floorplan's buffer removal and repair, so that no step of
# the flow sizes, buffers or splits an analog net
set_dont_touch [get_nets {inp inn vcm outp outn}]
