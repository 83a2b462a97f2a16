# GUNSAR comparator layout

# Run from the project root with Magic, headless, on the kit's rc file
source layout/gunsar_layout.tcl
file mkdir build/gds build/mag/gunsar_comparator
cd build/mag/gunsar_comparator

# Start from empty cells, since load would reopen a previous run's
foreach file [glob -nocomplain *.mag] {file delete $file}

# Coordinates are in um from the cell's axis, which lies block_half from the left edge
set block_half 29.6
set shift_x $block_half
set errors 0

proc set_box {x1 y1 x2 y2} {
    global shift_x
    box [on_grid [expr {$x1 + $shift_x}]]um [on_grid $y1]um [on_grid [expr {$x2 + $shift_x}]]um [on_grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name center $layer
}

proc via1_wide {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Stack from met1 to met4
proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Vertical tap strip
proc vtap {kind x y1 y2} {
    if {$kind eq "p"} {set diff psubdiff; set contact psubdiffcont} else {set diff nsubdiff; set contact nsubdiffcont}
    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# Read a generated cell back: diffusion box, source and drain strips, and
# the rows of gate pads above and below the diffusion
proc read_cell {cell} {
    set file [open $cell.mag]
    set layer ""
    set diff {}
    set metal {}
    set contacts {}
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        if {$layer in {pdiff ndiff pdiffc ndiffc pmos pmoslvt nmos}} {lappend diff $r}
        if {$layer in {pdiffc ndiffc}} {lappend contacts $r}
        if {$layer in {metal1 viali}} {lappend metal $r}
    }
    close $file
    set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9
    foreach r $diff {
        lassign $r a b c d
        set dx1 [expr {min($dx1, $a)}]; set dy1 [expr {min($dy1, $b)}]
        set dx2 [expr {max($dx2, $c)}]; set dy2 [expr {max($dy2, $d)}]
    }
    foreach group {strip top bottom} {set parts($group) {}}
    foreach r $metal {
        lassign $r a b c d
        set yc [expr {($b + $d) / 2}]
        if {$yc > $dy2} {lappend parts(top) $r} elseif {$yc < $dy1} {lappend parts(bottom) $r} else {lappend parts(strip) $r}
    }
    set result [dict create diff [list $dx1 $dy1 $dx2 $dy2]]
    set parts(contact) $contacts
    foreach group {strip top bottom contact} {
        set clusters {}
        foreach r [lsort -real -index 0 $parts($group)] {
            lassign $r a b c d
            if {[llength $clusters] && $a <= [lindex $clusters end 2] + 0.001} {
                lassign [lindex $clusters end] pa pb pc pd
                lset clusters end [list $pa [expr {min($pb, $b)}] [expr {max($pc, $c)}] [expr {max($pd, $d)}]]
            } else {
                lappend clusters $r
            }
        }
        dict set result $group $clusters
    }

    # Strips without met1 (a generator option) are marked bare
    set strips {}
    foreach r [dict get $result contact] {
        lassign $r a b c d
        set found [list $a $b $c $d 1]
        foreach m [dict get $result strip] {
            if {[lindex $m 0] < $c && $a < [lindex $m 2]} {set found [concat $m 0]}
        }
        lappend strips $found
    }
    dict set result strip $strips
    return $result
}

# Draw a device from the kit's generator in a cell of its own, once a size
proc generate {kind w l nf {extra {}}} {
    set cell cmp_[string map {. p} "${kind}_${w}_${l}_${nf}"]
    if {[llength $extra]} {append cell _[string map {" " _} $extra]}
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        set drain_end [expr {[dict exists $extra drain_end] ? [dict get $extra drain_end] : ""}]
        set extra [dict remove $extra drain_end]
        set parameters [dict merge [dict create w $w l $l nf $nf guard 0] $extra]
        sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $parameters]
        save $cell

        # Keep the drain contacts at one end only. The drain strips then carry
        # no local interconnect beside the sources and gates, which took the
        # preamplifier's pole from 1.02 to 0.92 ns at the slow corner. The drain
        # current crosses up to 10 um of bare diffusion instead, about 1 kOhm a
        # device in series with a current source.
        if {$drain_end ne ""} {
            set shape [read_cell $cell]
            set k 0
            foreach r [dict get $shape strip] {
                lassign $r a b c d
                if {$k % 2 == 1} {
                    if {$drain_end eq "top"} {
                        set y1 $b; set y2 [expr {$d - 0.8}]; set e1 [expr {$b - 0.1}]; set e2 $y2
                    } else {
                        set y1 [expr {$b + 0.8}]; set y2 $d; set e1 $y1; set e2 [expr {$d + 0.1}]
                    }
                    box [on_grid [expr {$a - 0.05}]]um [on_grid $e1]um [on_grid [expr {$c + 0.05}]]um [on_grid $e2]um
                    erase pdiffc
                    erase locali
                    box [on_grid [expr {$a - 0.05}]]um [on_grid $y1]um [on_grid [expr {$c + 0.05}]]um [on_grid $y2]um
                    paint pdiff
                }
                incr k
            }
            save $cell
        }
        load gunsar_comparator
    }
    return $cell
}

# Place a generated device at (x, y) and record its geometry
proc place {name size x y} {
    global geometry shift_x
    set cell [generate {*}$size]
    set_box $x $y $x $y
    getcell $cell child 0 0 parent [on_grid [expr {$x + $shift_x}]]um [on_grid $y]um
    set shape [read_cell $cell]
    set moved [dict create]
    lassign [dict get $shape diff] a b c d
    dict set moved diff [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    foreach group {strip top bottom} {
        set list {}
        foreach r [dict get $shape $group] {
            lassign $r a b c d bare
            lappend list [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}] $bare]
        }
        dict set moved $group $list
    }
    dict set moved x $x
    dict set geometry $name $moved

    # Grow the gate pads to the minimum met1 area, away from the diffusion
    foreach r [dict get $moved top] {
        lassign $r a b c d
        if {$d - $b < 0.3} {rect m1 $a $b $c [expr {$b + 0.3}]}
    }
    foreach r [dict get $moved bottom] {
        lassign $r a b c d
        if {$d - $b < 0.3} {rect m1 $a [expr {$d - 0.3}] $c $d}
    }
}

# Height of a generated cell's metal above and below its origin
proc extent {kind w l nf {extra {}}} {
    set shape [read_cell [generate $kind $w $l $nf $extra]]
    set low 1e9; set high -1e9
    foreach group {strip top bottom} {
        foreach r [dict get $shape $group] {
            set low [expr {min($low, [lindex $r 1])}]
            set high [expr {max($high, [lindex $r 3])}]
        }
    }
    return [list $low $high]
}

# Wiring record: every met2 stub, checked against the others before writing
set stubs {}
proc stub {net x y1 y2} {
    global stubs
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    lappend stubs [list $net [expr {$x - 0.14}] [expr {$y1 - 0.185}] [expr {$x + 0.14}] [expr {$y2 + 0.185}]]
}

# Land a stub on its track. A via2 close to another of the same net is
# replaced by a met2 bridge to it, because two cuts would break the spacing.
set landings {}
proc land {net x y} {
    global landings
    foreach other $landings {
        lassign $other onet ox oy
        if {$onet eq $net && abs($oy - $y) < 0.01 && abs($ox - $x) < 0.5} {
            rect m2 [expr {min($x, $ox) - 0.14}] [expr {$y - 0.185}] [expr {max($x, $ox) + 0.14}] [expr {$y + 0.185}]
            return
        }
    }
    lappend landings [list $net $x $y]
    via2 $x $y
}

# Track registry: a met3 line per net, channel and index, drawn at the end
proc track_y {channel index} {
    global channel_base
    return [expr {$channel_base($channel) + 0.55 + $index}]
}

proc use_track {channel net x} {
    global track_index track_span
    # The latch outputs change tracks at the axis, so that each sees the
    # same neighbours as the other
    if {$channel eq "c1" && $net in {LOUTA LOUTB}} {
        append net [expr {$x < 0 ? "_L" : "_R"}]
    }
    if {![info exists track_index($channel,$net)]} {
        puts stderr "error: no track for $net in $channel"
        incr ::errors
        return 0
    }
    set key $channel,$net
    if {[info exists track_span($key)]} {
        lassign $track_span($key) a b
        set track_span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set track_span($key) [list $x $x]
    }
    return [track_y $channel $track_index($key)]
}

# Connect strip k of a device to a track above (up) or below (down)
proc strip {device k net channel} {
    global geometry
    lassign [lindex [dict get $geometry $device strip] $k] a b c d bare
    set x [expr {($a + $c) / 2}]
    set y [use_track $channel $net $x]
    if {$y > $d} {set yv [expr {$d - 0.16}]} else {set yv [expr {$b + 0.16}]}
    # A bare strip gets its contacts to met1 at the end only
    if {$bare} {
        set y1 [expr {$y > $d ? $d - 0.6 : $b}]
        rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$y1 + 0.6}]
        rect m1 [expr {$x - 0.145}] [expr {$y1 - 0.06}] [expr {$x + 0.145}] [expr {$y1 + 0.66}]
    }
    via1 $x $yv
    stub $net $x $yv $y
    land $net $x $y
    if {"$channel,$net" in $::tap_tracks} {via1 $x $y}
}

# Gate bar over one row of pads, from the first pad to x_end
proc gate_bar {device row x_end} {
    global geometry
    set pads [dict get $geometry $device $row]
    set y1 1e9; set y2 -1e9; set x1 1e9; set x2 -1e9
    foreach r $pads {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set x2 [expr {max($x2, $c)}]
        set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $d)}]
    }
    set x1 [expr {min($x1, $x_end - 0.16)}]
    set x2 [expr {max($x2, $x_end + 0.16)}]
    if {$y2 - $y1 < 0.26} {
        if {$row eq "top"} {set y2 [expr {$y1 + 0.26}]} else {set y1 [expr {$y2 - 0.26}]}
    }
    rect m1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# Connect a gate to a track through a via at offset dx from the device centre
proc gate {device net channel dx {row top}} {
    global geometry
    set x [expr {[dict get $geometry $device x] + $dx}]
    lassign [gate_bar $device $row $x] x1 y1 x2 y2
    set yv [expr {($y1 + $y2) / 2}]
    via1_wide $x $yv
    set y [use_track $channel $net $x]
    stub $net $x $yv $y
    land $net $x $y
}

# Gate with pads alternating above and below, joined at the side x_join
proc gate_both {device net channel x_join} {
    lassign [gate_bar $device top $x_join] a1 b1 c1 d1
    lassign [gate_bar $device bottom $x_join] a2 b2 c2 d2
    rect m1 [expr {$x_join - 0.16}] $b2 [expr {$x_join + 0.16}] $d1
    set y [use_track $channel $net $x_join]
    set yv [expr {$y > $d1 ? $d1 - 0.13 : $b2 + 0.13}]
    via1_wide $x_join $yv
    stub $net $x_join $yv $y
    land $net $x_join $y
}

# Shorted dummy: met1 over the whole device and a tap beside it, to a track
proc dummy {device kind side channel net} {
    global geometry
    lassign [dict get $geometry $device diff] a b c d
    set low 1e9; set high -1e9
    foreach group {strip top bottom} {
        foreach r [dict get $geometry $device $group] {
            set low [expr {min($low, [lindex $r 1])}]
            set high [expr {max($high, [lindex $r 3])}]
        }
    }
    set xt [expr {$side > 0 ? $c + 0.6 : $a - 0.6}]
    vtap $kind $xt $b $d
    set x1 [expr {min($a, $xt - 0.16)}]
    set x2 [expr {max($c, $xt + 0.16)}]
    rect m1 $x1 $low $x2 $high
    set y [use_track $channel $net $xt]
    set yv [expr {$y > $high ? $high - 0.16 : $low + 0.16}]
    via1 $xt $yv
    stub $net $xt $yv $y
    land $net $xt $y
}

load gunsar_comparator
box values 0 0 0 0

# Assign tracks, counted upwards in each channel. Nets on one track must not
# overlap along it.
array set track_index {
    c0,NANDMID 0 c0,FIREB 1
    c1,LOUTA_L 0 c1,LOUTB_R 0 c1,QN 0 c1,FIRE0 0 c1,STANDBY 0
    c1,LOUTB_L 1 c1,LOUTA_R 1 c1,CLK 1
    c1,LXA 2 c1,LXB 2 c1,DOUT 2
    c1,LTAIL 3 c1,EN 3
    c1,Q 4 c1,FIRE 4
    c1,QB 5 c1,SLEEP 5
    c1,QMID 6 c1,QBMID 6 c1,AWAKE 6
    c2,AVDD 0 c2,TRIMN 1 c2,TRIMP 1 c2,FIREB 2
    c3,INP 0 c3,INN 1 c3,TAIL 2 c3,AVDD 3
    c4,TRIMP 0 c4,TRIMN 2
    c5,AVDD 0 c5,INP 1 c5,INN 2 c5,SLEEP 3 c5,TAIL 4
    c6,TAILSW 0 c6,ITAIL 1
    rv,VSS 0 ra,AVDD 0
}
# List the tracks with a tap line under them, which each stub joins
set tap_tracks {rv,VSS ra,AVDD c2,AVDD}

# Find the origin of a row whose lowest metal is at y, and its top
proc row_origin {y devices} {
    set low 1e9; set high -1e9
    foreach d $devices {
        lassign [extent {*}$d] a b
        set low [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    return [list [expr {$y - $low}] [expr {$y - $low + $high}]]
}

proc channel {name tracks} {
    global cursor channel_base
    set channel_base($name) $cursor
    set cursor [expr {$cursor + $tracks + 0.1}]
}

# Device sizes
set n_small {nfet_01v8 0.5 0.15 1}
set n_unit {nfet_01v8 1 0.15 1}
set n_out {nfet_01v8 2 0.15 1}
set p_unit {pfet_01v8 1 0.15 1}
set p_double {pfet_01v8 2 0.15 1}
set p_out {pfet_01v8 4 0.15 1}
set p_input {pfet_01v8_lvt 4 0.35 1}
set p_cross {pfet_01v8_lvt 2 0.35 1}
set quad_upper {pfet_01v8_lvt 11.25 0.5 4 {viasrc 0 drain_end bottom}}
set quad_lower {pfet_01v8_lvt 11.25 0.5 4 {viasrc 0 drain_end top}}
set quad_dummy {pfet_01v8_lvt 11.25 0.5 2}
set sleep {pfet_01v8 5 0.15 16}
set mirror {pfet_01v8_lvt 20 2 18}
set mirror_dummy {pfet_01v8_lvt 20 2 2}

# Horizontal places, from the axis
set latch_p {XLPA -4.4 p_cross XLINA -2.2 p_input XLTAILA -0.5 p_double XLTAILB 0.5 p_double XLINB 2.2 p_input XLPB 4.4 p_cross}
set latch_n {XROA -5.7 n_small XRXA -4.3 n_small XLNA -3.27 n_unit XRTAIL -1.66 n_small XLNB 3.27 n_unit XRXB 4.3 n_small XROB 5.7 n_small}
# Logic columns: P device, its strips and gate, N device, its strips and
# gate, gate via offset. The set-reset latch is split about the axis, so
# that LOUTA and LOUTB see mirrored loads.
set logic {
    -8.8 XQBP2 p_double {QBMID QB} Q XQBN2 n_small {VSS QB} Q -0.7
    -7.0 XQBP1 p_double {AVDD QBMID} LOUTA XQBN1 n_small {QB VSS} LOUTA -0.7
    7.0 XQP1 p_double {QMID AVDD} LOUTB XQN1 n_small {VSS Q} LOUTB 0.7
    8.8 XQP2 p_double {Q QMID} QB XQN2 n_small {Q VSS} QB 0.7
    10.6 XBUFP p_unit {AVDD QN} Q XBUFN n_small {VSS QN} Q 0.7
    12.4 XOUTP p_out {DOUT AVDD} QN XOUTN n_out {DOUT VSS} QN 0.7
    14.2 XNANDP1 p_unit {AVDD FIRE0} CLK XNANDN1 n_unit {NANDMID FIRE0} CLK 0.7
    16.0 XNANDP2 p_unit {FIRE0 AVDD} EN XNANDN2 n_unit {VSS NANDMID} EN 0.7
    17.8 XFIREP p_double {AVDD FIRE} FIRE0 XFIREN n_unit {VSS FIRE} FIRE0 0.7
    19.6 XFIREBP p_double {AVDD FIREB} FIRE XFIREBN n_unit {VSS FIREB} FIRE 0.7
    21.4 XAWAKEP p_unit {AVDD AWAKE} STANDBY XAWAKEN n_small {VSS AWAKE} STANDBY 0.7
    23.2 XSLEEPP p_double {AVDD SLEEP} AWAKE XSLEEPN n_unit {VSS SLEEP} AWAKE 0.7
}
set quad_pitch 4.74
set quad_shift 0.395
set trim_x 3.0
set input_x 14.2
set vss_x 15.2
set avdd_x 16.5
set sleep_x 18.5

# Stack rows and channels from the ground rail upwards: latch and logic,
# loads, input quad, standby switch, tail mirror
set cursor 0.25
channel rv 1
set rail_vss 0.8
set cursor 1.9
channel c0 2

set n_devices {}
set p_devices {}
foreach {name x size} $latch_n {lappend n_devices [set $size]}
foreach {name x size} $latch_p {lappend p_devices [set $size]}
foreach {x pn ps pnets pg nn ns nnets ng dx} $logic {lappend p_devices [set $ps]; lappend n_devices [set $ns]}
lassign [row_origin [expr {$cursor + 0.3}] $n_devices] y_n top
set cursor [expr {$top + 0.3}]
channel c1 7
lassign [row_origin [expr {$cursor + 0.3}] $p_devices] y_p top
set p_row_bottom [expr {$cursor}]
set cursor [expr {$top + 0.3}]
channel c2 3
set p_well_top [expr {[track_y c2 0] + 0.6}]

# Leave room for the loads, with a dummy strip above and below
set res_pitch 2.0
set y_res [expr {$cursor + 2.5}]
set y_load(TRIMN) [expr {$y_res + $res_pitch}]
set y_load(TRIMP) [expr {$y_res + 2 * $res_pitch}]
set cursor [expr {$y_res + 4 * $res_pitch}]

channel c3 4
lassign [row_origin [expr {$cursor + 0.3}] [list $quad_lower $quad_dummy]] y_lower top
set cursor [expr {$top + 0.3}]
channel c4 3
lassign [row_origin [expr {$cursor + 0.3}] [list $quad_upper $quad_dummy]] y_upper top
set cursor [expr {$top + 0.3}]
channel c5 5
lassign [row_origin [expr {$cursor + 0.3}] [list $sleep]] y_sleep top
set cursor [expr {$top + 0.3}]
channel c6 3
lassign [row_origin [expr {$cursor + 0.3}] [list $mirror $mirror_dummy]] y_mirror top
set cursor [expr {$top + 0.6}]
set channel_base(ra) [expr {$cursor - 0.55 + 0.8}]
set rail_avdd [expr {$cursor + 0.8}]
set block_top [expr {$cursor + 1.6}]
puts [format "rows: n %.2f p %.2f loads %.2f quad %.2f %.2f standby %.2f mirror %.2f top %.2f" $y_n $y_p $y_res $y_lower $y_upper $y_sleep $y_mirror $block_top]

# Draw the supply and ground rails with their tap lines
set block_left [expr {-$block_half}]
set block_right $block_half
rect m3 $block_left 0 $block_right 1.6
tap p [expr {$block_left + 0.3}] [expr {$block_right - 0.3}] $rail_vss 0.16
rect m3 $block_left [expr {$block_top - 1.6}] $block_right $block_top
tap n [expr {-$block_half + 1.5}] [expr {$block_half - 1.5}] $rail_avdd 0.16

# Latch, symmetric about the axis. The reset line runs below the N row to the
# resets and above the P row to the tail switch, so it never crosses the latch
# outputs. The drain of the tail reset rises under the source of XLINA, where
# it crosses LOUTA and LOUTB once each.
proc latch_channel {net supply} {
    switch $net {
        AVDD - VSS {return $supply}
        FIREB - NANDMID {return c0}
        default {return c1}
    }
}
foreach {name x size} $latch_n {place $name [set $size] $x $y_n}
foreach {name x size} $latch_p {place $name [set $size] $x $y_p}
foreach {device left right} {XROA VSS LOUTA XRXA VSS LXA XLNA LOUTA VSS XRTAIL LTAIL VSS
        XLNB VSS LOUTB XRXB LXB VSS XROB LOUTB VSS} {
    foreach k {0 1} net [list $left $right] {
        strip $device $k $net [latch_channel $net rv]
    }
}
foreach {device net dx} {XRXA FIREB -0.7 XROA FIREB 0.7 XLNA LOUTB 0.7 XRTAIL FIREB 0.7
        XLNB LOUTA -0.7 XROB FIREB -0.7 XRXB FIREB 0.7} {
    gate $device $net [latch_channel $net rv] $dx
}
foreach {device left right} {XLPA LOUTA LXA XLINA LXA LTAIL XLINB LTAIL LXB XLPB LXB LOUTB} {
    strip $device 0 $left c1
    strip $device 1 $right c1
}
strip XLTAILA 0 AVDD c2
strip XLTAILA 1 LTAIL c1
strip XLTAILB 0 LTAIL c1
strip XLTAILB 1 AVDD c2
gate XLPA LOUTB c1 -0.8
gate XLPB LOUTA c1 0.8
gate XLINA TRIMN c2 0
gate XLINB TRIMP c2 0
gate XLTAILA FIREB c2 -0.7
gate XLTAILB FIREB c2 0.7
use_track c2 FIREB -8.0
use_track c0 FIREB -8.0

# Place the set-reset latch, output buffer, clock gate and standby buffer
foreach {x pn ps pnets pg nn ns nnets ng dx} $logic {
    place $pn [set $ps] $x $y_p
    place $nn [set $ns] $x $y_n
    foreach k {0 1} net $pnets {strip $pn $k $net [latch_channel $net c2]}
    foreach k {0 1} net $nnets {strip $nn $k $net [latch_channel $net rv]}
    gate $pn $pg c1 $dx
    gate $nn $ng c1 $dx
}
strip XFIREBP 1 FIREB c2
set logic_right [expr {$x + 1.0}]

# Crossover of the latch outputs on the axis, LOUTA in met3 and LOUTB over
# it in met4, each changing tracks at the same distance from the axis
set low [use_track c1 LOUTA -0.5]
set high [use_track c1 LOUTA 0.5]
rect m3 -0.67 [expr {$low - 0.17}] -0.33 [expr {$high + 0.17}]
rect m3 -0.67 [expr {$high - 0.17}] 0.5 [expr {$high + 0.17}]
set high [use_track c1 LOUTB -1.25]
set low [use_track c1 LOUTB 0.5]
via3 -1.25 $high
via3 0.5 $low
rect m4 -1.5 [expr {$high - 0.25}] 0.75 [expr {$high + 0.25}]
rect m4 0.25 $low 0.75 $high
# Balance the kick of the tail's rise on the two latch outputs with a spur
# of LTAIL on the right, ending halfway across the track of LOUTA. Half a
# track left the smallest systematic offset over the three corners of the
# step bench, within 0.3 mV at typical.
lassign [lindex [dict get $geometry XLINB strip] 0] e f g h
stub LTAIL [expr {($e + $g) / 2}] [track_y c1 1] [track_y c1 $track_index(c1,LTAIL)]

# Tie the well of the latch and logic
tap n [expr {-$block_half + 1.5}] [expr {$logic_right}] [track_y c2 0] 0.16
rect nwell [expr {-$block_half + 1.0}] $p_row_bottom [expr {$logic_right + 0.5}] $p_well_top

# Draw the input quad, ABBA over BAAB. The rows are shifted half a strip
# apart so that the drain stubs of both rows interleave in the channel
# between them.
set upper {XINP1 INP TRIMN XINN1 INN TRIMP XINN2 INN TRIMP XINP2 INP TRIMN}
set lower {XINN3 INN TRIMP XINP3 INP TRIMN XINP4 INP TRIMN XINN4 INN TRIMP}
set dummy_offset [expr {1.5 * $quad_pitch + 3.95}]
foreach row {upper lower} y [list $y_upper $y_lower] shift [list $quad_shift -$quad_shift] \
        outer {c5 c3} pads {top bottom} {
    set k 0
    foreach {name input output} [set $row] {
        set x [expr {($k - 1.5) * $quad_pitch + $shift}]
        place $name [set quad_$row] $x $y
        foreach s {0 2 4} {strip $name $s TAIL $outer}
        foreach s {1 3} {strip $name $s $output c4}
        gate $name $input $outer [expr {$k < 2 ? -0.79 : 0.79}] $pads
        incr k
    }
    foreach side {-1 1} {
        set name DUMMY_[string toupper $row]_$side
        place $name $quad_dummy [expr {$side * $dummy_offset + $shift}] $y
        dummy $name n $side $outer AVDD
    }
}

# Draw the loads one above the other across the axis, each with its output
# end on its own side. Each stays one segment, since two in series would add
# a second 390 Ohm end resistance, 3.5 % of the load.
foreach y [list $y_res [expr {$y_res + 3 * $res_pitch}]] {
    rect poly -13.08 [expr {$y - 0.345}] 13.08 [expr {$y + 0.345}]
}
foreach name {XLOADN XLOADP} side {-1 1} {
    set y $y_load([string map {XLOAD TRIM} $name])
    set cell [generate res_high_po_0p69 0.69 22 1]
    set_box 0 $y 0 $y
    getcell $cell 90 child 0 0 parent [on_grid $shift_x]um [on_grid $y]um
    set output_x [expr {$side * 12.0}]
    via1 $output_x $y
    via2 $output_x $y
    rect m3 [expr {min($output_x, $side * $trim_x)}] [expr {$y - 0.15}] [expr {max($output_x, $side * $trim_x)}] [expr {$y + 0.15}]
    via3 [expr {$side * $trim_x}] $y
    set ground_x [expr {-$side * $vss_x}]
    rect m1 [expr {min(-$side * 11.0, $ground_x)}] [expr {$y - 0.295}] [expr {max(-$side * 11.0, $ground_x)}] [expr {$y + 0.295}]
    stack $ground_x $y
}

# Draw the standby switch
place XSLEEP $sleep 0 $y_sleep
for {set s 0} {$s <= 16} {incr s} {
    if {$s % 2 == 0} {strip XSLEEP $s TAILSW c6} else {strip XSLEEP $s TAIL c5}
}
gate_both XSLEEP SLEEP c5 4.9

# Draw the tail mirror with the diode in the middle of the row
place XTAIL $mirror 0 $y_mirror
for {set s 0} {$s <= 18} {incr s} {
    if {$s % 2 == 0} {
        strip XTAIL $s AVDD ra
    } elseif {$s == 9} {
        strip XTAIL $s ITAIL c6
    } else {
        strip XTAIL $s TAILSW c6
    }
}
lassign [gate_bar XTAIL bottom 0] a b c d
lassign [lindex [dict get $geometry XTAIL strip] 9] sa sb sc sd
rect m1 $sa $b $sc $sb
foreach side {-1 1} {
    set name DUMMY_MIRROR_$side
    place $name $mirror_dummy [expr {$side * 24.19}] $y_mirror
    dummy $name n $side ra AVDD
}

# Tie the big well between the standby switch and the mirror
set tap_y [track_y c6 2]
tap n [expr {-$avdd_x - 0.3}] [expr {$avdd_x + 0.3}] $tap_y 0.16
rect nwell [expr {-$block_half + 0.9}] [expr {$channel_base(c3) - 0.3}] [expr {$block_half - 0.9}] [expr {$block_top - 0.4}]

# Run met4 down for the outputs, tail, inputs, supplies and standby line
foreach side {-1 1} net {TRIMN TRIMP} {
    set x [expr {$side * $trim_x}]
    rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [track_y c4 $track_index(c4,$net)]
    via3 $x [use_track c4 $net $x]
    via3 $x [use_track c2 $net $x]
    tag $net m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
rect m4 -0.25 [track_y c3 $track_index(c3,TAIL)] 0.25 [track_y c5 $track_index(c5,TAIL)]
via3 0 [use_track c3 TAIL 0]
via3 0 [use_track c5 TAIL 0]
foreach side {-1 1} net {INP INN} {
    set x [expr {$side * $input_x}]
    rect m4 [expr {$x - 0.25}] [track_y c3 $track_index(c3,$net)] [expr {$x + 0.25}] $block_top
    via3 $x [use_track c3 $net $x]
    via3 $x [use_track c5 $net $x]
    tag $net m4 [expr {$x - 0.25}] [expr {$block_top - 0.5}] [expr {$x + 0.25}] $block_top
}
foreach side {-1 1} {
    set x [expr {$side * $vss_x}]
    rect m4 [expr {$x - 0.25}] 0.3 [expr {$x + 0.25}] [expr {$y_load(TRIMP) + 0.25}]
    via3 $x $rail_vss
    set x [expr {$side * $avdd_x}]
    rect m4 [expr {$x - 0.25}] [expr {[track_y c2 0] - 0.25}] [expr {$x + 0.25}] [expr {$block_top - 0.3}]
    via3 $x [use_track c2 AVDD $x]
    via3 $x [use_track c3 AVDD $x]
    via3 $x [use_track c5 AVDD $x]
    stack $x $tap_y
    via3 $x $rail_avdd
}
rect m4 [expr {$sleep_x - 0.25}] [track_y c1 $track_index(c1,SLEEP)] [expr {$sleep_x + 0.25}] [track_y c5 $track_index(c5,SLEEP)]
via3 $sleep_x [use_track c1 SLEEP $sleep_x]
via3 $sleep_x [use_track c5 SLEEP $sleep_x]

# Bring the control pins and ITAIL to the right edge
set pin_x [expr {$block_right - 0.25}]
foreach {net channel} {ITAIL c6 CLK c1 EN c1 STANDBY c1 DOUT c1} {
    set y [use_track $channel $net $pin_x]
    tag $net m3 [expr {$block_right - 1.0}] [expr {$y - 0.17}] $block_right [expr {$y + 0.17}]
}
tag VSS m3 $block_left 0 [expr {$block_left + 1.0}] 1.6
tag AVDD m3 $block_left [expr {$block_top - 1.6}] [expr {$block_left + 1.0}] $block_top

# Draw the tracks, checked for overlaps on one line
set lines {}
foreach key [lsort [array names track_span]] {
    lassign [split $key ,] channel net
    lassign $track_span($key) a b
    set y [track_y $channel $track_index($key)]
    set x1 [expr {$a - 0.25}]
    set x2 [expr {$b + 0.25}]
    if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    foreach other $lines {
        lassign $other onet oy ox1 ox2
        if {$onet ne $net && abs($oy - $y) < 0.8 && $x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
            puts stderr "error: track $net meets $onet at y $y"
            incr errors
        }
    }
    lappend lines [list $net $y $x1 $x2]
    puts [format "track %-8s %-3s y %7.2f x %7.2f .. %7.2f" $net $channel $y $x1 $x2]
}

# Check the met2 stubs for shorts between nets
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] net a b c d
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] other e f g h
        if {$net eq $other} {
            # Fill a narrow gap between two stubs of one net
            set low [expr {max($b, $f)}]
            set high [expr {min($d, $h)}]
            set gap [expr {max($e - $c, $a - $g)}]
            if {$high > $low && $gap > 0 && $gap < 0.14} {
                rect m2 [expr {min($c, $g)}] [expr {$low + 0.185}] [expr {max($a, $e)}] [expr {$high - 0.185}]
            }
            continue
        }
        if {$a < $g + 0.14 && $e < $c + 0.14 && $b < $h + 0.14 && $f < $d + 0.14} {
            puts stderr "error: stub $net at [format %.2f [expr {($a + $c) / 2}]] meets $other at [format %.2f [expr {($e + $g) / 2}]], y [format %.2f $b]..[format %.2f $d]"
            incr errors
        }
    }
}
puts "wiring check: $errors errors in $count stubs"
if {$errors} {
    puts stderr "error: wiring check failed, no GDS written"
    exit 1
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
set scale [cif scale out]
puts [format "block bounding box: %.2f x %.2f um" [expr {($x2 - $x1) * $scale}] [expr {($y2 - $y1) * $scale}]]
save gunsar_comparator
gds write ../../gds/gunsar_comparator.gds
puts "wrote build/gds/gunsar_comparator.gds"
quit -noprompt
