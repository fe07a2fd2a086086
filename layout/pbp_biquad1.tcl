# pbp_biquad1 layout

# start from an empty output folder, because load would reopen an old cell and paint over it
set outdir build/layout
file delete -force $outdir
file mkdir $outdir
cd $outdir
snap internal
drc off

# paint in um on the 5 nm grid
proc q {v} { return [expr {round($v * 200.0)}] }
proc um {v} { return [expr {$v / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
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

# draw a row of fingers and its channel
# Every net of the row has one m3 track in the channel above it, and each pin a straight m2 stub up to its track.
set tracks [dict create]
set summing {a_vg b_vg cf_r b_r}
proc track_add {net x y} {
    global tracks
    dict lappend tracks $net [list $x $y]
}
proc draw_row {fingers x0 ybase} {
    global summing
    set x $x0
    set stubs [list]
    set top $ybase
    foreach f $fingers {
        lassign $f info snet gnet dnet bnet
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        set cx [expr {$x + 1.0 - $rx1}]
        set cy [expr {$ybase - $ry1}]
        place [dict get $info name] $cx $cy
        set top [expr {max($top, $cy + $ry2)}]
        # lead source and drain out under the ring
        set yj [expr {$ybase - 0.5}]
        foreach {pin net side} [list source $snet -1 drain $dnet 1] {
            lassign [dict get $info $pin] a b c d
            set px [expr {$cx + ($a + $c) / 2.0}]
            set sx [expr {$side < 0 ? $cx + $rx1 - 0.5 : $cx + $rx2 + 0.5}]
            vwire m1 $px $yj [expr {$cy + $b}] 0.23
            if {$side < 0} {
                rect m1 [expr {$sx - 0.16}] [expr {$yj - 0.16}] $px [expr {$yj + 0.16}]
            } else {
                rect m1 $px [expr {$yj - 0.16}] [expr {$sx + 0.16}] [expr {$yj + 0.16}]
            }
            via1 $sx $yj
            lappend stubs [list $net $sx $yj]
        }
        # widen the gate pad upwards for its via
        lassign [dict get $info gate] a b c d
        set gx [expr {$cx + ($a + $c) / 2.0}]
        set gy [expr {$cy + $b + 0.16}]
        rect m1 [expr {$gx - 0.16}] [expr {$cy + $b}] [expr {$gx + 0.16}] [expr {$gy + 0.16}]
        via1 $gx $gy
        lappend stubs [list $gnet $gx $gy]
        # tap the ring at its top left
        set tx [expr {$cx + $rx1 + 0.3}]
        set ty [expr {$cy + $ry2 - 0.085}]
        sq mcon $tx $ty 0.17
        via1 $tx $ty
        lappend stubs [list $bnet $tx $ty]
        set x [expr {$x + [dict get $info width]}]
    }
    # order the tracks
    # The summing nets take the top tracks above the vss track, away from every output, input and clock track.
    set nets [list]
    foreach s $stubs { set n [lindex $s 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set rest [list]; set upper [list]
    foreach n $nets {
        if {$n in $summing} { lappend upper $n } elseif {$n ne "vss"} { lappend rest $n }
    }
    set nets [concat $rest vss $upper]
    set y0 [expr {$top + 1.2}]
    set track_y [dict create]
    set k 0
    foreach n $nets { dict set track_y $n [expr {$y0 + 0.8 * $k}]; incr k }
    foreach s $stubs {
        lassign $s n sx sy
        set yt [dict get $track_y $n]
        vwire m2 $sx $sy $yt 0.32
        via2 $sx $yt
        track_add $n $sx $yt
    }
    return [list $x [expr {$y0 + 0.8 * $k + 0.6}]]
}

# run every track on to its trunk, one m2 column for each net
proc draw_tracks {xtrunk0} {
    global tracks trunk_x summing
    set trunk_x [dict create]
    set k 0
    set order [concat vss $summing vcm vdd]
    foreach net [lsort [dict keys $tracks]] { if {$net ni $order} { lappend order $net } }
    foreach net $order {
        dict set trunk_x $net [expr {$xtrunk0 + 0.9 * $k}]
        incr k
    }
    set ys [dict create]
    foreach net [dict keys $tracks] {
        set xt [dict get $trunk_x $net]
        set rows [dict create]
        foreach p [dict get $tracks $net] {
            lassign $p x y
            dict lappend rows $y $x
        }
        dict for {y xs} $rows {
            hwire m3 [tcl::mathfunc::min {*}$xs] $xt $y 0.4
            via2 $xt $y
            dict lappend ys $net $y
        }
    }
    return $ys
}

# define the fingers
# Each finger is as wide as one finger of the schematic (W/nf), because the kit's models are
# binned on the finger width: a 5 um finger of the 11 um long current source conducts less than
# half the current of five 1 um fingers.
set nin  [finger_cell sky130_fd_pr__nfet_01v8_lvt 5 2]
set ntl  [finger_cell sky130_fd_pr__nfet_01v8 1 4]
set pcs  [finger_cell sky130_fd_pr__pfet_01v8 1 11]
set pcas [finger_cell sky130_fd_pr__pfet_01v8 2 1]
set ncas [finger_cell sky130_fd_pr__nfet_01v8 2 1]
set nmir [finger_cell sky130_fd_pr__nfet_01v8_lvt 2 16]
set npd  [finger_cell sky130_fd_pr__nfet_01v8 0.42 0.5]
set nsw  [finger_cell sky130_fd_pr__nfet_01v8 1 0.15]
set psw  [finger_cell sky130_fd_pr__pfet_01v8 2 0.15]
set unit [kit_cell mim_unit sky130_fd_pr__cap_mim_m3_1 {w 4 l 4}]
set comp [kit_cell mim_comp sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}]

# list the n-channel and p-channel rows of one OTA, each finger as {cell source gate drain body}
# The input pair is interdigitated between dummies with the tail source split on either side,
# the current sources M4 and M5 alternate ABBA between dummies, and the mirror M10 and M11
# sits between dummies.
proc ota_rows {p inn out} {
    global nin ntl pcs pcas ncas nmir npd
    set fa ${p}_fa; set fb ${p}_fb; set tail ${p}_tail; set mir ${p}_mirror
    set na ${p}_na; set nb ${p}_nb
    set m1 [list $nin $tail vcm $fa vss]
    set m2 [list $nin $tail $inn $fb vss]
    set m3 [list $ntl vss vbn $tail vss]
    set m4 [list $pcs vdd vbp $fa vdd]
    set m5 [list $pcs vdd vbp $fb vdd]
    set dn [list $nin vss vss vss vss]
    set dm [list $nmir vss vss vss vss]
    set dp [list $pcs vdd vdd vdd vdd]
    set tails [lrepeat 5 $m3]
    set n_row [concat $tails [list $dn $m1 $m2 $m2 $m1 $m1 $m2 $m2 $m1 $dn] $tails \
        [list [list $ncas $na vbcn $mir vss] [list $ncas $nb vbcn $out vss] \
        $dm [list $nmir vss $mir $na vss] [list $nmir vss $mir $nb vss] $dm \
        [list $npd vss pd $out vss]]]
    set p_row [concat [list $dp] [lrepeat 5 $m4 $m5 $m5 $m4] [list $dp \
        [list $pcas $fa vbcp $mir vdd] [list $pcas $fb vbcp $out vdd]]]
    return [list $n_row $p_row]
}

# list the switch row, each gate as its n and p finger
set switches {
    {cf_l out p1d p1d_b} {cf_l vcm p2d p2d_b} {cf_r a_vg p1 p1_b} {cf_r vcm p2 p2_b}
    {b_r vcm p1 p1_b} {b_r b_vg p2 p2_b} {cc_l va p1d p1d_b} {cc_l vcm p2d p2d_b}
    {ci_l in p1d p1d_b} {ci_l vcm p2d p2d_b} {cq_l vcm p1d p1d_b} {cq_l out p2d p2d_b}
    {a_vg va rst rst_b} {b_vg out rst rst_b}
}
set switch_row [list]
foreach s $switches {
    lassign $s a b ctl ctlb
    lappend switch_row [list $nsw $b $ctl $a vss] [list $psw $a $ctlb $b vdd]
}

# draw the transistor rows
# The rows sit between the bottom and the top buses of the array, so that no track meets a bus.
set bus_pitch 1.8
set top_buses {a_vg b_vg cf_r b_r}
set bottom_buses {vss va out cf_l cc_l ci_l cq_l}
set ay0 [expr {[llength $bottom_buses] * $bus_pitch + 7.0}]

load pbp_biquad1 -silent
set y [expr {$ay0 + 1.0}]
set xmax 0.0
foreach row [concat [list $switch_row] [ota_rows ota_a a_vg va] [ota_rows ota_b b_vg out]] {
    lassign [draw_row $row 0.0 [expr {$y + 1.0}]] xend y
    set xmax [expr {max($xmax, $xend)}]
}
set xtrunk0 [expr {$xmax + 2.0}]
set ys [draw_tracks $xtrunk0]
set xtrunk_end [expr {$xtrunk0 + 0.9 * [dict size $trunk_x]}]

# plan the capacitor array
# Each column holds one capacitor. The columns of a capacitor lie in pairs about the centre
# column, and the units of a part-filled column sit in the rows turned by 180 degrees from its
# partner's, so every centroid lies within 1.4 um of the centre. CB and CA alternate outwards.
set pitch_x 7.9
set pitch_y 5.8
set rows 19
# name, top plate, bottom plate, units on the left and on the right of the centre
set caps {
    CI {b_r ci_l}  CQ {b_r cq_l}  CF {cf_r cf_l}  CC {b_r cc_l}
    CA {a_vg va}   CB {b_vg out}
}
set side {
    {CQ 3 3} {CF 13 12} {CC 17 17}
    {CB 19 19} {CA 16 16} {CB 19 19} {CA 16 16} {CB 19 19} {CA 16 16}
    {CB 19 19} {CA 16 16} {CB 19 19} {CA 16 16} {CB 13 12}
}
set ncol [expr {2 * [llength $side] + 1}]
set center [llength $side]
set columns [dict create $center [list CI 19]]
set k 1
foreach s $side {
    lassign $s cap left right
    dict set columns [expr {$center - $k}] [list $cap $left]
    dict set columns [expr {$center + $k}] [list $cap $right]
    incr k
}

# measure the unit about its origin
set m4 [dict get $unit metal4]
set top_plate [bbox [lrange [lsort -real -index 0 -increasing $m4] 0 3]]
set m3box [bbox [dict get $unit metal3]]

set ax0 [expr {$xtrunk_end + 12.0}]
proc unit_xy {col row} {
    global ax0 ay0 pitch_x pitch_y
    return [list [expr {$ax0 + ($col + 1) * $pitch_x}] [expr {$ay0 + ($row + 1) * $pitch_y}]]
}

# mirror every other column
# Neighbouring columns then face each other with their top plates or with their bottom plates,
# so a summing node never runs beside the other integrator's output.
proc flip {col} { return [expr {$col % 2 == 0 ? 1 : -1}] }
proc at {col x dx} { return [expr {$x + [flip $col] * $dx}] }

# fill the places, rows -1 and 19 and columns -1 and 29 being the ring
set cell_of [dict create]
for {set c -1} {$c <= $ncol} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} { dict set cell_of $c,$r dummy }
}
dict for {c spec} $columns {
    lassign $spec cap n
    set r0 [expr {($rows - $n) / 2}]
    if {$c > $center} { set r0 [expr {$rows - $n - $r0}] }
    for {set r $r0} {$r < $r0 + $n} {incr r} { dict set cell_of $c,$r $cap }
}

# place the units
for {set c -1} {$c <= $ncol} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        lassign [unit_xy $c $r] x y
        place mim_unit $x $y [flip $c]
    }
}

# short both plates of every dummy on m4 and join it to its dummy neighbours
set tx1 [lindex $top_plate 0]; set tx2 [lindex $top_plate 2]
set strip_x1 [expr {$tx1 + 0.5}]; set strip_x2 [expr {$strip_x1 + 2.5}]
set bx1 1.73; set bx2 [lindex $m3box 2]
for {set c -1} {$c <= $ncol} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        if {[dict get $cell_of $c,$r] ne "dummy"} { continue }
        lassign [unit_xy $c $r] x y
        rect m4 [at $c $x [expr {$tx2 - 0.1}]] [expr {$y - 0.8}] [at $c $x 2.5] [expr {$y + 0.8}]
        if {$c < $ncol && [dict get $cell_of [expr {$c + 1}],$r] eq "dummy"} {
            rect m4 [expr {$x + 2.0}] [expr {$y - 0.8}] [expr {$x + $pitch_x - 2.0}] [expr {$y + 0.8}]
        }
        if {$r < $rows && [dict get $cell_of $c,[expr {$r + 1}]] eq "dummy"} {
            rect m4 [at $c $x $strip_x1] [expr {$y}] [at $c $x $strip_x2] [expr {$y + $pitch_y}]
        }
    }
}

# draw the buses
# The compensation capacitors sit under the core, so the buses of their nets run on to them.
set xa_right [expr {$ax0 + ($ncol + 1.5) * $pitch_x}]
set xa_left [dict create va 0.0 out 0.0 vss 0.0]
set bus_y [dict create]
set k 0
foreach net $bottom_buses {
    dict set bus_y $net [expr {$ay0 - 0.5 * $pitch_y - 3.0 - $k * $bus_pitch}]
    incr k
}
set ytop [expr {$ay0 + ($rows + 1.5) * $pitch_y + 3.0}]
set k 0
foreach net $top_buses {
    dict set bus_y $net [expr {$ytop + $k * $bus_pitch}]
    incr k
}
dict for {net y} $bus_y {
    set x1 [dict get $trunk_x $net]
    if {[dict exists $xa_left $net]} { set x1 [dict get $xa_left $net] }
    hwire m4 $x1 $xa_right $y 1.4
    via3 [dict get $trunk_x $net] $y
    via2 [dict get $trunk_x $net] $y
    dict lappend ys $net $y
}

# tie the ring to vss at both bottom corners
foreach c [list -1 $ncol] {
    lassign [unit_xy $c -1] x y
    rect m4 [at $c $x $strip_x1] [expr {[dict get $bus_y vss] - 0.7}] [at $c $x $strip_x2] $y
}

# join each column's top plates and bottom plates on m4 and lead them out on m5 to their buses
dict for {c spec} $columns {
    lassign $spec cap n
    lassign [dict get $caps $cap] top bottom
    set used [list]
    for {set r 0} {$r < $rows} {incr r} { if {[dict get $cell_of $c,$r] eq $cap} { lappend used $r } }
    set rlo [lindex $used 0]; set rhi [lindex $used end]
    lassign [unit_xy $c $rlo] x ylo
    lassign [unit_xy $c $rhi] x yhi
    set ygap [expr {$yhi + 0.5 * $pitch_y}]
    rect m4 [at $c $x $strip_x1] $ylo [at $c $x $strip_x2] [expr {$ygap + 0.59}]
    rect m4 [at $c $x $bx1] [expr {$ylo - 2.14}] [at $c $x $bx2] [expr {$yhi + 2.14}]
    set xt [at $c $x [expr {$tx1 + 1.45}]]
    via4 $xt $ygap
    vwire m5 $xt $ygap [dict get $bus_y $top] 1.6
    via4 $xt [dict get $bus_y $top]
    set xb [at $c $x [expr {($bx1 + $bx2) / 2.0}]]
    via4 $xb $ylo
    vwire m5 $xb $ylo [dict get $bus_y $bottom] 1.6
    via4 $xb [dict get $bus_y $bottom]
}

# place the compensation capacitors under the core, top plate to the OTA output
lassign [bbox [dict get $comp metal3]] kx1 ky1 kx2 ky2
set cm4 [lsort -real -index 0 -increasing [dict get $comp metal4]]
set ktop [bbox [lrange $cm4 0 3]]
set ybus_low [dict get $bus_y [lindex $bottom_buses end]]
set k 0
foreach net {va out} {
    set x [expr {2.0 - $kx1 + $k * ($kx2 - $kx1 + 6.0)}]
    set y [expr {$ybus_low - 6.0 - $ky2}]
    place mim_comp $x $y
    # lead the top plate out past the bottom plate
    set xt [expr {$x + [lindex $ktop 0] + 1.5}]
    rect m4 [expr {$xt - 0.8}] [expr {$y + [lindex $ktop 3] - 0.5}] [expr {$xt + 0.8}] [expr {$y + $ky2 + 1.5}]
    via4 $xt [expr {$y + $ky2 + 1.0}]
    vwire m5 $xt [expr {$y + $ky2 + 1.0}] [dict get $bus_y $net] 1.6
    via4 $xt [dict get $bus_y $net]
    # widen the bottom-plate contact for its via
    set xb [expr {$x + $kx2 - 0.59}]
    rect m4 [expr {$xb - 0.59}] [expr {$y - 2.0}] [expr {$xb + 0.59}] [expr {$y + 2.0}]
    via4 $xb $y
    vwire m5 $xb $y [dict get $bus_y vss] 1.6
    via4 $xb [dict get $bus_y vss]
    incr k
}

# draw the trunks and label the ports on them
dict for {net list} $ys {
    set xt [dict get $trunk_x $net]
    vwire m2 $xt [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] 0.4
}
set ports {vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp}
set k 1
foreach net $ports {
    set xt [dict get $trunk_x $net]
    set yl [tcl::mathfunc::max {*}[dict get $ys $net]]
    box [q [expr {$xt - 0.2}]] [q [expr {$yl - 0.2}]] [q [expr {$xt + 0.2}]] [q [expr {$yl + 0.2}]]
    label $net c metal2
    port make $k
    incr k
}

save pbp_biquad1
gds write pbp_biquad1.gds
puts "pbp_biquad1 written: [llength [dict keys $tracks]] nets routed, $ncol capacitor columns"
quit -noprompt
