crashbackups stop
drc off

# GDS names the layout and OUT the extraction, without its .ext
gds read $env(GDS)
set tops [lsearch -all -inline -not -exact [cellname list topcells] (UNNAMED)]
if {[llength $tops] != 1} {
    puts "Error: [llength $tops] top cells in $env(GDS)"
    quit -noprompt
}

# Magic finds devices only where their layers share a cell.
load [lindex $tops 0]
select top cell
flatten flat_layout
load flat_layout
select top cell
extract no all
extract cell $env(OUT)
quit -noprompt
