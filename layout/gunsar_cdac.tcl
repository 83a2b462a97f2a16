# GUNSAR capacitor DAC layout

# Run from the project root with Magic, headless, on the kit's rc file
source layout/gunsar_layout.tcl
file mkdir build/gds build/mag/gunsar_cdac
cd build/mag/gunsar_cdac

# Array pitch and grid, in um
set pitch_x 5.5
set pitch_y 4.2
set columns 32
set rows 16
set slot_pitch 0.42
set bus_pitch 0.9
set finger_pitch 0.64
set finger_max 12.8

# Bits of the column tracks from slot 0 to slot 9, with d for the dummy unit
set slot_bits {8 7 6 5 4 3 2 1 0 d}

# Set the box, mirrored about the block's axis on side N
proc mirrored_box {x1 y1 x2 y2} {
    global mirror axis
    if {$mirror} {
        set t [expr {2 * $axis - $x2}]
        set x2 [expr {2 * $axis - $x1}]
        set x1 $t
    }
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    mirrored_box $x1 $y1 $x2 $y2
    paint $layer
}

proc place_x {x} {
    global mirror axis
    if {$mirror} {return [expr {2 * $axis - $x}]}
    return $x
}

proc tag {name layer x1 y1 x2 y2} {
    mirrored_box $x1 $y1 $x2 $y2
    label $name center $layer
}

# Draw the two unit cells from the kit's MIM generator. The active unit loses
# the generator's via3 to its bottom plate, which is reached from met2 below
# instead, and its met3 plate grows to cover the ten tracks under it.
proc unit_cell {name shorted} {
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]
    if {!$shorted} {
        box 1.4um -1.2um 1.95um 1.2um
        erase via3
        erase m4
    } else {
        box 0.05um -0.3um 1.45um 0.3um
        paint m4
    }
    box -2.1um -1.7um 2.1um 1.2um
    paint m3
    save $name
}

set mirror 0
set axis 0
unit_cell gunsar_cdac_unit 0
unit_cell gunsar_cdac_ring 1
load gunsar_cdac
box values 0 0 0 0

proc column_x {c} {global pitch_x; return [expr {$c * $pitch_x}]}
proc row_y {r} {global pitch_y; return [expr {$r * $pitch_y}]}
set inner_ring_x [expr {[column_x [expr {$columns - 1}]] + $pitch_x + 3.0}]
set axis [expr {$inner_ring_x + 2.8}]

# Assign units to bits. Each cell of the lower half pairs with its point
# mirror, so every bit is centred on the array. Pair i of the scan goes to bit
# 8 minus the number of trailing zeros of i, which spreads every bit evenly.
# The pair nearest the centre holds the LSB and the dummy unit.
proc trailing_zeros {i} {
    set n 0
    while {($i & 1) == 0} {set i [expr {$i >> 1}]; incr n}
    return $n
}
set centre_row [expr {$rows / 2 - 1}]
set centre_column [expr {$columns / 2 - 1}]
set index 0
for {set r 0} {$r < $rows / 2} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$columns - 1 - $c}]
        if {$r == $centre_row && $c == $centre_column} {
            set bit($r,$c) 0
            set bit($mr,$mc) d
            continue
        }
        incr index
        set b [expr {8 - [trailing_zeros $index]}]
        set bit($r,$c) $b
        set bit($mr,$mc) $b
    }
}

# Check the weights before drawing
foreach b $slot_bits {set count($b) 0}
foreach key [array names bit] {incr count($bit($key))}
foreach b $slot_bits {
    set expected [expr {$b eq "d" ? 1 : 1 << $b}]
    if {$count($b) != $expected} {
        puts stderr "error: bit $b has $count($b) units, not $expected"
        exit 1
    }
}
puts "units assigned: [lmap b $slot_bits {set count($b)}]"

# Devices of one side: name, type, net of the up strips, gate, net of the down strips, width
proc side_devices {s} {
    set devices {}
    foreach b {8 7 6 5 4 3 2 1 0 d} {
        if {$b eq "d"} {
            lappend devices [list ${s}d_in_n n bot d ${s}_track_gate_n VIN 1.6]
            lappend devices [list ${s}d_vss_n n bot d connect_gate VSS 0.42]
            lappend devices [list ${s}d_in_p p bot d ${s}_track_gate_p VIN 1.2]
            lappend devices [list ${s}d_vss_p p bot d connect_b VSS 0.55]
            continue
        }
        set scale [expr {pow(2, $b - 8)}]
        set in_n [expr {1.6 * (1 << $b)}]
        set in_p [expr {1.2 * (1 << $b)}]
        set ref_n [expr {max(16 * $scale, 0.42)}]
        set ref_p [expr {max(32 * $scale, 0.55)}]
        set vss_n [expr {max(8 * $scale, 0.42)}]
        set vss_p [expr {max(4 * $scale, 0.55)}]
        lappend devices [list ${s}${b}_in_n n bot $b ${s}_track_gate_n VIN $in_n]
        lappend devices [list ${s}${b}_ref_n n bot $b ${s}${b}_ref_gate_n VREF $ref_n]
        lappend devices [list ${s}${b}_vss_n n bot $b ${s}${b}_vss_gate_n VSS $vss_n]
        lappend devices [list ${s}${b}_in_p p bot $b ${s}_track_gate_p VIN $in_p]
        lappend devices [list ${s}${b}_ref_p p bot $b ${s}${b}_ref_gate_p VREF $ref_p]
        lappend devices [list ${s}${b}_vss_p p bot $b ${s}${b}_vss_gate_p VSS $vss_p]
    }
    return $devices
}

# Vertical levels below the array
set ring_bottom [expr {[row_y -1] - 1.7}]
proc bus_y {slot} {global ring_bottom bus_pitch; return [expr {$ring_bottom - 1.05 - $slot * $bus_pitch}]}
set strap_y [expr {[bus_y 9] - 1.5}]
set top_n_strap_y [expr {$strap_y + 1.0}]
set avdd_y [expr {$strap_y - 1.1}]
set vss_y [expr {$strap_y - 2.0}]
set device_top [expr {$strap_y - 2.9}]
set device_bottom [expr {$device_top - $finger_max}]
set rail_y(VSS) [expr {$device_bottom - 1.2}]
set rail_y(VREF) [expr {$device_bottom - 2.7}]
set rail_y(VIN) [expr {$device_bottom - 4.2}]
set rail_y(VCM) $rail_y(VIN)
for {set g 0} {$g < 4} {incr g} {set gate_bus_y($g) [expr {$device_bottom - 6.0 - $g}]}
set gate_end [expr {$device_bottom - 10.0}]
set gate_level(track_n) 0
set gate_level(sample_gate) 0
set gate_level(track_p) 1
set gate_level(sample_dummy) 1
set gate_level(connect_gate) 2
set gate_level(connect_b) 3

# Draw one MOS from the kit's generator with its gate bar, strip vias and
# wires. Action of even and odd strips: up2 (met2 to the strap), up3 (met3 to
# the TOPN strap) or a rail name. Returns the next free x and the diffusion span.
proc device {type width gate even odd x} {
    global finger_pitch finger_max device_top strap_y top_n_strap_y rail_y gate_bus_y gate_end gate_level
    set fingers [expr {int(ceil($width / $finger_max - 1e-9))}]
    set finger [on_grid [expr {$width / $fingers}]]
    set x0 [expr {$x + 0.75}]
    set centre [expr {$x0 + $fingers * $finger_pitch / 2.0}]
    # Without bottom gate contacts the generator's cell sits 0.155 um above the diffusion centre
    set cy [expr {$device_top - $finger / 2.0 + 0.155}]
    set cell gunsar_cdac_${type}fet_[string map {. p} $finger]_$fingers
    if {[lsearch [cellname list allcells] $cell] < 0} {
        # The generator draws at the origin, so each size gets its own cell
        load $cell
        box values 0 0 0 0
        set parameters [dict create w $finger l 0.35 nf $fingers guard 0 botc 0]
        if {$type eq "n"} {
            sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] $parameters]
        } else {
            sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] $parameters]
        }
        save $cell
        load gunsar_cdac
    }
    set px [on_grid [place_x $centre]]
    box ${px}um [on_grid $cy]um ${px}um [on_grid $cy]um
    getcell $cell child 0 0 parent ${px}um [on_grid $cy]um

    # Gate bar over the top poly contacts and the gate wire down the left side
    set right [expr {$x0 + $fingers * $finger_pitch}]
    rect m1 [expr {$x0 - 0.75}] [expr {$device_top + 0.16}] [expr {$right - 0.165}] [expr {$device_top + 0.39}]
    set key $gate
    if {[regexp {^[pn]_track_gate_([np])$} $gate -> polarity]} {set key track_$polarity}
    if {[info exists gate_level($key)]} {
        set level $gate_level($key)
        rect m1 [expr {$x0 - 0.75}] [expr {$gate_bus_y($level) - 0.2}] [expr {$x0 - 0.45}] [expr {$device_top + 0.39}]
        via1 [expr {$x0 - 0.6}] $gate_bus_y($level)
    } else {
        rect m1 [expr {$x0 - 0.75}] $gate_end [expr {$x0 - 0.45}] [expr {$device_top + 0.39}]
        tag $gate m1 [expr {$x0 - 0.75}] $gate_end [expr {$x0 - 0.45}] [expr {$gate_end + 0.3}]
    }

    # Strips
    set inset [expr {min(0.25, $finger / 2.0)}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x0 + $k * $finger_pitch}]
        set action [expr {$k % 2 == 0 ? $even : $odd}]
        switch $action {
            up2 {
                set y [expr {$device_top - $inset}]
                via1 $xs $y
                rect m2 [expr {$xs - 0.13}] $y [expr {$xs + 0.13}] [expr {$strap_y + 0.25}]
            }
            up3 {
                set y [expr {$device_top - $inset}]
                via1 $xs $y
                via2 $xs $y
                rect m3 [expr {$xs - 0.15}] $y [expr {$xs + 0.15}] [expr {$top_n_strap_y + 0.25}]
            }
            default {
                set y [expr {$device_top - $finger + $inset}]
                via1 $xs $y
                rect m2 [expr {$xs - 0.13}] $rail_y($action) [expr {$xs + 0.13}] $y
                via2 $xs $rail_y($action)
            }
        }
    }
    return [list [expr {$right + 0.55}] [expr {$x0 - 0.145}] [expr {$right + 0.145}]]
}

# Landing places of the bottom-plate wires between column track groups
proc landings {x1 x2} {
    global pitch_x
    set found {}
    set offset [expr {-$pitch_x / 2.0}]
    set n [expr {int(floor(($x1 - $offset) / $pitch_x))}]
    while {1} {
        set x [expr {$offset + $n * $pitch_x}]
        if {$x > $x2} break
        if {$x >= $x1} {lappend found $x}
        incr n
    }
    return $found
}

# Lay out one side's switch row from x, and return its span. With draw 0 it
# only measures.
proc switch_row {s x draw} {
    global slot_bits strap_y avdd_y vss_y device_top finger_max
    set row_left $x
    set result {}
    foreach b $slot_bits {
        set group {}
        foreach d [side_devices $s] {
            if {[lindex $d 3] eq $b} {lappend group $d}
        }

        # Pad the group until a landing place falls inside it
        set width 0
        foreach d $group {
            set fingers [expr {int(ceil([lindex $d 6] / $finger_max - 1e-9))}]
            set width [expr {$width + $fingers * 0.64 + 1.3}]
        }
        set width [expr {$width + 2.4}]
        while {[llength [landings [expr {$x + 0.5}] [expr {$x + $width - 0.5}]]] == 0} {
            set x [expr {$x + 0.5}]
        }
        set group_left $x
        set n_left $x
        set first_p 1
        set tallest 0
        foreach d $group {
            lassign $d name type up bit gate down width
            if {$type eq "p" && $first_p} {
                set first_p 0
                set n_right $x
                set x [expr {$x + 1.0}]
                set p_left [expr {$x - 0.3}]
            }
            if {$draw} {
                lassign [device $type $width $gate $down up2 $x] x
            } else {
                set fingers [expr {int(ceil($width / $finger_max - 1e-9))}]
                set x [expr {$x + 0.75 + $fingers * 0.64 + 0.55}]
            }
            if {$type eq "p"} {set tallest [expr {max($tallest, $width / ceil($width / $finger_max - 1e-9))}]}
        }
        set p_right [expr {$x + 0.6}]
        set x [expr {$p_right + 0.5}]
        set group_right $x
        if {$draw} {
            rect nwell $p_left [expr {$device_top - $tallest - 0.5}] $p_right [expr {$avdd_y + 0.45}]
            tap p [expr {$n_left + 0.3}] [expr {$n_right - 0.3}] $vss_y
            tap n [expr {$p_left + 0.5}] [expr {$p_right - 0.5}] $avdd_y
            rect m2 [expr {$group_left + 0.3}] [expr {$strap_y - 0.25}] [expr {$group_right - 0.3}] [expr {$strap_y + 0.25}]
            set slot [lsearch $slot_bits $b]
            foreach xl [landings [expr {$group_left + 0.5}] [expr {$group_right - 0.5}]] {
                via2 $xl $strap_y
                rect m3 [expr {$xl - 0.2}] $strap_y [expr {$xl + 0.2}] [bus_y $slot]
                via2 $xl [bus_y $slot]
                via1 $xl [bus_y $slot]
            }
        }
    }
    return [list $row_left $x]
}

# Measure the switch row so that it ends under the last column
set array_right [expr {[column_x [expr {$columns - 1}]] + 2.1}]
lassign [switch_row p 0 0] left right
set row_start [expr {$array_right - $right}]
set row_start [expr {floor($row_start / $pitch_x) * $pitch_x}]
set spine_x [expr {min($row_start, [column_x -1] - 2.1) - 2.0}]
set collector_left [expr {$array_right + 0.6}]
set collector_right [expr {$inner_ring_x - 2.7}]

# Draw one side: units, ring, straps, tracks, buses and switches
proc side {s} {
    global columns rows bit slot_bits slot_pitch inner_ring_x collector_left collector_right
    global row_start spine_x array_right strap_y vss_y avdd_y rail_y gate_bus_y device_top
    set top [string toupper $s]
    set top TOP$top

    # Units and ring
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set x [expr {$c == $columns ? $inner_ring_x : [column_x $c]}]
            set y [row_y $r]
            if {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns} {
                set cell gunsar_cdac_ring
            } else {
                set cell gunsar_cdac_unit
            }
            box [on_grid [place_x $x]]um [on_grid $y]um [on_grid [place_x $x]]um [on_grid $y]um
            getcell $cell child 0 0 parent [on_grid [place_x $x]]um [on_grid $y]um
        }
    }
    set ring_left [expr {[column_x -1] - 2.1}]
    set ring_right [expr {$inner_ring_x + 2.1}]
    foreach r [list -1 $rows] {
        rect m3 $ring_left [expr {[row_y $r] - 1.7}] $ring_right [expr {[row_y $r] + 1.2}]
    }
    foreach x [list [column_x -1] $inner_ring_x] {
        rect m3 [expr {$x - 2.1}] [expr {[row_y -1] - 1.7}] [expr {$x + 2.1}] [expr {[row_y $rows] + 1.2}]
    }

    # Top-plate straps and their collector
    for {set r 0} {$r < $rows} {incr r} {
        rect m4 [expr {[column_x 0] - 1.535}] [expr {[row_y $r] - 0.3}] $collector_right [expr {[row_y $r] + 0.3}]
    }
    set collector_bottom [expr {$s eq "p" ? $strap_y - 0.25 : $strap_y + 0.75}]
    rect m4 $collector_left $collector_bottom $collector_right [expr {[row_y [expr {$rows - 1}]] + 0.805}]
    tag $top m4 $collector_left [expr {[row_y 8] - 0.3}] $collector_right [expr {[row_y 8] + 0.3}]

    # Column tracks on met2 under the plates, one slot a bit
    for {set c 0} {$c < $columns} {incr c} {
        for {set slot 0} {$slot < 10} {incr slot} {
            set b [lindex $slot_bits $slot]
            set x [expr {[column_x $c] + ($slot - 4.5) * $slot_pitch}]
            set highest -1
            for {set r 0} {$r < $rows} {incr r} {
                if {$bit($r,$c) eq $b} {
                    set highest $r
                    via2 $x [expr {[row_y $r] - 1.4}]
                }
            }
            if {$highest < 0} continue
            rect m2 [expr {$x - 0.14}] [expr {[bus_y $slot] - 0.25}] [expr {$x + 0.14}] [expr {[row_y $highest] - 1.4 + 0.185}]
            via1 $x [bus_y $slot]
        }
    }

    # Bottom-plate buses
    for {set slot 0} {$slot < 10} {incr slot} {
        set y [bus_y $slot]
        rect m1 [expr {$row_start + 0.3}] [expr {$y - 0.25}] $array_right [expr {$y + 0.25}]
        tag bot$s[lindex $slot_bits $slot] m1 [expr {$row_start + 0.3}] [expr {$y - 0.25}] [expr {$row_start + 1.0}] [expr {$y + 0.25}]
    }

    # Switches, then the rails and gate buses that they reach
    lassign [switch_row $s $row_start 1] left right
    rect m3 $spine_x [expr {$rail_y(VIN) - 0.5}] $right [expr {$rail_y(VIN) + 0.5}]
    set top_letter [string toupper $s]
    tag VIN$top_letter m3 $spine_x [expr {$rail_y(VIN) - 0.5}] [expr {$spine_x + 1.0}] [expr {$rail_y(VIN) + 0.5}]
    foreach level {0 1} polarity {n p} {
        rect m2 $left [expr {$gate_bus_y($level) - 0.2}] $right [expr {$gate_bus_y($level) + 0.2}]
        tag ${s}_track_gate_$polarity m2 $left [expr {$gate_bus_y($level) - 0.2}] [expr {$left + 1.0}] [expr {$gate_bus_y($level) + 0.2}]
    }

    # Ground spine from the ring to the ground rail and line
    rect m3 $spine_x [expr {$rail_y(VSS) - 0.5}] [expr {$spine_x + 1.0}] [expr {[row_y -1] + 0.5}]
    rect m3 $spine_x [expr {[row_y -1] - 0.5}] [expr {[column_x -1]}] [expr {[row_y -1] + 0.5}]
    rect m1 $spine_x [expr {$vss_y - 0.25}] [expr {$spine_x + 1.0}] [expr {$vss_y + 0.25}]
    via1 [expr {$spine_x + 0.5}] $vss_y
    via2 [expr {$spine_x + 0.5}] $vss_y
    return [list $left $right]
}

# Both sides, N as the mirror image of P
set mirror 0
lassign [side p] p_left p_right
set mirror 1
side n
set mirror 0
set block_left $spine_x
set block_right [expr {2 * $axis - $spine_x}]

# Top-plate switches, their dummies and the short, between the two rows
set x [expr {$array_right + 1.2}]
set centre_left $x
foreach {gate width even odd} {
    sample_dummy 2 up2 up2
    sample_dummy 4 up2 up2
    sample_gate 4 VCM up2
    sample_gate 8 up3 up2
    sample_gate 4 VCM up3
    sample_dummy 4 up3 up3
    sample_dummy 2 up3 up3
} {
    if {$gate eq "sample_gate" && $width == 8} {set short_left $x}
    lassign [device n $width $gate $even $odd $x] x
    if {$gate eq "sample_gate" && $width == 8} {set short_right $x}
}
set centre_right $x
tap p [expr {$centre_left + 0.3}] [expr {$centre_right - 0.3}] $vss_y
rect m2 $collector_left [expr {$strap_y - 0.25}] $short_right [expr {$strap_y + 0.25}]
set n_collector_right [expr {2 * $axis - $collector_left}]
rect m3 $short_left [expr {$top_n_strap_y - 0.25}] $n_collector_right [expr {$top_n_strap_y + 0.25}]
for {set xv [expr {$collector_left + 0.5}]} {$xv < $collector_right - 0.4} {set xv [expr {$xv + 0.9}]} {
    via2 $xv $strap_y
    via3 $xv $strap_y
    via3 [expr {2 * $axis - $xv}] $top_n_strap_y
}
foreach level {0 1} name {sample_gate sample_dummy} {
    rect m2 $centre_left [expr {$gate_bus_y($level) - 0.2}] $centre_right [expr {$gate_bus_y($level) + 0.2}]
    tag $name m2 $centre_left [expr {$gate_bus_y($level) - 0.2}] [expr {$centre_left + 1.0}] [expr {$gate_bus_y($level) + 0.2}]
}
rect m3 [expr {$array_right + 0.8}] [expr {$rail_y(VCM) - 0.5}] [expr {2 * $axis - $array_right - 0.8}] [expr {$rail_y(VCM) + 0.5}]
tag VCM m3 [expr {$array_right + 0.8}] [expr {$rail_y(VCM) - 0.5}] [expr {$array_right + 1.8}] [expr {$rail_y(VCM) + 0.5}]

# Lines and rails across the whole block
foreach {layer y half name} [list m1 $vss_y 0.25 VSS m1 $avdd_y 0.25 AVDD \
        m3 $rail_y(VSS) 0.5 VSS m3 $rail_y(VREF) 0.5 VREF \
        m2 $gate_bus_y(2) 0.2 connect_gate m2 $gate_bus_y(3) 0.2 connect_b] {
    rect $layer $block_left [expr {$y - $half}] $block_right [expr {$y + $half}]
    tag $name $layer [expr {$block_left + 1.5}] [expr {$y - $half}] [expr {$block_left + 2.5}] [expr {$y + $half}]
}

# Write the layout
select top cell
puts "block bounding box: [box size]"
save gunsar_cdac
gds write ../../gds/gunsar_cdac.gds
puts "wrote build/gds/gunsar_cdac.gds"
quit -noprompt
