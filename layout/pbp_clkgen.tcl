# pbp_clkgen layout

# start from an empty work folder, because load would reopen an old cell and paint over it
set root [pwd]
set outdir build/layout/pbp_clkgen
file delete -force $outdir
file mkdir $outdir
cd $outdir
snap internal
drc off

# paint helpers
source [file join $root layout paint.tcl]

# define the fingers
# Every device of the schematic has one finger, so each finger keeps the schematic's W and L.
set n42   [finger_cell sky130_fd_pr__nfet_01v8 0.42 0.15]
set n84   [finger_cell sky130_fd_pr__nfet_01v8 0.84 0.15]
set n42l1 [finger_cell sky130_fd_pr__nfet_01v8 0.42 1]
set p84   [finger_cell sky130_fd_pr__pfet_01v8_hvt 0.84 0.15]
set p168  [finger_cell sky130_fd_pr__pfet_01v8_hvt 1.68 0.15]
set p84l1 [finger_cell sky130_fd_pr__pfet_01v8_hvt 0.84 1]
set pl4   [finger_cell sky130_fd_pr__pfet_01v8 0.42 4]
set pl15  [finger_cell sky130_fd_pr__pfet_01v8 0.42 15]
set pc2   [finger_cell sky130_fd_pr__pfet_01v8 2 2]
set pc4   [finger_cell sky130_fd_pr__pfet_01v8 4 4]

# list the rows, each finger as {cell source gate drain body}
# The input logic sits at the bottom, the two delay chains above it and the output drivers
# on top, at the edge that faces the biquads.
set input_row [list \
    [list $n42 vss clk clk_b vss] [list $p84 vdd clk clk_b vdd] \
    [list $p84 vdd clk_en request1 vdd] [list $n42 vss clk_en nand_mid vss] \
    [list $n42 nand_mid clk_b request1 vss] [list $p84 vdd clk_b request1 vdd] \
    [list $p84 vdd request1 request2 vdd] [list $n42 vss request1 request2 vss]]

# list one delay chain, from the phase request to the busy signal that holds off the other phase
proc chain_row {k request other} {
    global n42 n42l1 p84 p84l1 pl4 pl15 pc2 pc4
    set on on$k; set slow slow$k; set ond ond$k; set guard guard$k
    set busy_other busy$other
    return [list \
        [list $p84 vdd $request nor${k}_mid vdd] [list $p84 nor${k}_mid $busy_other $on vdd] \
        [list $n42 vss $request $on vss] [list $n42 vss $busy_other $on vss] \
        [list $p84 vdd $on ${on}_b vdd] [list $n42 vss $on ${on}_b vss] \
        [list $pl4 vdd $on $slow vdd] [list $n42 vss $on $slow vss] [list $pc2 vdd $slow vdd vdd] \
        [list $p84l1 vdd $slow $ond vdd] [list $n42l1 vss $slow $ond vss] \
        [list $p84 vdd $ond ${ond}_b vdd] [list $n42 vss $ond ${ond}_b vss] \
        [list $pl15 vdd p${k}d $guard vdd] [list $n42 vss p${k}d $guard vss] [list $pc4 vdd $guard vdd vdd] \
        [list $p84l1 vdd $guard busy$k vdd] [list $n42l1 vss $guard busy$k vss]]
}
set chain1 [chain_row 1 request2 2]
set chain2 [chain_row 2 request1 1]

# list the drivers, each phase beside its inverse
proc driver_pair {phase in in_b} {
    global n84 p168
    return [list [list $n84 vss $in_b $phase vss] [list $p168 vdd $in_b $phase vdd] \
        [list $p168 vdd $in ${phase}_b vdd] [list $n84 vss $in ${phase}_b vss]]
}
set driver_row [concat [driver_pair p1 on1 on1_b] [driver_pair p1d ond1 ond1_b] \
    [driver_pair p2 on2 on2_b] [driver_pair p2d ond2 ond2_b]]
set rows [list $input_row $chain1 $chain2 $driver_row]

# find the nets that leave their row
set phases {p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b}
set ports [concat {vdd vss clk clk_en} $phases]
set row_count [dict create]
foreach row $rows {
    set seen [list]
    foreach f $row {
        foreach n [lrange $f 1 4] { if {$n ni $seen} { lappend seen $n } }
    }
    foreach n $seen { dict incr row_count $n }
}
set inputs {clk clk_en}
set trunk_nets [list]
dict for {n c} $row_count {
    if {($c > 1 || $n in $ports) && $n ni $inputs} { lappend trunk_nets $n }
}

# draw a row of fingers and its channel
# Every net of the row has one m3 track in the channel above it, and each pin a straight m2
# stub up to its track. The phases take the top tracks of the driver channel in pairs, with a
# vss shield track below each pair.
set tracks [dict create]
set shield_y [list]
proc draw_row {fingers ybase} {
    global tracks phases shield_y
    set x 0.0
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

    # order the tracks, the phases last in pairs
    set nets [list]
    foreach s $stubs {
        set n [lindex $s 0]
        if {$n ni $nets && $n ni $phases} { lappend nets $n }
    }
    foreach {n n_b} $phases {
        if {[lsearch -index 0 $stubs $n] >= 0} { lappend nets shield $n $n_b }
    }
    set y0 [expr {$top + 1.2}]
    set k 0
    foreach n $nets {
        set y [expr {$y0 + 0.8 * $k}]
        if {$n eq "shield"} { lappend shield_y $y } else { dict set track_y $n $y }
        incr k
    }
    foreach s $stubs {
        lassign $s n sx sy
        set yt [dict get $track_y $n]
        vwire m2 $sx $sy $yt 0.32
        via2 $sx $yt
        dict lappend tracks $n [list $sx $yt]
    }
    return [list $x [expr {$y0 + 0.8 * $k + 0.6}]]
}

# draw the rows from the bottom
load pbp_clkgen -silent
set y 1.0
set xmax 0.0
foreach row $rows {
    lassign [draw_row $row [expr {$y + 1.0}]] xend y
    set xmax [expr {max($xmax, $xend)}]
}
set ytop [expr {$y + 1.0}]

# place the trunks right of the rows, one m2 column for each net that leaves its row
# The supplies come first, the internal nets next and the phases last, each beside its inverse
# and each pair after a vss shield trunk.
set order {vss vdd}
foreach n [lsort $trunk_nets] {
    if {$n ni $order && $n ni $phases} { lappend order $n }
}
foreach {n n_b} $phases { lappend order shield $n $n_b }
set xtrunk0 [expr {$xmax + 2.0}]
set trunk_x [dict create]
set shield_x [list]
set k 0
foreach n $order {
    set x [expr {$xtrunk0 + 0.9 * $k}]
    if {$n eq "shield"} { lappend shield_x $x } else { dict set trunk_x $n $x }
    incr k
}
set xright [expr {$xtrunk0 + 0.9 * ($k - 1) + 1.0}]

# run every track to its trunk, or across its own pins for a net of one row
# The clock inputs reach only gates, so their tracks run the short way out to the left edge,
# where their pins lie, to keep the antenna ratio of metal 3 low.
set ys [dict create]
dict for {net pins} $tracks {
    set rows_y [dict create]
    foreach p $pins {
        lassign $p x y
        dict lappend rows_y $y $x
    }
    dict for {y xs} $rows_y {
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            hwire m3 [tcl::mathfunc::min {*}$xs] $xt $y 0.4
            via2 $xt $y
            dict lappend ys $net $y
        } elseif {$net in $inputs} {
            hwire m3 0.5 [tcl::mathfunc::max {*}$xs] $y 0.4
            dict set input_y $net $y
        } else {
            hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
        }
    }
}

# run the shield tracks from the left edge over every trunk, tied to vss and to each shield trunk
foreach y $shield_y {
    hwire m3 0.5 [lindex $shield_x end] $y 0.4
    via2 [dict get $trunk_x vss] $y
    dict lappend ys vss $y
    foreach x $shield_x { via2 $x $y }
}
foreach x $shield_x {
    vwire m2 $x [lindex $shield_y 0] $ytop 0.4
}

# draw the trunks
# The phases run on to the top edge, where the biquads take them, and the supplies end at
# their lowest track.
dict for {net list} $ys {
    set xt [dict get $trunk_x $net]
    set y2 [tcl::mathfunc::max {*}$list]
    if {$net in $phases} { set y2 $ytop }
    vwire m2 $xt [tcl::mathfunc::min {*}$list] $y2 0.4
}

# label the ports in the schematic's order
set k 1
foreach net {vdd vss clk clk_en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b} {
    if {$net in $inputs} {
        set yl [dict get $input_y $net]
        box [q 0.5] [q [expr {$yl - 0.2}]] [q 0.9] [q [expr {$yl + 0.2}]]
        label $net c metal3
        port make $k
        incr k
        continue
    }
    set xt [dict get $trunk_x $net]
    if {$net in $phases} { set yl [expr {$ytop - 0.2}] } else { set yl [tcl::mathfunc::min {*}[dict get $ys $net]] }
    box [q [expr {$xt - 0.2}]] [q [expr {$yl - 0.2}]] [q [expr {$xt + 0.2}]] [q [expr {$yl + 0.2}]]
    label $net c metal2
    port make $k
    incr k
}

# print the size
set width [expr {$xright}]
set height [expr {$ytop}]
puts [format "area pbp_clkgen %.1f um x %.1f um = %.0f um2" $width $height [expr {$width * $height}]]

save pbp_clkgen
gds write ../pbp_clkgen.gds
puts "pbp_clkgen written: [dict size $tracks] nets routed, [llength $order] trunks"
quit -noprompt
