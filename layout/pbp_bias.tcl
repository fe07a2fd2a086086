# pbp_bias layout

# start from an empty work folder, because load would reopen an old cell and paint over it
set root [pwd]
set outdir build/layout/pbp_bias
file delete -force $outdir
file mkdir $outdir
cd $outdir
snap internal
drc off

# paint helpers
source [file join $root layout paint.tcl]

# draw a row of fingers and its channel
# Every net of the row has one m3 track in the channel above it, and each pin a straight m2 stub up to its track.
set tracks [dict create]
set placed [list]
proc draw_row {fingers x0 ybase} {
    global tracks placed
    set x $x0
    set stubs [list]
    set top $ybase
    foreach f $fingers {
        lassign $f info device snet gnet dnet bnet
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        set cx [expr {$x + 1.0 - $rx1}]
        set cy [expr {$ybase - $ry1}]
        place [dict get $info name] $cx $cy
        lappend placed [list $device [expr {$cx + ($rx1 + $rx2) / 2.0}] [expr {$cy + ($ry1 + $ry2) / 2.0}]]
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

    # give every net one track, the supplies lowest
    set nets [list]
    foreach s $stubs { set n [lindex $s 0]; if {$n ni $nets} { lappend nets $n } }
    set nets [concat [lsearch -all -inline -regexp $nets {^(vss|vdd)$}] \
        [lsearch -all -inline -not -regexp $nets {^(vss|vdd)$}]]
    set y0 [expr {$top + 1.2}]
    set track_y [dict create]
    set k 0
    foreach n $nets {
        dict set track_y $n [expr {$y0 + 0.8 * $k}]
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

# define the fingers
# Each finger is as wide as one finger of the schematic (W/nf), because the kit's models are binned on the finger width.
set nmir [finger_cell sky130_fd_pr__nfet_01v8 1 4]
set pmir [finger_cell sky130_fd_pr__pfet_01v8 1 11]
set nlong [finger_cell sky130_fd_pr__nfet_01v8 0.5 16]
set plong [finger_cell sky130_fd_pr__pfet_01v8 0.5 16]
set npark [finger_cell sky130_fd_pr__nfet_01v8 0.42 0.5]
set ppark [finger_cell sky130_fd_pr__pfet_01v8 0.42 0.5]

# list the devices, each finger as {cell device source gate drain body}
set m1  [list $nmir M1 vss iref iref vss]
set m2  [list $nmir M2 vss iref vbp vss]
set m3  [list $pmir M3 vdd vbp vbp vdd]
set m4  [list $pmir M4 vdd vbp vbn vdd]
set m5  [list $nmir M5 vss vbn vbn vss]
set m6  [list $pmir M6 vdd vbp vbcn vdd]
set m7  [list $nlong M7 vbcn_mid vbcn vbcn vss]
set m8  [list $nlong M8 vss vbcn vbcn_mid vss]
set m9  [list $nmir M9 vss iref vbcp vss]
set m10 [list $plong M10 vdd vbcp vbcp vdd]
set m11 [list $ppark M11 vdd pd pd_b vdd]
set m12 [list $npark M12 vss pd pd_b vss]
set m13 [list $npark M13 vss pd iref vss]
set m14 [list $npark M14 vss pd vbn vss]
set m15 [list $npark M15 vss pd vbcn vss]
set m16 [list $ppark M16 vdd pd_b vbp vdd]
set m17 [list $ppark M17 vdd pd_b vbcp vdd]
set dn  [list $nmir dummy vss vss vss vss]
set dp  [list $pmir dummy vdd vdd vdd vdd]
set dnl [list $nlong dummy vss vss vss vss]
set dpl [list $plong dummy vdd vdd vdd vdd]

# lay out the rows, each park switch at the end of the row that holds the diode of its node
# The NMOS mirror from iref is one row in common centroid, M5 at both ends of it. The PMOS
# mirror from vbp spans two rows in which M4 and M6 swap places, so that M3, M4 and M6 share
# one centroid in both directions.
set rows [list \
    [list $dn $m5 $m2 $m9 $m2 $m1 $m2 $m9 $m2 $m5 $dn $m13 $m14] \
    [list $dnl $m8 $m7 $dnl $m15 $m12] \
    [list $dp $m3 $m4 $m6 $m3 $dp $m16] \
    [list $dp $m3 $m6 $m4 $m3 $dp] \
    [list $dpl $m10 $dpl $m17 $m11]]

load pbp_bias -silent
set y 0.0
set xmax 0.0
foreach row $rows {
    lassign [draw_row $row 0.0 [expr {$y + 1.0}]] xend y
    set xmax [expr {max($xmax, $xend)}]
}

# print the centroid of every matched device against the centre of its mirror
proc centroids {mirror devices} {
    global placed
    set xs [list]; set ys [list]
    foreach p $placed {
        lassign $p device x y
        if {$device in $devices} { lappend xs $x; lappend ys $y }
    }
    set xmid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set ymid [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    foreach device $devices {
        set sx 0.0; set sy 0.0; set n 0
        foreach p $placed {
            lassign $p d x y
            if {$d ne $device} { continue }
            set sx [expr {$sx + $x - $xmid}]
            set sy [expr {$sy + $y - $ymid}]
            incr n
        }
        set dx [expr {round(100.0 * $sx / $n) / 100.0 + 0.0}]
        set dy [expr {round(100.0 * $sy / $n) / 100.0 + 0.0}]
        puts [format "centroid %-6s %-4s %d fingers  dx %+.2f um  dy %+.2f um" $mirror $device $n $dx $dy]
    }
}
centroids nmirror {M1 M2 M9 M5}
centroids pmirror {M3 M4 M6}

# run every track on to its trunk, one m2 column for each net that leaves its row or is a port
set ports {vdd vss iref pd vbn vbcn vbp vbcp}
set trunk_nets [list]
foreach net [concat $ports [lsort [dict keys $tracks]]] {
    set rows_of [lsort -unique -real [lmap p [dict get $tracks $net] { lindex $p 1 }]]
    if {$net ni $trunk_nets && ($net in $ports || [llength $rows_of] > 1)} { lappend trunk_nets $net }
}
set xtrunk0 [expr {$xmax + 2.0}]
set trunk_x [dict create]
set k 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$xtrunk0 + 0.9 * $k}]
    incr k
}
set ys [dict create]
dict for {net pins} $tracks {
    set rows_of [dict create]
    foreach p $pins {
        lassign $p x y
        dict lappend rows_of $y $x
    }
    dict for {y xs} $rows_of {
        if {[dict exists $trunk_x $net]} {
            set xt [dict get $trunk_x $net]
            hwire m3 [tcl::mathfunc::min {*}$xs] $xt $y 0.4
            via2 $xt $y
            dict lappend ys $net $y
        } else {
            hwire m3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
        }
    }
}

# draw the trunks and label the ports at their tops
dict for {net list} $ys {
    set xt [dict get $trunk_x $net]
    vwire m2 $xt [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] 0.4
}
set k 1
foreach net $ports {
    set xt [dict get $trunk_x $net]
    set yl [tcl::mathfunc::max {*}[dict get $ys $net]]
    box [q [expr {$xt - 0.2}]] [q [expr {$yl - 0.2}]] [q [expr {$xt + 0.2}]] [q [expr {$yl + 0.2}]]
    label $net c metal2
    port make $k
    incr k
}

# report the size
select top cell
lassign [box values] bx1 by1 bx2 by2
set width [expr {[um $bx2] - [um $bx1]}]
set height [expr {[um $by2] - [um $by1]}]
puts [format "area pbp_bias %.1f um x %.1f um = %.0f um2" $width $height [expr {$width * $height}]]

save pbp_bias
gds write ../pbp_bias.gds
puts "pbp_bias written: [dict size $tracks] nets, [llength $placed] fingers"
quit -noprompt
