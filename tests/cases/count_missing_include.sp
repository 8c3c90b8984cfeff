count: a deck whose cells file is missing
.include no_such_cells.spice
Xa vdd 0 in out buffer
.end
