# paint helpers shared by the layout scripts

# paint in um on the 5 nm grid
proc q {v} { return [expr {round($v * 200.0)}] }
proc um {v} { return [expr {$v / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}
proc clear {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    erase $layer
}
proc sq {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y} { sq m1 $x $y 0.32; sq m2 $x $y 0.32; sq via1 $x $y 0.26 }
proc via2 {x y} { sq m2 $x $y 0.38; sq m3 $x $y 0.4; sq via2 $x $y 0.28 }
proc via3 {x y} { sq m3 $x $y 0.5; sq m4 $x $y 0.5; sq via3 $x $y 0.32 }
proc via4 {x y} { sq m4 $x $y 1.18; sq m5 $x $y 1.6; sq via4 $x $y 1.18 }
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# read the boxes of a saved cell by layer
proc mag_rects {cell} {
    set rects [dict create]
    set layer ""
    set chan [open $cell.mag r]
    foreach line [split [read $chan] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [um $a] [um $b] [um $c] [um $d]]
        }
    }
    close $chan
    return $rects
}
proc bbox {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# draw one kit device into its own cell
set cells [dict create]
proc kit_cell {name device params} {
    global cells
    if {[dict exists $cells $name]} { return [dict get $cells $name] }
    load $name -silent
    box 0 0 0 0
    set p [sky130::${device}_defaults]
    foreach {k v} $params { dict set p $k $v }
    if {[info procs sky130::${device}_check] ne ""} { set p [sky130::${device}_check $p] }
    sky130::${device}_draw $p
    save $name
    set geometry [mag_rects $name]
    dict set cells $name $geometry
    return $geometry
}

# place a cell, mirrored in x when flip is -1
# Magic mirrors about the centre of the bounding box, which is the origin of every cell mirrored here.
proc place {cell x y {flip 1}} {
    box [q $x] [q $y] [q $x] [q $y]
    getcell $cell child 0 0 parent [q $x] [q $y]
    if {$flip < 0} { sideways }
    select clear
}

# find the pins of one transistor finger
# Source and drain leave on m1 under the guard ring and rise on m2 beside it, while the gate
# and the ring tap rise on m2 from the top.
proc finger_cell {model w l} {
    set name [string map {sky130_fd_pr__ "" . p} "${model}_w${w}_l${l}"]
    set g [kit_cell $name $model [list w $w l $l nf 1 guard 1 topc 1 botc 0]]
    set li [list]
    foreach layer {locali psubdiffcont nsubdiffcont} {
        if {[dict exists $g $layer]} { set li [concat $li [dict get $g $layer]] }
    }
    lassign [bbox $li] rx1 ry1 rx2 ry2
    set gate [list]; set source [list]; set drain [list]
    foreach r [dict get $g metal1] {
        lassign $r a b c d
        if {$b > $w / 2.0 - 0.01} { lappend gate $r } elseif {$c < 0} { lappend source $r } else { lappend drain $r }
    }
    set width [expr {$rx2 - $rx1 + 2.0}]
    return [dict create name $name ring [list $rx1 $ry1 $rx2 $ry2] gate [bbox $gate] \
        source [bbox $source] drain [bbox $drain] width $width]
}
