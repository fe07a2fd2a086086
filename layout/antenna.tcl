# pbp_biquad1 antenna check

# extract the written GDS in a folder of its own
set folder build/layout/antenna
file delete -force $folder
file mkdir $folder
cd $folder
gds read ../pbp_biquad1.gds
load pbp_biquad1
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
puts "pbp_biquad1 antenna errors: $count"
quit -noprompt
