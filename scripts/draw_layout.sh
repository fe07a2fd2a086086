#!/bin/sh
# draw one cell in Magic, then run Magic's antenna check on its GDS
# The sign-off runs no antenna rules, so the GDS is removed unless Magic's check finds nothing.
cell=$1
script=$2
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
log=build/layout/$cell.log
mkdir -p build/layout
rm -f build/layout/$cell.gds

# draw the cell
echo "layout: drawing $cell with $script"
CELL=$cell magic -dnull -noconsole -rcfile "$rc" "$script" < /dev/null > "$log" 2>&1
if ! grep -q "^$cell written" "$log" || ! test -s build/layout/$cell.gds; then
    tail -20 "$log"
    echo "layout: Magic did not finish $cell ($log)"
    exit 1
fi

# show the figures that the script prints; a biquad must print its centroids
grep -E "^(centroid|coupling|area|match) " "$log"
case $cell in
pbp_biquad*)
    if ! grep -q "^centroid" "$log"; then
        rm -f build/layout/$cell.gds
        echo "layout: $cell printed no centroids ($log)"
        exit 1
    fi;;
esac

# check the antennas
CELL=$cell magic -dnull -noconsole -rcfile "$rc" layout/antenna.tcl < /dev/null > build/layout/$cell.antenna.log 2>&1
grep "^antenna error" build/layout/$cell.antenna.log | head -20
if ! grep -q "^$cell antenna errors: 0$" build/layout/$cell.antenna.log; then
    grep "antenna errors:" build/layout/$cell.antenna.log
    rm -f build/layout/$cell.gds
    echo "layout: Magic's antenna check failed on $cell (build/layout/$cell.antenna.log)"
    exit 1
fi
echo "layout: $cell antenna errors: 0"
