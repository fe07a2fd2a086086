# antenna check of one drawn cell

# extract the written GDS in a folder of its own
set cell $env(CELL)
set folder build/layout/$cell.antenna
file delete -force $folder
file mkdir $folder
cd $folder
gds read ../$cell.gds
load $cell
select top cell
extract do local
extract no all
extract all

# run the kit's antenna rules and list where every error lies
antennacheck
set count [feedback count]
for {set i 1} {$i <= $count} {incr i} {
    feedback find $i
    set where [lmap v [box values] { format %.2f [expr {$v / 200.0}] }]
    puts "antenna error at $where um"
}
puts "$cell antenna errors: $count"
quit -noprompt
