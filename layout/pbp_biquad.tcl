# pbp_biquad1 and pbp_biquad2 layout

# start from an empty work folder, because load would reopen an old cell and paint over it
set root [pwd]
set cell $env(CELL)
if {![regexp {^pbp_biquad([12])$} $cell -> biquad]} { error "no biquad named $cell" }
set outdir build/layout/$cell
file delete -force $outdir
file mkdir $outdir
cd $outdir
snap internal
drc off

# paint helpers
source [file join $root layout paint.tcl]

# read the parts of this biquad's array from the planner's netlist
# Each part (a fixed part or a bank) is named by its instances, XCA_B1_001 being a unit of CA_B1,
# and its plates are the first two nodes, top plate first. The array's ports are renamed to the
# biquad's nets as its schematic joins them.
proc read_parts {path subckt} {
    set rename {a_out va b_out out}
    set chan [open $path r]
    set lines [split [read $chan] "\n"]
    close $chan
    set parts [dict create]
    set counts [dict create]
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq $subckt}]; continue }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {!$inside || ![regexp {^X(.+)_\d+$} [lindex $words 0] -> part]} { continue }
        set plates [lmap net [lrange $words 1 2] { expr {[dict exists $rename $net] ? [dict get $rename $net] : $net} }]
        if {[dict exists $parts $part] && [dict get $parts $part] ne $plates} {
            error "$subckt: units of $part on different plates"
        }
        dict set parts $part $plates
        dict incr counts $part
    }
    if {![dict size $parts]} { error "$subckt not found in $path" }
    return [list $parts $counts]
}
lassign [read_parts [file join $root cells pbp_caps.spice] pbp_caps$biquad] parts counts
set has_ci_bank [dict exists $parts CI_B2]

# draw a row of fingers and its channel
# Every net of the row has one m3 track in the channel above it, and each pin a straight m2 stub up to its track.
set tracks [dict create]
set shield_tracks [list]
# list the summing nets in the order of their buses above the array, from the bottom
# Their trunks run in the reverse order and their channel tracks in the same order, so that no
# summing bus or track crosses the trunk of another summing net.
set summing {b_r b_vg a_vg cf_r ca_b2 ca_b3 cb_b2 cb_b3 ca_b1 cb_b1}
proc track_add {net x y} {
    global tracks
    dict lappend tracks $net [list $x $y]
}
set leg_guards [dict create]
set long_guards [list]
proc draw_row {fingers x0 ybase} {
    global summing shield_tracks leg_guards long_guards switch_cells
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
        # tap the ring at its top left, and a switch finger at its top right as well
        # The second tap puts a static stub between the gate stub and each side's stub, so that
        # a phase meets the summing pin the same way from the n and the p finger.
        set ty [expr {$cy + $ry2 - 0.085}]
        set taps [list [expr {$cx + $rx1 + 0.3}]]
        if {[dict get $info name] in $switch_cells} { lappend taps [expr {$cx + $rx2 - 0.3}] }
        foreach tx $taps {
            sq mcon $tx $ty 0.17
            via1 $tx $ty
            lappend stubs [list $bnet $tx $ty]
        }
        set x [expr {$x + [dict get $info width]}]
    }
    # order the tracks
    # The summing nets and the bank plates that join them take the top tracks above the vss track,
    # away from every output, input and clock track, and the bank enables the lowest tracks.
    set nets [list]
    foreach s $stubs { set n [lindex $s 0]; if {[lsearch $nets $n] < 0} { lappend nets $n } }
    set rest [list]; set upper [list]
    foreach n $nets {
        if {$n ni $summing && $n ne "vss"} { lappend rest $n }
    }
    foreach n $summing { if {$n in $nets} { lappend upper $n } }
    set rest [concat [lsearch -all -inline -regexp $rest {^bank}] [lsearch -all -inline -not -regexp $rest {^bank}]]

    # put the phases and resets lowest, under a vss guard track that runs on to the trunks
    # A phase track beside the switched plate of CF coupled 23 fF to it over the switch row.
    set clocks [lsearch -all -inline -regexp $rest {^(p[12]d?(_b)?|rst(_b)?)$}]
    if {[llength $clocks]} {
        set rest [concat $clocks guard_long [lsearch -all -inline -not -regexp $rest {^(p[12]d?(_b)?|rst(_b)?)$}]]
    }

    # put fa and fb between vss guard tracks
    # fa and fb move in antiphase, so a track between them is tied to vss, and the tracks on
    # their outer sides are vss too, so that both legs see the same neighbours.
    set legs [lsearch -all -inline -regexp $rest {_f[ab]$}]
    if {[llength $legs] == 2} {
        set others [lsearch -all -inline -not -regexp $rest {_f[ab]$}]
        lassign [lsort $legs] fa fb
        set rest [concat [lindex $others 0] guard $fa guard_mid $fb guard [lrange $others 1 end]]
    }

    # Shield each summing track from the next with a vss track. A bank plate beside another
    # summing node or a plate of another bank becomes an integrating error at some code.
    set nets [concat $rest vss]
    foreach n $upper {
        if {[lindex $nets end] ne "vss"} { lappend nets shield }
        lappend nets $n
    }
    set y0 [expr {$top + 1.2}]
    set track_y [dict create]
    set upper_x [list]
    foreach s $stubs { if {[lindex $s 0] in $upper} { lappend upper_x [lindex $s 1] } }
    set k 0
    set guards [list]
    foreach n $nets {
        set y [expr {$y0 + 0.8 * $k}]
        if {$n eq "guard_long"} {
            lappend long_guards [list [expr {$x0 + 0.5}] $y]
        } elseif {[string match guard* $n]} {
            lappend guards $y
            if {$n eq "guard_mid"} { dict lappend leg_guards [string range $fa 0 end-3] $y }
        } elseif {$n eq "shield"} {
            set x1 [expr {[tcl::mathfunc::min {*}$upper_x] - 0.7}]
            lappend shield_tracks [list $x1 $y [lindex $nets [expr {$k - 1}]] [lindex $nets [expr {$k + 1}]]]
        } else {
            dict set track_y $n $y
        }
        incr k
    }
    foreach s $stubs {
        lassign $s n sx sy
        set yt [dict get $track_y $n]
        vwire m2 $sx $sy $yt 0.32
        via2 $sx $yt
        track_add $n $sx $yt
    }

    # run the guard tracks along the row and up to the vss track beyond its end
    # A p-channel row has no vss pin, so its vss track starts there.
    if {[llength $guards]} {
        set xg [expr {$x + 0.6}]
        foreach y $guards {
            hwire m3 [expr {$x0 + 0.5}] $xg $y 0.4
            via2 $xg $y
        }
        vwire m2 $xg [lindex $guards 0] [dict get $track_y vss] 0.32
        via2 $xg [dict get $track_y vss]
        track_add vss $xg [dict get $track_y vss]
    }
    return [list $x [expr {$y0 + 0.8 * $k + 0.6}]]
}

# join a net of one OTA where it lies, without a trunk
# A net in more than one row of its OTA (fa, fb, mirror) crosses the rows between on an m4 jumper
# at the middle of its pins. fa and fb span the same length in each channel, with their jumpers
# 1 um either side of an m4 vss line that joins the guard track between them in every channel.
set m4_shapes [list]
set leg_x [dict create]
proc local_net {net rows} {
    global m4_shapes tracks leg_guards leg_x
    set partner ""
    set side 0.0
    if {[regexp {^(.*)_f([ab])$} $net -> ota leg]} {
        set partner [dict get $tracks ${ota}_f[expr {$leg eq "a" ? "b" : "a"}]]
        set side [expr {$leg eq "a" ? -1.0 : 1.0}]
    }

    # span each row over the net's pins and its partner's pins in the same channel
    set spans [dict create]
    dict for {y xs} $rows {
        foreach p $partner {
            lassign $p px py
            if {abs($py - $y) < 4.0} { lappend xs $px }
        }
        dict set spans $y [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set all [concat {*}[dict values $spans]]
    set xj [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0 + $side}]

    # cross the p-channel row on m4
    set ylist [lsort -real [dict keys $rows]]
    set y1 [lindex $ylist 0]; set y2 [lindex $ylist end]
    if {[llength $ylist] > 1 && $partner ne ""} {
        # place both legs and the vss line between them at once, beside the first leg's rows
        if {![dict exists $leg_x $ota]} {
            set xm [expr {$xj - $side}]
            set guards [dict get $leg_guards $ota]
            set g1 [expr {[tcl::mathfunc::min {*}$guards] - 0.8}]
            set g2 [expr {[tcl::mathfunc::max {*}$guards] + 0.8}]
            while {![m4_free [expr {$xm - 1.0}] $g1 $g2] || ![m4_free $xm $g1 $g2] || ![m4_free [expr {$xm + 1.0}] $g1 $g2]} {
                set xm [expr {$xm + 1.0}]
            }
            dict set leg_x $ota $xm
            lappend m4_shapes [list [expr {$xm - 1.25}] $g1 [expr {$xm + 1.25}] $g2]
            vwire m4 $xm $g1 $g2 0.5
            foreach y $guards { via3 $xm $y }
        }
        set xj [expr {[dict get $leg_x $ota] + $side}]
        vwire m4 $xj $y1 $y2 0.5
        foreach y $ylist { via3 $xj $y }
    } elseif {[llength $ylist] > 1} {
        while {![m4_free $xj $y1 $y2]} { set xj [expr {$xj + 1.0}] }
        lappend m4_shapes [list [expr {$xj - 0.25}] $y1 [expr {$xj + 0.25}] $y2]
        vwire m4 $xj $y1 $y2 0.5
        foreach y $ylist { via3 $xj $y }
    }
    dict for {y span} $spans {
        lassign $span x1 x2
        hwire m3 [expr {min($x1, $xj)}] [expr {max($x2, $xj)}] $y 0.4
    }
}
proc m4_free {x y1 y2} {
    global m4_shapes
    foreach j $m4_shapes {
        lassign $j a b c d
        if {$x + 0.25 + 0.5 > $a && $x - 0.25 - 0.5 < $c && $y2 + 0.5 > $b && $y1 - 0.5 < $d} { return 0 }
    }
    return 1
}

# break a track beside every gate and bridge the break on m4
# The phase, reset, power-down and bank enable nets reach only thin gates. Each gate keeps a
# short m3 island of its own, so that no gate meets the long m3 run while metal 3 is etched.
set gate_only {p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd bank1 bank1_b bank2 bank2_b bank3 bank3_b}
proc broken_track {xs xt y} {
    global m4_shapes
    set groups [list]
    foreach x [lsort -real $xs] {
        if {[llength $groups] && $x - [lindex $groups end end] < 3.2} {
            lset groups end [concat [lindex $groups end] $x]
        } else {
            lappend groups [list $x]
        }
    }
    set ends [list]
    foreach group $groups {
        set x1 [expr {[lindex $group 0] - 0.7}]
        set x2 [expr {[lindex $group end] + 0.7}]
        rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        lappend ends [list $x1 $x2]
    }
    lappend ends [list [expr {$xt + 0.55}] {}]
    foreach left [lrange $ends 0 end-1] right [lrange $ends 1 end] {
        set a [expr {[lindex $left 1] + 0.35}]
        set b [expr {[lindex $right 0] - 0.35}]
        rect m3 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
        via3 [expr {$a - 0.6}] $y
        via3 [expr {$a + 0.25}] $y
        hwire m4 [expr {$a - 0.6}] [expr {$a + 0.25}] $y 0.5
        lappend m4_shapes [list [expr {$a - 0.85}] [expr {$y - 0.25}] [expr {$a + 0.5}] [expr {$y + 0.25}]]
        if {[lindex $right 1] ne ""} {
            via3 [expr {$b - 0.25}] $y
            via3 [expr {$b + 0.6}] $y
            hwire m4 [expr {$b - 0.25}] [expr {$b + 0.6}] $y 0.5
            lappend m4_shapes [list [expr {$b - 0.5}] [expr {$y - 0.25}] [expr {$b + 0.85}] [expr {$y + 0.25}]]
        }
    }
}

# run every track on to its trunk, one m2 column for each net
# The bank enables take the trunks farthest from the summing nodes' trunks, and a vss shield
# trunk stands after every summing trunk.
proc draw_tracks {xtrunk0} {
    global tracks trunk_x summing gate_only shield_tracks shield_trunks long_guards
    set enables {bank1 bank1_b bank2 bank2_b bank3 bank3_b}
    set trunk_x [dict create]
    set shield_trunks [list]
    set order [list vss]
    foreach net [lreverse $summing] { lappend order $net shield }
    lappend order vcm vdd
    foreach net [lsort [dict keys $tracks]] {
        if {$net ni $order && $net ni $enables && ![string match ota_* $net]} { lappend order $net }
    }
    set k 0
    foreach net [concat $order $enables] {
        set x [expr {$xtrunk0 + 0.9 * $k}]
        if {$net eq "shield"} {
            lappend shield_trunks [list $x [lindex $order [expr {$k - 1}]]]
        } else {
            dict set trunk_x $net $x
        }
        incr k
    }
    set ys [dict create]
    set nets [lsort [dict keys $tracks]]
    set locals [lsearch -all -inline $nets ota_*]
    foreach net [concat [lsearch -all -inline -not $nets ota_*] $locals] {
        set rows [dict create]
        foreach p [dict get $tracks $net] {
            lassign $p x y
            dict lappend rows $y $x
        }
        if {$net in $locals} {
            local_net $net $rows
            continue
        }
        set xt [dict get $trunk_x $net]
        dict for {y xs} $rows {
            if {$net in $gate_only} { broken_track $xs $xt $y } else {
                hwire m3 [tcl::mathfunc::min {*}$xs] $xt $y 0.4
            }
            via2 $xt $y
            dict lappend ys $net $y
        }
    }

    # run each guard under the phases past the last trunk, tied to the vss trunk
    set xlast [expr {[tcl::mathfunc::max {*}[dict values $trunk_x]] + 0.5}]
    foreach guard $long_guards {
        lassign $guard x1 y
        hwire m3 $x1 $xlast $y 0.4
        via2 [dict get $trunk_x vss] $y
    }

    # run each shield track on to the first shield trunk beyond the trunks of both its neighbours
    foreach shield $shield_tracks {
        lassign $shield x1 y below above
        set reach [expr {max([dict get $trunk_x $below], [dict get $trunk_x $above])}]
        set xs [lmap t $shield_trunks { expr {[lindex $t 0] > $reach ? [lindex $t 0] : [continue]} }]
        set xs [lindex [lsort -real $xs] 0]
        hwire m3 $x1 $xs $y 0.4
        via2 $xs $y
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
set switch_cells [list [dict get $nsw name] [dict get $psw name]]
set unit [kit_cell mim_unit sky130_fd_pr__cap_mim_m3_1 {w 4 l 4}]
set comp [kit_cell mim_comp sky130_fd_pr__cap_mim_m3_1 {w 27 l 27}]

# list the n-channel row and the two p-channel rows of one OTA, each finger as {cell source gate drain body}
# The input pair is interdigitated between dummies with the tail source split on either side,
# and the mirror M10 and M11 sits between dummies. The current sources M4 and M5 alternate
# ABBA between dummies in the lower p row and BAAB in the upper one, so the two rows share
# one centroid.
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
    set p_lower [concat [list $dp] [lrepeat 2 $m4 $m5 $m5 $m4] [list $m4 $m5 $dp]]
    set p_upper [concat [list $dp] [lrepeat 2 $m5 $m4 $m4 $m5] [list $m5 $m4 $dp \
        [list $pcas $fa vbcp $mir vdd] [list $pcas $fb vbcp $out vdd]]]
    return [list $n_row $p_lower $p_upper]
}

# list the switch row, each gate as its n and p finger
set switches {
    {cf_l out p1d p1d_b} {cf_l vcm p2d p2d_b} {cf_r a_vg p1 p1_b} {cf_r vcm p2 p2_b}
    {b_r vcm p1 p1_b} {b_r b_vg p2 p2_b} {cc_l va p1d p1d_b} {cc_l vcm p2d p2d_b}
    {ci_l in p1d p1d_b} {ci_l vcm p2d p2d_b} {cq_l vcm p1d p1d_b} {cq_l out p2d p2d_b}
    {a_vg va rst rst_b} {b_vg out rst rst_b}
}
proc gate_row {gates} {
    global nsw psw
    set row [list]
    foreach s $gates {
        lassign $s a b ctl ctlb
        lappend row [list $nsw $b $ctl $a vss] [list $psw $a $ctlb $b vdd]
    }
    return $row
}
set switch_row [gate_row $switches]

# list the bank switches, a series gate to the summing node and a shorting gate to the output for each bank
# A gate {a b} lays its pins out as b a a b, and the gates are ordered so that a summing node's pins
# meet only its own bank plate or itself, never the output beside it.
set banks {
    {ca_b1 va bank1_b bank1} {a_vg ca_b1 bank1 bank1_b} {ca_b2 va bank2_b bank2} {a_vg ca_b2 bank2 bank2_b}
    {ca_b3 va bank3_b bank3} {a_vg ca_b3 bank3 bank3_b}
    {cb_b1 out bank1_b bank1} {b_vg cb_b1 bank1 bank1_b} {cb_b2 out bank2_b bank2} {b_vg cb_b2 bank2 bank2_b}
    {cb_b3 out bank3_b bank3} {b_vg cb_b3 bank3 bank3_b}
}
# A disengaged unit of the CI bank is shorted to b_r, so that it holds no charge. Its gates end
# the row, where b_r meets only the unit's own plate.
if {$has_ci_bank} { lappend banks {ci_b2 ci_l bank2 bank2_b} {ci_b2 b_r bank2_b bank2} }
set bank_row [gate_row $banks]

# draw the transistor rows
# The rows sit between the bottom and the top buses of the array, so that no track meets a bus.
set bus_pitch 1.8
set top_pitch 2.4
set bottom_buses {vss}
dict for {part plates} $parts {
    set bottom [lindex $plates 1]
    if {$bottom ni $bottom_buses} { lappend bottom_buses $bottom }
}
set top_buses [lmap net $summing { expr {$net in [lmap p [dict values $parts] { lindex $p 0 }] ? $net : [continue]} }]
set ay0 [expr {[llength $bottom_buses] * $bus_pitch + 7.0}]

load $cell -silent
set y [expr {$ay0 + 1.0}]
set xmax 0.0
foreach row [concat [list $switch_row] [ota_rows ota_a a_vg va] [ota_rows ota_b b_vg out] [list $bank_row]] {
    lassign [draw_row $row 0.0 [expr {$y + 1.0}]] xend y
    set xmax [expr {max($xmax, $xend)}]
}
set stack_top $y
set xtrunk0 [expr {$xmax + 2.0}]
set ys [draw_tracks $xtrunk0]
set xtrunk_end [expr {$xtrunk0 + 0.9 * ([dict size $trunk_x] + [llength $shield_trunks])}]

# plan the capacitor array
# Every part of a capacitor (a fixed part or a bank) has its own columns, placed in pairs
# about the centre column, so that each part keeps its own centroid at the centre. The
# smallest part that fits one column, an odd one if there is, fills the centre column. A part
# of an odd count has one pair whose columns differ by a unit, placed nearest the centre, and
# the other pairs go outwards round by round from the smallest part to the largest.
set pitch_x 7.9
set pitch_y 5.8

# take as many rows as fit beside the transistor rows, an odd number so that a row lies on the centre
set rows [expr {int(($stack_top - $ay0) / $pitch_y - 1.5)}]
set rows [expr {$rows - 1 + $rows % 2}]
foreach plates [dict values $parts] {
    if {[lindex $plates 0] ni $summing} { error "top plate [lindex $plates 0] has no bus" }
}

# choose the centre part
set by_size [lsort -command {apply {{a b} {
    global counts
    expr {[dict get $counts $a] - [dict get $counts $b]}
}}} [dict keys $counts]]
set middle ""
foreach odd {1 0} {
    foreach part $by_size {
        set n [dict get $counts $part]
        if {$middle eq "" && $n <= $rows && $n % 2 == $odd} { set middle $part }
    }
}
if {$middle eq ""} { error "no part fits the centre column" }

# split every other part into column pairs of at most a column each
set uneven [list]
set even [dict create]
foreach part $by_size {
    if {$part eq $middle} { continue }
    set n [dict get $counts $part]
    set pairs [expr {($n + 2 * $rows - 1) / (2 * $rows)}]
    set left [expr {($n + 1) / 2}]
    set right [expr {$n / 2}]
    for {set k 0} {$k < $pairs} {incr k} {
        set l [expr {($left + $k) / $pairs}]
        set r [expr {($right + $k) / $pairs}]
        if {$l != $r} { lappend uneven [list $part $l $r] } else { dict lappend even $part [list $part $l $r] }
    }
}
set side $uneven
while {[dict size $even]} {
    foreach part $by_size {
        if {![dict exists $even $part]} { continue }
        set list [dict get $even $part]
        lappend side [lindex $list 0]
        if {[llength $list] > 1} { dict set even $part [lrange $list 1 end] } else { dict unset even $part }
    }
}
set ncol [expr {2 * [llength $side] + 1}]
set center [llength $side]
set columns [dict create $center [list $middle [dict get $counts $middle]]]
set k 1
foreach s $side {
    lassign $s part left right
    dict set columns [expr {$center - $k}] [list $part $left]
    dict set columns [expr {$center + $k}] [list $part $right]
    incr k
}

# choose the first row of every column
# A part's columns are filled from the row that brings its row centroid nearest the middle
# row, searched over every start of every column, preferring starts near the column's middle.
set first_row [dict create]
foreach part [dict keys $parts] {
    set cols [list]
    set units 0
    dict for {c spec} $columns {
        lassign $spec p n
        if {$p eq $part} { lappend cols [list $c $n]; incr units $n }
    }
    # sums of 2 * (start + (n - 1) / 2) * n, against (rows - 1) * units
    set reach [dict create 0 [list 0 {}]]
    foreach cn $cols {
        lassign $cn c n
        set next [dict create]
        dict for {sum best} $reach {
            lassign $best cost starts
            for {set s 0} {$s <= $rows - $n} {incr s} {
                set total [expr {$sum + (2 * $s + $n - 1) * $n}]
                set penalty [expr {$cost + abs(2 * $s + $n - $rows)}]
                if {![dict exists $next $total] || [lindex [dict get $next $total] 0] > $penalty} {
                    dict set next $total [list $penalty [concat $starts $s]]
                }
            }
        }
        set reach $next
    }
    set goal [expr {($rows - 1) * $units}]
    set pick ""
    dict for {sum best} $reach {
        set key [list [expr {abs($sum - $goal)}] [lindex $best 0]]
        if {$pick eq "" || [lindex $key 0] < [lindex $pick 0] ||
            ([lindex $key 0] == [lindex $pick 0] && [lindex $key 1] < [lindex $pick 1])} {
            set pick [concat $key [list [lindex $best 1]]]
        }
    }
    foreach cn $cols s [lindex $pick 2] { dict set first_row [lindex $cn 0] $s }
}

# measure the unit about its origin
set m4 [dict get $unit metal4]
set top_plate [bbox [lrange [lsort -real -index 0 -increasing $m4] 0 3]]
set m3box [bbox [dict get $unit metal3]]
lassign [bbox [dict get $unit mimcap]] cx1 cy1 cx2 cy2
set plate_dx [expr {($cx1 + $cx2) / 2.0}]

set ax0 [expr {$xtrunk_end + 12.0}]
proc unit_xy {col row} {
    global ax0 ay0 pitch_x pitch_y
    return [list [expr {$ax0 + ($col + 1) * $pitch_x}] [expr {$ay0 + ($row + 1) * $pitch_y}]]
}

# mirror the columns about the centre column and alternate them on each side
# Neighbouring columns then face each other with their top plates or with their bottom plates,
# so a summing node never runs beside the other integrator's output. The unit's plate sits
# 0.73 um off its cell centre, and the mirror image keeps that offset out of each pair's centroid.
proc flip {col} {
    global center
    set k [expr {$col - $center}]
    if {$k == 0} { return 1 }
    return [expr {($k > 0 ? 1 : -1) * (abs($k) % 2 ? -1 : 1)}]
}
proc at {col x dx} { return [expr {$x + [flip $col] * $dx}] }

# fill the places, the outer rows and columns being the ring
set cell_of [dict create]
for {set c -1} {$c <= $ncol} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} { dict set cell_of $c,$r dummy }
}
dict for {c spec} $columns {
    lassign $spec part n
    set r0 [dict get $first_row $c]
    for {set r $r0} {$r < $r0 + $n} {incr r} { dict set cell_of $c,$r $part }
}

# print the places of the array
set units [tcl::mathfunc::round [::tcl::mathop::+ {*}[dict values $counts]]]
set inner [expr {$ncol * $rows - $units}]
puts [format "area array %d columns x %d rows, %d units, %d inner dummies (%.1f%% of the inner places)" \
    $ncol $rows $units $inner [expr {100.0 * $inner / ($ncol * $rows)}]]

# print every part's centroid against the centre of the array
lassign [unit_xy $center [expr {($rows - 1) / 2}]] xmid ymid
foreach part [dict keys $parts] {
    set sx 0.0; set sy 0.0; set n 0
    dict for {place p} $cell_of {
        if {$p ne $part} { continue }
        lassign [split $place ,] c r
        lassign [unit_xy $c $r] x y
        set sx [expr {$sx + [at $c $x $plate_dx] - $xmid}]
        set sy [expr {$sy + $y - $ymid}]
        incr n
    }
    set dx [expr {round(100.0 * $sx / $n) / 100.0 + 0.0}]
    set dy [expr {round(100.0 * $sy / $n) / 100.0 + 0.0}]
    puts [format "centroid %-6s %3d units  dx %+.2f um  dy %+.2f um" $part $n $dx $dy]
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

# shield every column from the next with an m4 vss strap in the gap between them
# Every second gap has the top-plate straps of two parts on either side for the whole column height.
for {set c -1} {$c < $ncol} {incr c} {
    lassign [unit_xy $c -1] x y1
    lassign [unit_xy $c $rows] x y2
    vwire m4 [expr {$x + 0.5 * $pitch_x}] $y1 $y2 0.8
}

# draw the buses
# The compensation capacitors sit beside the array, so the buses of their nets run on to them.
lassign [bbox [dict get $comp metal3]] kx1 ky1 kx2 ky2
set xa_right [expr {$ax0 + ($ncol + 1.5) * $pitch_x}]
set xk0 [expr {$xa_right + 6.0 - $kx1}]
set xk_end [expr {$xk0 + $kx2 + 1.0}]
set xa_far [dict create va $xk_end out $xk_end vss $xk_end]
set bus_y [dict create]
set k 0
foreach net $bottom_buses {
    dict set bus_y $net [expr {$ay0 - 0.5 * $pitch_y - 3.0 - $k * $bus_pitch}]
    incr k
}
set ytop [expr {max($ay0 + ($rows + 1.5) * $pitch_y, $stack_top) + 3.0}]
set k 0
foreach net $top_buses {
    dict set bus_y $net [expr {$ytop + $k * $top_pitch}]
    incr k
}
# run every bus out from its trunk
# The top buses run on m3 under an m4 vss sheet, because every riser that crossed an m4 bus
# coupled to it by about 0.5 fF. Each riser reaches its own bus through a hole in the sheet.
dict for {net y} $bus_y {
    set x2 $xa_right
    if {[dict exists $xa_far $net]} { set x2 [dict get $xa_far $net] }
    if {$net in $top_buses} {
        hwire m3 [dict get $trunk_x $net] $x2 $y 0.6
    } else {
        hwire m4 [dict get $trunk_x $net] $x2 $y 1.4
        via3 [dict get $trunk_x $net] $y
    }
    via2 [dict get $trunk_x $net] $y
    dict lappend ys $net $y
}

# shield each top bus from the next with an m3 vss line tied to the vss trunk and to the sheet
set xv [dict get $trunk_x vss]
foreach net [lrange $top_buses 0 end-1] {
    set y [expr {[dict get $bus_y $net] + 0.5 * $top_pitch}]
    hwire m3 $xv $xa_right $y 0.4
    via2 $xv $y
    via3 [expr {$xa_right - 0.5}] $y
    dict lappend ys vss $y
}

# cover the top buses with the vss sheet
set sheet_y1 [expr {[dict get $bus_y [lindex $top_buses 0]] - 0.5 * $top_pitch - 1.0}]
set sheet_y2 [expr {[dict get $bus_y [lindex $top_buses end]] + 0.5 * $top_pitch + 1.0}]
rect m4 [expr {$xv - 0.2}] $sheet_y1 [expr {$xa_right + 0.2}] $sheet_y2

# run each shield trunk from the vss bus up to the bus of the summing net on its left
foreach t $shield_trunks {
    lassign $t x left
    set y1 [dict get $bus_y vss]
    vwire m2 $x $y1 [dict get $bus_y $left] 0.4
    via2 $x $y1
    via3 $x $y1
}

# tie the ring to vss at both bottom corners
foreach c [list -1 $ncol] {
    lassign [unit_xy $c -1] x y
    rect m4 [at $c $x $strip_x1] [expr {[dict get $bus_y vss] - 0.7}] [at $c $x $strip_x2] $y
}

# join each column's top plates and bottom plates on m4 and lead them out on m5 to their buses
set riser_start [dict create]
dict for {c spec} $columns {
    lassign $spec cap n
    lassign [dict get $parts $cap] top bottom
    set used [list]
    for {set r 0} {$r < $rows} {incr r} { if {[dict get $cell_of $c,$r] eq $cap} { lappend used $r } }
    set rlo [lindex $used 0]; set rhi [lindex $used end]
    lassign [unit_xy $c $rlo] x ylo
    lassign [unit_xy $c $rhi] x yhi
    set ygap [expr {$yhi + 0.5 * $pitch_y}]
    dict set riser_start $c $ygap
    rect m4 [at $c $x $strip_x1] $ylo [at $c $x $strip_x2] [expr {$ygap + 0.59}]
    rect m4 [at $c $x $bx1] [expr {$ylo - 2.14}] [at $c $x $bx2] [expr {$yhi + 2.14}]
    # Keep the riser 0.35 um in from the edge of its strap, so that an m5 shield fits between
    # two facing risers at the m5 spacing.
    set xt [at $c $x [expr {$tx1 + 1.8}]]
    via4 $xt $ygap
    vwire m5 $xt $ygap [dict get $bus_y $top] 1.6
    clear m4 [expr {$xt - 1.1}] [expr {[dict get $bus_y $top] - 1.1}] [expr {$xt + 1.1}] [expr {[dict get $bus_y $top] + 1.1}]
    via4 $xt [dict get $bus_y $top]
    via3 $xt [dict get $bus_y $top]
    set xb [at $c $x [expr {($bx1 + $bx2) / 2.0}]]
    via4 $xb $ylo
    vwire m5 $xb $ylo [dict get $bus_y $bottom] 1.6
    via4 $xb [dict get $bus_y $bottom]
}

# shield the top-plate risers from each other with an m5 vss strip in every column gap
# Risers 4 um apart across a gap where the top plates face each other, and 8 um apart across a
# gap where the bottom plates face, still couple within the extraction's 8 um halo. Where the
# bottom plates face, the strip starts above both columns, clear of their bottom-plate risers.
for {set c 0} {$c < $ncol - 1} {incr c} {
    set ytop_bus 0.0
    foreach side [list $c [expr {$c + 1}]] {
        set top [lindex [dict get $parts [lindex [dict get $columns $side] 0]] 0]
        set ytop_bus [expr {max($ytop_bus, [dict get $bus_y $top])}]
    }
    lassign [unit_xy $c -1] x y1
    lassign [unit_xy $c $rows] x y2
    set xs [expr {$x + 0.5 * $pitch_x}]
    if {[flip $c] < 0 && [flip [expr {$c + 1}]] > 0} {
        vwire m5 $xs $y1 $ytop_bus 1.6
        via4 $xs $y1
    } else {
        set start [expr {max([dict get $riser_start $c], [dict get $riser_start [expr {$c + 1}]]) + 0.5}]
        vwire m5 $xs $start $ytop_bus 1.6
    }
    via4 $xs $y2
    via4 $xs $ytop_bus
}

# stack the compensation capacitors beside the array above the buses, top plate to the OTA output
# The upper one leads its top plate out to the left, so that its riser passes beside the lower one.
set cm4 [lsort -real -index 0 -increasing [dict get $comp metal4]]
set ktop [bbox [lrange $cm4 0 3]]
set k 0
foreach net {va out} {
    set x $xk0
    set y [expr {[dict get $bus_y vss] + 4.0 - $ky1 + $k * ($ky2 - $ky1 + 6.0)}]
    place mim_comp $x $y
    if {$k == 0} {
        set xt [expr {$x + [lindex $ktop 0] + 1.5}]
        set yt [expr {$y + $ky2 + 1.0}]
        rect m4 [expr {$xt - 0.8}] [expr {$y + [lindex $ktop 3] - 0.5}] [expr {$xt + 0.8}] [expr {$yt + 0.5}]
    } else {
        set xt [expr {$x + $kx1 - 3.0}]
        set yt $y
        rect m4 [expr {$xt - 0.8}] [expr {$yt - 0.8}] [expr {$x + [lindex $ktop 0] + 0.5}] [expr {$yt + 0.8}]
    }
    via4 $xt $yt
    vwire m5 $xt $yt [dict get $bus_y $net] 1.6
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
set ports {vdd vss vcm in out p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst rst_b pd vbn vbcn vbp vbcp
    bank1 bank1_b bank2 bank2_b bank3 bank3_b}
set k 1
foreach net $ports {
    set xt [dict get $trunk_x $net]
    set yl [tcl::mathfunc::max {*}[dict get $ys $net]]
    box [q [expr {$xt - 0.2}]] [q [expr {$yl - 0.2}]] [q [expr {$xt + 0.2}]] [q [expr {$yl + 0.2}]]
    label $net c metal2
    port make $k
    incr k
}

save $cell
gds write ../$cell.gds

# print the area
select top cell
lassign [lmap v [box values] { um $v }] x1 y1 x2 y2
puts [format "area %s %.1f um x %.1f um = %.0f um2" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]

# name the inner nets for the extraction below
# The labels go in after the GDS is written, so that the sign-off reads only the port labels.
dict for {net points} $tracks {
    if {$net in $ports} { continue }
    lassign [lindex $points 0] x y
    box [q [expr {$x - 0.1}]] [q [expr {$y - 0.1}]] [q [expr {$x + 0.1}]] [q [expr {$y + 0.1}]]
    label $net c metal3
}

# extract the wiring capacitance of the drawn cell
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o $cell.extracted.spice

# sum the extracted capacitors per pair of nets
set coupling [dict create]
set chan [open $cell.extracted.spice r]
foreach line [split [read $chan] "\n"] {
    if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-0-9.e+]+)([a-z]*)$} $line -> a b number prefix]} { continue }
    set scale [dict get {"" 1e15 f 1 a 1e-3 p 1e3} $prefix]
    set key [lsort [list $a $b]]
    dict set coupling $key [expr {([dict exists $coupling $key] ? [dict get $coupling $key] : 0.0) + $number * $scale}]
}
close $chan
proc between {a b} {
    global coupling
    set key [lsort [list $a $b]]
    return [expr {[dict exists $coupling $key] ? [dict get $coupling $key] : 0.0}]
}

# print every phase line against every summing node and switched plate, and each pair's imbalance
set victims {a_vg b_vg cf_r cf_l b_r cc_l ci_l cq_l}
if {$has_ci_bank} { lappend victims ci_b2 }
set worst 0.0
set worst_imbalance 0.0
foreach {phase inverse} {p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b} {
    foreach net $victims {
        set c1 [between $phase $net]
        set c2 [between $inverse $net]
        set imbalance [expr {abs($c1 - $c2)}]
        puts [format "coupling %-6s %-6s %.3f fF  %-6s %.3f fF  imbalance %.3f fF" $net $phase $c1 $inverse $c2 $imbalance]
        set worst [expr {max($worst, $c1, $c2)}]
        set worst_imbalance [expr {max($worst_imbalance, $imbalance)}]
    }
}
puts [format "coupling largest phase line %.3f fF, largest imbalance %.3f fF" $worst $worst_imbalance]

# print the coupling of the folding nodes in each OTA
foreach ota {ota_a ota_b} {
    puts [format "coupling %s fa to fb %.3f fF" $ota [between ${ota}_fa ${ota}_fb]]
}
puts "$cell written: [llength [dict keys $tracks]] nets routed, $ncol capacitor columns"
quit -noprompt
