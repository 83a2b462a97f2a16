# GUNSAR trim DAC layout

# Run from the project root with Magic, headless, on the kit's rc file
source layout/gunsar_layout.tcl
file mkdir build/gds build/mag/gunsar_trim
cd build/mag/gunsar_trim
file delete {*}[glob -nocomplain *.mag]

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Label a net on a layer
proc tag {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name center $layer
}

# Place a cell with its origin at x y
proc place {cell x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Draw a device from the kit's generator once per size. The generator draws at
# the origin, so each size gets its own cell.
proc device_cell {model parameters} {
    set cell gunsar_trim_[string map {sky130_fd_pr__ "" . p} $model]
    foreach key {w l topc botc} {append cell _[string map {. p} [dict get $parameters $key]]}
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters {nf 1 guard 0}]
        save $cell
        load gunsar_trim
    }
    return $cell
}

# Read the devices of the netlist
set handle [open ../../../spice/gunsar_trim.spice]
set text [read $handle]
close $handle
set devices [dict create]
set order {}
foreach line [split $text "\n"] {
    if {![string match X* $line]} continue
    set fields {}
    set parameters [dict create nf 1]
    foreach token [lrange $line 1 end] {
        if {[regexp {^(\w+)=(.*)$} $token -> key value]} {
            dict set parameters $key $value
        } else {
            lappend fields $token
        }
    }
    set name [string range [lindex $line 0] 1 end]
    dict set devices $name [dict merge $parameters [dict create model [lindex $fields end] nets [lrange $fields 0 end-1]]]
    lappend order $name
}
proc device {name key} {return [dict get $::devices $name $key]}

load gunsar_trim
box values 0 0 0 0

# Set the grid of the unit array
set columns 7
set rows 27
set pitch_x 21.8
set pitch_y 3.6

# Offsets of the generated unit's strips, jogs and gate contact
set strip_x 10.145
set jog_y -0.18
set gate_y 1.39
proc column_x {c} {global pitch_x; return [expr {$c * $pitch_x}]}
proc row_y {r} {global pitch_y; return [expr {$r * $pitch_y}]}

# Give each array net a track over every column. The source tracks sit left of
# every drain track, so that the source and drain jogs of a unit never meet.
set array_nets {AVDD centre_mid ITRIM balance_plates centre_units
    unary1_units unary2_units unary3_units unary4_units unary5_units unary6_units unary7_units
    binary3_units binary2_units binary1_units binary0_units switch_low}
set index 0
foreach net $array_nets {
    set slot_x($net) [expr {-7.6 + 0.8 * $index}]
    incr index
}

# Count the units of each class from the netlist
set unit_names {}
foreach name $order {
    if {[string match *pfet* [device $name model]] && [device $name l] == 20} {lappend unit_names $name}
}

# Assign units to places. Each place of the lower half pairs with its point
# mirror, so every class that fills whole pairs is centred on the array. Pairs
# go out by the largest deficit, which spreads every class over the array. The
# LSB takes the centre, the first two odd units the places beside it, and the
# other odd units share pairs, the last with a dummy when they are odd in number.
set centre_row [expr {$rows / 2}]
set centre_column [expr {$columns / 2}]
set classes {}
set singles {}
foreach name $unit_names {
    set count [device $name nf]
    if {$count / 2 > 0} {
        lappend classes [list $name $name] [expr {$count / 2}]
    }
    if {$count % 2} {lappend singles $name}
}
set place($centre_row,$centre_column) binary0
set singles [lsearch -all -inline -not -exact $singles binary0]
set half [expr {($rows * $columns - 1) / 2}]
set nearest [lrange $singles 0 1]
set pairs 1
foreach {name count} $classes {incr pairs $count}
set others [lrange $singles 2 end]
if {[llength $others] % 2} {lappend others dummy}
foreach {first second} $others {
    lappend classes [list $first $second] 1
    incr pairs
}
lappend classes {dummy dummy} [expr {$half - $pairs}]
set spread [expr {$half - 1}]
foreach {class count} $classes {set given($class) 0}
set index 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$index >= $half} break
        set best $nearest
        set best_deficit -1e9
        if {$index < $spread} {
            foreach {class count} $classes {
                set deficit [expr {double($count) * ($index + 1) / $spread - $given($class)}]
                if {$deficit > $best_deficit + 1e-9} {
                    set best $class
                    set best_deficit $deficit
                }
            }
            incr given($best)
        }
        set place($r,$c) [lindex $best 0]
        set place([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) [lindex $best 1]
        incr index
    }
}

# Check the counts before drawing
foreach name $unit_names {set placed($name) 0}
set placed(dummy) 0
foreach key [array names place] {incr placed($place($key))}
foreach name $unit_names {
    if {$placed($name) != [device $name nf]} {
        puts stderr "error: $name has $placed($name) units, not [device $name nf]"
        exit 1
    }
}
puts "units assigned: [lmap name $unit_names {set placed($name)}], spare $placed(dummy)"

# Report each class's centroid from the array's centre, in unit pitches
foreach key [array names place] {
    lassign [split $key ,] r c
    lappend offsets($place($key)) [expr {$r - $centre_row}] [expr {$c - $centre_column}]
}
foreach name $unit_names {
    set row_sum 0
    set column_sum 0
    foreach {r c} $offsets($name) {
        set row_sum [expr {$row_sum + $r}]
        set column_sum [expr {$column_sum + $c}]
    }
    set count [expr {[llength $offsets($name)] / 2}]
    lappend centroids "$name [format %.2f [expr {double($row_sum) / $count}]],[format %.2f [expr {double($column_sum) / $count}]]"
}
puts "centroids (rows, columns): [join $centroids {; }]"

# Print the map, top row first
set symbols {diode D balance B unary1 1 unary2 2 unary3 3 unary4 4 unary5 5 unary6 6 unary7 7
    binary3 h binary2 q binary1 e binary0 s centre_1 C centre_2 C switch_low L dummy .}
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $columns} {incr c} {append line [dict get $symbols $place($r,$c)]}
    puts "map $line"
}

# Place the units and the ring of dummies, with their jogs and gate vias
set unit [device_cell sky130_fd_pr__pfet_01v8 {w 2.5 l 20 topc 1 botc 0}]
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        set x [column_x $c]
        set y [row_y $r]
        place $unit $x $y
        set name dummy
        if {[info exists place($r,$c)]} {set name $place($r,$c)}
        if {$name eq "dummy"} {
            lassign {AVDD AVDD AVDD} drain gate source
        } else {
            lassign [device $name nets] drain gate source
        }
        set jy [expr {$y + $jog_y}]
        set xs [expr {$x + $slot_x($source)}]
        set xd [expr {$x + $slot_x($drain)}]
        rect m1 [expr {$x - $strip_x - 0.115}] [expr {$jy - 0.115}] [expr {$xs + 0.13}] [expr {$jy + 0.115}]
        rect m1 [expr {$xd - 0.13}] [expr {$jy - 0.115}] [expr {$x + $strip_x + 0.115}] [expr {$jy + 0.115}]
        via1 $xs $jy
        via1 $xd $jy
        via1 [expr {$x + $slot_x($gate)}] [expr {$y + $gate_y}]
        foreach net [list $source $drain $gate] yv [list $jy $jy [expr {$y + $gate_y}]] {
            if {![info exists lowest($c,$net)] || $yv < $lowest($c,$net)} {set lowest($c,$net) $yv}
        }
    }
}

# Tap the well around the array and between its columns, so that no diffusion
# is more than 15 um from a tap
set array_left [expr {[column_x -1] - $pitch_x / 2.0 - 0.6}]
set array_right [expr {[column_x $columns] + $pitch_x / 2.0 + 0.6}]
set tap_low [expr {[row_y -1] - 2.3}]
set tap_high [expr {[row_y $rows] + 2.4}]
rect nwell $array_left [expr {$tap_low - 0.6}] $array_right [expr {$tap_high + 0.6}]
foreach y [list $tap_low $tap_high] {
    tap n [expr {$array_left + 0.4}] [expr {$array_right - 0.4}] $y 0.25
}
for {set c -1} {$c <= $columns + 1} {incr c} {
    set x [expr {[column_x $c] - $pitch_x / 2.0}]
    rect nsubdiff [expr {$x - 0.205}] $tap_low [expr {$x + 0.205}] $tap_high
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$tap_low + 0.3}] [expr {$x + 0.085}] [expr {$tap_high - 0.3}]
    rect locali [expr {$x - 0.085}] $tap_low [expr {$x + 0.085}] $tap_high
}

# Run the column tracks up to one bus for each array net
set bus_nets [lrange $array_nets 1 end]
set bus_pitch 1.0
set index 0
foreach net $bus_nets {
    set bus_y($net) [expr {$tap_high + 1.5 + $index * $bus_pitch}]
    set bus_span($net) {}
    incr index
}
set bus_top [expr {$tap_high + 1.5 + ([llength $bus_nets] - 1) * $bus_pitch}]
for {set c -1} {$c <= $columns} {incr c} {
    set x [expr {[column_x $c] + $slot_x(AVDD)}]
    rect m2 [expr {$x - 0.14}] [expr {$tap_low - 0.2}] [expr {$x + 0.14}] [expr {$tap_high + 0.2}]
    via1 $x $tap_low
    via1 $x $tap_high
    foreach net $bus_nets {
        if {![info exists lowest($c,$net)]} continue
        set x [expr {[column_x $c] + $slot_x($net)}]
        rect m2 [expr {$x - 0.14}] $lowest($c,$net) [expr {$x + 0.14}] $bus_y($net)
        via2 $x $bus_y($net)
        lappend bus_span($net) $x
    }
}

# Plan the logic strip, a P row over a routing channel over an N row. Each slot
# holds a P device, an N device or both, and one net owns each pin position.
proc strip_offset {l} {return [expr {$l / 2.0 + 0.145}]}
proc pin_offset {l} {return [expr {[strip_offset $l] + 0.28}]}

# Put nets on the left and right strips. A drain on OUTP goes left and one on
# OUTN right, so that each steering pair is a mirror image about its tail.
proc strips {name flip} {
    lassign [device $name nets] drain gate source
    set pair [list $source $drain]
    if {$drain eq "OUTP" || $flip} {set pair [list $drain $source]}
    return $pair
}

proc rail_net {net} {return [expr {$net eq "AVDD" || $net eq "VSS"}]}

# Let a P and an N strip share a position when either is on a rail or both are on one net
proc shareable {p n} {
    return [expr {$p eq "" || $n eq "" || [rail_net $p] || [rail_net $n] || $p eq $n}]
}

# Add a slot with the first strip orientation that lets its devices share it
set slots {}
proc add_slot {p n} {
    global slots prefer
    set flips [list {0 0} {0 1} {1 0} {1 1}]
    if {[info exists prefer($p)]} {
        set flips [concat [lsearch -all -inline $flips "$prefer($p) *"] [lsearch -all -inline -not $flips "$prefer($p) *"]]
    }
    if {$p eq "" || $n eq ""} {set flips [list {0 0}]}
    foreach flip $flips {
        lassign $flip flip_p flip_n
        set left_p ""; set right_p ""; set left_n ""; set right_n ""
        if {$p ne ""} {lassign [strips $p $flip_p] left_p right_p}
        if {$n ne ""} {lassign [strips $n $flip_n] left_n right_n}
        if {[shareable $left_p $left_n] && [shareable $right_p $right_n]} {
            lappend slots [list $p $flip_p $n $flip_n]
            return 1
        }
    }
    return 0
}

# Pair each P device with the N device after it when both take one gate
proc add_devices {names} {
    set index 0
    while {$index < [llength $names]} {
        set name [lindex $names $index]
        set next [lindex $names [expr {$index + 1}]]
        if {[string match *pfet* [device $name model]] && $next ne ""
                && [string match *nfet* [device $next model]]
                && [lindex [device $name nets] 1] eq [lindex [device $next nets] 1]
                && [add_slot $name $next]} {
            incr index 2
            continue
        }
        if {[string match *pfet* [device $name model]]} {add_slot $name ""} else {add_slot "" $name}
        incr index
    }
}

# Put the steering cells first, from the left, then the decoder and buffers
set cells {}
set used {}
foreach name $order {
    if {[regexp {^(.*)_sleep$} $name -> cell]} {lappend cells $cell}
}

# Each steering pair sits between its two drivers, whose AVDD strips face it,
# so that both switches see the same neighbours.
foreach cell $cells {
    set prefer(${cell}_drive_pp) 1
    set prefer(${cell}_drive_np) 0
    set names [list ${cell}_drive_pp ${cell}_drive_pn ${cell}_to_p ${cell}_to_n ${cell}_drive_np ${cell}_drive_nn ${cell}_sleep]
    add_devices $names
    lappend used {*}$names
}
set rest {}
foreach name $order {
    if {$name in $used || [device $name l] >= 20 || ![string match *fet* [device $name model]]} continue
    lappend rest $name
}
add_devices $rest

# Place the slots and their pins
set strip_left [expr {$array_left + 0.5}]
set x $strip_left
set pins {}
set slot_centres {}
foreach slot $slots {
    lassign $slot p flip_p n flip_n
    set first [expr {$p ne "" ? $p : $n}]
    set offset [pin_offset [device $first l]]
    set margin [expr {[string match *lvt* [device $first model]] ? 0.5 : 0.25}]
    set x0 [expr {$x + $offset + $margin}]
    lappend slot_centres $x0
    foreach name [list $p $n] flip [list $flip_p $flip_n] row {p n} {
        if {$name eq ""} continue
        lassign [strips $name $flip] left right
        foreach net [list $left $right] side {-1 1} {
            if {[rail_net $net]} continue
            set kind [expr {$net eq "OUTP" || $net eq "OUTN" ? "up" : $row}]
            lappend pins [list $net [expr {$x0 + $side * $offset}] $kind]
        }
        lappend pins [list [lindex [device $name nets] 1] $x0 $row]
    }
    set x [expr {$x0 + $offset + $margin}]
}
set strip_right [expr {$x + 0.5}]
set block_right [expr {max($array_right, $strip_right) + 1.5}]

# Take the ports to the right edge on their tracks
foreach port {TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY} {
    lappend pins [list $port $block_right edge]
}

# Space the risers from the array buses up to the channel
set channel_nets {}
foreach pin $pins {
    lassign $pin net x kind
    if {$kind ne "up"} {dict lappend channel_nets $net $x}
}
set wanted {}
foreach net $bus_nets {
    if {[dict exists $channel_nets $net]} {
        lappend wanted [list $net [tcl::mathfunc::min {*}[dict get $channel_nets $net]]]
    }
}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set x [expr {max($x + 0.25, $last + 1.25)}]
    set riser($net) $x
    set last $x
    lappend pins [list $net $x riser]
    dict lappend channel_nets $net $x
    lappend bus_span($net) $x
}

# Assign tracks by the left edge, except to a net whose two pins face each other
set track_end {}
set through {}
foreach net [dict keys $channel_nets] {
    set xs [lsort -real -unique [dict get $channel_nets $net]]
    set count 0
    foreach pin $pins {if {[lindex $pin 0] eq $net && [lindex $pin 2] ne "up"} {incr count}}
    if {[llength $xs] == 1 && $count == 2} {
        lappend through $net
        continue
    }
    lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    set found -1
    for {set t 0} {$t < [llength $track_end]} {incr t} {
        if {[lindex $track_end $t] + 1.2 < $low} {set found $t; break}
    }
    if {$found < 0} {
        set found [llength $track_end]
        lappend track_end 0
    }
    lset track_end $found $high
    set track($net) [list $found $low $high]
}
set tracks [llength $track_end]
puts "channel: [llength $slots] slots, $tracks tracks"

# Set the levels of the strip
set track_pitch 0.75
set vss_y [expr {$bus_top + 1.3}]
set n_top [expr {$vss_y + 2.9}]
set channel_low [expr {$n_top + 1.1}]
set channel_high [expr {$channel_low + ($tracks - 1) * $track_pitch}]
set p_bottom [expr {$channel_high + 1.0}]
set avdd_y [expr {$p_bottom + 4.8}]
set outp_y [expr {$avdd_y + 1.2}]
set outn_y [expr {$outp_y + 1.2}]
set shield_y [expr {$outn_y + 1.2}]
set block_top [expr {$shield_y + 1.0}]
proc track_y {net} {
    global channel_low track_pitch track
    return [expr {$channel_low + [lindex $track($net) 0] * $track_pitch}]
}

# Draw the devices with their strip jogs and gate vias
set pin_y {}
foreach slot $slots x0 $slot_centres {
    lassign $slot p flip_p n flip_n
    foreach name [list $p $n] flip [list $flip_p $flip_n] row {p n} {
        if {$name eq ""} continue
        set model [device $name model]
        set w [device $name w]
        set l [device $name l]
        set offset [pin_offset $l]

        # With one gate contact the generator puts the diffusion 0.18 um above
        # the origin of a P device and 0.155 um below that of an N device.
        if {$row eq "p"} {
            set cell [device_cell $model [dict create w $w l $l topc 0 botc 1]]
            place $cell $x0 [expr {$p_bottom + $w / 2.0 - 0.18}]
            set gate [expr {$p_bottom - 0.32}]
        } else {
            set cell [device_cell $model [dict create w $w l $l topc 1 botc 0]]
            place $cell $x0 [expr {$n_top - $w / 2.0 + 0.155}]
            set gate [expr {$n_top + 0.325}]
        }
        via1 $x0 $gate
        dict set pin_y $x0,$row $gate
        lassign [strips $name $flip] left right
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x0 + $side * [strip_offset $l]}]
            set xp [expr {$x0 + $side * $offset}]
            if {$net eq "AVDD"} {
                rect m1 [expr {$xs - 0.115}] [expr {$p_bottom + $w - 0.3}] [expr {$xs + 0.115}] $avdd_y
                continue
            }
            if {$net eq "VSS"} {
                rect m1 [expr {$xs - 0.115}] $vss_y [expr {$xs + 0.115}] [expr {$n_top - $w + 0.3}]
                continue
            }
            if {$row eq "n"} {
                set jy [expr {$n_top - 0.16}]
            } elseif {$net eq "OUTP" || $net eq "OUTN"} {
                set jy [expr {$p_bottom + $w - 0.16}]
            } else {
                set jy [expr {$p_bottom + 0.16}]
            }
            rect m1 [expr {min($xs, $xp) - 0.115}] [expr {$jy - 0.16}] [expr {max($xs, $xp) + 0.115}] [expr {$jy + 0.16}]
            via1 $xp $jy
            dict set pin_y $xp,$row $jy
            if {$net eq "OUTP" || $net eq "OUTN"} {
                rect m2 [expr {$xp - 0.1}] $jy [expr {$xp + 0.1}] [expr {$outn_y + 0.2}]
                via2 $xp [expr {$net eq "OUTP" ? $outp_y : $outn_y}]
                lappend out_x($net) $xp
            }
        }
    }
}

# Wire the channel
foreach net $through {
    set x [lindex [dict get $channel_nets $net] 0]
    rect m2 [expr {$x - 0.1}] [dict get $pin_y $x,n] [expr {$x + 0.1}] [dict get $pin_y $x,p]
}
foreach net [array names track] {
    lassign $track($net) t low high
    set y [track_y $net]
    rect m3 [expr {$low - 0.25}] [expr {$y - 0.165}] [expr {min($high + 0.25, $block_right)}] [expr {$y + 0.165}]
}
foreach pin $pins {
    lassign $pin net x kind
    if {$kind eq "up" || $net in $through} continue
    set y [track_y $net]
    switch $kind {
        p - n {
            set from [dict get $pin_y $x,$kind]
            rect m2 [expr {$x - 0.1}] [expr {min($from, $y)}] [expr {$x + 0.1}] [expr {max($from, $y)}]
            via2 $x $y
        }
        riser {
            rect m4 [expr {$x - 0.2}] $bus_y($net) [expr {$x + 0.2}] $y
            via3 $x $bus_y($net)
            via3 $x $y
        }
        edge {
            tag $net m3 [expr {$x - 1.0}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
        }
    }
}

# Draw the rails, their taps and the P row's well
set block_left [expr {$array_left - 26.0}]
rect nwell [expr {$strip_left - 0.5}] [expr {$p_bottom - 0.9}] [expr {$strip_right + 0.5}] [expr {$avdd_y + 0.6}]
tap n $strip_left $strip_right $avdd_y 0.25
tap p $strip_left $strip_right $vss_y 0.25
rect m1 $block_left [expr {$avdd_y - 0.25}] $block_right [expr {$avdd_y + 0.25}]
rect m1 $block_left [expr {$vss_y - 0.25}] $block_right [expr {$vss_y + 0.25}]
tag AVDD m1 [expr {$block_right - 2.0}] [expr {$avdd_y - 0.25}] $block_right [expr {$avdd_y + 0.25}]
tag VSS m1 [expr {$block_right - 2.0}] [expr {$vss_y - 0.25}] $block_right [expr {$vss_y + 0.25}]

# Take the array's AVDD up to the strip's rail from the ring column's track
set x [expr {[column_x $columns] + $slot_x(AVDD)}]
via2 $x $tap_high
via3 $x $tap_high
rect m4 [expr {$x - 0.2}] $tap_high [expr {$x + 0.2}] $avdd_y
via3 $x $avdd_y
via2 $x $avdd_y
via1 $x $avdd_y

# Take ITRIM out to the right edge above the ports
set x [expr {$block_right - 0.25}]
set itrim_y [expr {$p_bottom + 2.0}]
lappend bus_span(ITRIM) $x
via3 $x $bus_y(ITRIM)
rect m4 [expr {$x - 0.25}] $bus_y(ITRIM) $block_right $itrim_y
tag ITRIM m4 [expr {$x - 0.25}] [expr {$itrim_y - 1.0}] $block_right $itrim_y

# Place the switch low resistors and capacitor beside the array
set resistor [device_cell sky130_fd_pr__res_high_po_0p35 {w 0.35 l 40 topc 0 botc 0}]
set resistor_y [expr {[row_y 0] + 24.0}]
for {set i 1} {$i <= 5} {incr i} {
    set rx($i) [expr {$array_left - 3.0 * $i}]
    place $resistor $rx($i) $resistor_y
}
set top_pad [expr {$resistor_y + 21.0}]
set bottom_pad [expr {$resistor_y - 21.0}]
foreach {a b y} [list 1 2 $bottom_pad 2 3 $top_pad 3 4 $bottom_pad 4 5 $top_pad] {
    rect m1 $rx($b) [expr {$y - 0.15}] $rx($a) [expr {$y + 0.15}]
}
via1 $rx(1) $top_pad
rect m2 [expr {$rx(1) - 0.14}] $top_pad [expr {$rx(1) + 0.14}] $bus_y(switch_low)
via2 $rx(1) $bus_y(switch_low)
lappend bus_span(switch_low) $rx(1)
set vss_x [expr {$block_left + 0.5}]
via1 $rx(5) $bottom_pad
via2 $rx(5) $bottom_pad
rect m3 $vss_x [expr {$bottom_pad - 0.25}] $rx(5) [expr {$bottom_pad + 0.25}]
rect m3 $block_left [expr {$bottom_pad - 0.25}] [expr {$block_left + 1.0}] $vss_y
via2 $vss_x $vss_y
via1 $vss_x $vss_y

set capacitor gunsar_trim_mim
load $capacitor
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 20 l 20}]
save $capacitor
load gunsar_trim
set cap_x [expr {$block_left + 14.0}]
set cap_y [expr {$top_pad + 13.0}]
place $capacitor $cap_x $cap_y
rect m3 $block_left [expr {$cap_y - 10.2}] [expr {$cap_x - 10.9}] [expr {$cap_y + 10.2}]
rect m4 [expr {$cap_x - 1.0}] [expr {$cap_y + 9.0}] [expr {$cap_x + 1.0}] $bus_y(switch_low)
via3 $cap_x $bus_y(switch_low)
lappend bus_span(switch_low) $cap_x

# Draw the array buses over their spans
foreach net $bus_nets {
    if {![llength $bus_span($net)]} continue
    set low [tcl::mathfunc::min {*}$bus_span($net)]
    set high [tcl::mathfunc::max {*}$bus_span($net)]
    rect m3 [expr {$low - 0.3}] [expr {$bus_y($net) - 0.2}] [expr {min($high + 0.3, $block_right)}] [expr {$bus_y($net) + 0.2}]
}

# Draw the output buses at equal length between AVDD shields, and the pins on
# the top edge about the axis. Every drain line and pin rises past both buses,
# so that each output crosses the other as often as it is crossed.
set axis [expr {($block_left + $block_right) / 2.0}]
set all_out [concat $out_x(OUTP) $out_x(OUTN)]
set low [expr {min([tcl::mathfunc::min {*}$all_out], $axis - 1.5) - 0.3}]
set high [expr {max([tcl::mathfunc::max {*}$all_out], $axis + 1.5) + 0.3}]
foreach net {OUTP OUTN} side {-1 1} {
    set y [expr {$net eq "OUTP" ? $outp_y : $outn_y}]
    rect m3 $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
    set x [expr {$axis + $side * 1.0}]
    rect m4 [expr {$x - 0.2}] [expr {$outp_y - 0.3}] [expr {$x + 0.2}] $block_top
    via3 $x $y
    tag $net m4 [expr {$x - 0.2}] [expr {$block_top - 1.0}] [expr {$x + 0.2}] $block_top
}
foreach y [list $avdd_y $shield_y] {
    rect m3 [expr {$low - 1.2}] [expr {$y - 0.2}] [expr {$high + 1.2}] [expr {$y + 0.2}]
}
foreach x [list [expr {$low - 0.9}] [expr {$high + 0.9}]] {
    rect m2 [expr {$x - 0.14}] $avdd_y [expr {$x + 0.14}] $shield_y
    via1 $x $avdd_y
    via2 $x $avdd_y
    via2 $x $shield_y
}

# Write the layout
select top cell
lassign [box size] width height
set scale [cif scale out]
puts [format "block bounding box: %.2f x %.2f um, axis at x = %.2f um" [expr {$width * $scale}] [expr {$height * $scale}] $axis]
save gunsar_trim
gds write ../../gds/gunsar_trim.gds
puts "wrote build/gds/gunsar_trim.gds"
quit -noprompt
