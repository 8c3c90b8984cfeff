count: an instance of a subcircuit that no file defines
.include count_cells.spice
Xa vdd 0 in out buffer
Xb vdd 0 out end schmitt
.end
