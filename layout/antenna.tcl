# Run from a scratch folder, with LAYOUT naming the GDS:
# LAYOUT=build/layout/CELL.gds magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/antenna.tcl

set gds $env(LAYOUT)
set cell [file rootname [file tail $gds]]
gds read $gds
load $cell
select top cell
extract do local
extract all

# Extraction leaves its own notes in the feedback list (every antenna diode cell gives
# "Could not determine device boundary"), so they are counted apart and cleared.
puts "extraction notes: [feedback count]"
feedback clear

antennacheck
set count [feedback count]
for {set i 1} {$i <= $count} {incr i} { feedback find $i }
puts "antenna violations: $count"
quit -noprompt
