# GUNSAR capacitor DAC drive layout

# Run from the project root with Magic, headless, on the kit's rc file
source layout/gunsar_layout.tcl
file mkdir build/gds build/mag/gunsar_cdac_drive
cd build/mag/gunsar_cdac_drive

# Start from empty cells, since Magic would paint over a saved one
file delete {*}[glob -nocomplain *.mag]

# The drive shares the DAC's x coordinates, so that each output lies under the
# gate wire or gate bus that takes it. Side N is the mirror of side P about the
# DAC's axis.
set axis 181.8
set block_left -29.5
set block_right 393.1

# Left edge of the DAC's 0.3 um gate wire of each side P bit, in the order
# ref_gate_n vss_gate_n ref_gate_p vss_gate_p
array set gate_wire {
    8 {-5.72 -3.14 16.46 19.68}
    7 {34.26 36.2 48.12 50.7}
    6 {60.16 62.1 70.18 72.12}
    5 {79.02 80.96 87.12 89.06}
    4 {94.68 96.62 102.14 104.08}
    3 {109.06 111.0 115.88 117.82}
    2 {122.8 124.74 129.62 131.56}
    1 {136.54 138.48 143.36 145.3}
    0 {150.28 152.22 157.1 159.04}
}

# Check the table against the drawn DAC
set dac_mag ../gunsar_cdac/gunsar_cdac.mag
if {![file exists $dac_mag]} {
    puts stderr "error: no drawn DAC at $dac_mag to check the gate wires against"
    exit 1
}
set handle [open $dac_mag r]
set found 0
foreach line [split [read $handle] "\n"] {
    if {![regexp {^rlabel metal1 (-?\d+) \S+ \S+ \S+ \S+ p(\d)_(ref|vss)_gate_([np])$} $line -> x1 bit kind polarity]} continue
    set index [lsearch {ref_n vss_n ref_p vss_p} ${kind}_$polarity]
    if {abs([lindex $gate_wire($bit) $index] - $x1 / 200.0) > 0.001} {
        puts stderr "error: p${bit}_${kind}_gate_$polarity lies at [expr {$x1 / 200.0}] um in the DAC, not [lindex $gate_wire($bit) $index]"
        exit 1
    }
    incr found
}
close $handle
if {$found != 36} {
    puts stderr "error: $found of the 36 gate wires of side P found in the DAC"
    exit 1
}
puts "gate wires checked against the DAC: $found"

# Outputs onto the DAC's gate buses, each where the DAC has no metal1 below the bus
array set bus_output {
    p_track_gate_n -21.0
    p_track_gate_p -19.0
    connect_gate 170.5
    connect_b 172.5
    sample_gate 180.74
    sample_dummy 182.68
    n_track_gate_p 382.6
    n_track_gate_n 384.6
}
set input_x(SAMPLE) -28.8
set input_x(TRACK) -27.6
set input_x(CONNECT) -26.4

# Gate sizes of one bit slice, as spice/gunsar_cdac_array.tcl types them:
# NAND n, NAND p, NOR n, NOR p, ref inverter n and p, ground inverter n and p
proc slice_sizes {bit} {
    if {$bit >= 8} {return {4 2 2 4 2 4 2 1}}
    if {$bit == 7} {return {2 1 1 3 1 2 1 0.5}}
    return {1 1 1 2 1 1 1 0.5}
}

# Grid, in um. The tallest devices are 4 um wide.
set column_pitch 1.6
set finger_pitch 0.44
set strip_offset 0.22
set gate_offset 0.75
set level_pitch 0.8
set rail_half 0.75
set vss_y 1.25
set n_top [expr {$vss_y + $rail_half + 0.6 + 4.0}]
set level_base [expr {$n_top + 1.2}]

proc place_x {x} {
    global mirror axis
    if {$mirror} {return [expr {2 * $axis - $x}]}
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    set a [place_x $x1]
    set b [place_x $x2]
    box [on_grid [expr {min($a, $b)}]]um [on_grid $y1]um [on_grid [expr {max($a, $b)}]]um [on_grid $y2]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    set a [place_x $x1]
    set b [place_x $x2]
    box [on_grid [expr {min($a, $b)}]]um [on_grid $y1]um [on_grid [expr {max($a, $b)}]]um [on_grid $y2]um
    label $name center $layer
}

# Planning: every device, strip, gate and pin is first recorded, so that the
# channel levels can be chosen before anything is drawn
set devices {}
set strips {}
set gates {}
set jumpers {}
set inputs {}
set outputs {}
array set extent {}

# Widen a net's span in the channel to an x in place
proc reach {net x} {
    global extent
    if {[info exists extent($net)]} {
        lassign $extent($net) lo hi
        set extent($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set extent($net) [list $x $x]
    }
}

# Record one strip: a supply strip runs to its rail, a name starting with ~
# joins its neighbour by a jumper, any other net runs on met2 to its level
proc strip {row width net x} {
    global strips mirror
    if {[string index $net 0] eq "~"} return
    lappend strips [list $row $width $net $x $mirror]
    if {$net ni {VSS AVDD}} {reach $net [place_x $x]}
}

# Record one column: an NMOS below and a PMOS above with one gate net. Each
# side is {width left right} or empty.
proc column {x gate n p} {
    global devices gates strip_offset gate_offset mirror
    foreach row {n p} spec [list $n $p] {
        if {$spec eq ""} continue
        lassign $spec width left right
        lappend devices [list $row $width $x 1 $mirror]
        strip $row $width $left [expr {$x - $strip_offset}]
        strip $row $width $right [expr {$x + $strip_offset}]
        lappend gates [list $row $width $gate $x $x $mirror]
    }
    reach $gate [place_x [expr {$x + $gate_offset}]]
}

# Record an inverter of several fingers on shared diffusion, and return the
# place of the next column
proc inverter {x fingers wn wp in out} {
    global devices gates finger_pitch strip_offset gate_offset mirror
    set last [expr {$x + ($fingers - 1) * $finger_pitch}]
    foreach row {n p} width [list [expr {$wn / double($fingers)}] [expr {$wp / double($fingers)}]] supply {VSS AVDD} {
        lappend devices [list $row $width $x $fingers $mirror]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? $out : $supply}]
            strip $row $width $net [expr {$x - $strip_offset + $k * $finger_pitch}]
        }
        lappend gates [list $row $width $in $x $last $mirror]
    }
    reach $in [place_x [expr {$last + $gate_offset}]]
    return [expr {$last + 1.6}]
}

proc jumper {row width x1 x2} {
    global jumpers mirror
    lappend jumpers [list $row $width $x1 $x2 $mirror]
}

# Pins at absolute places
proc input_pin {net x} {
    global inputs
    lappend inputs [list $net $x]
    reach $net $x
}

proc output_pin {net x} {
    global outputs
    lappend outputs [list $net $x]
    reach $net $x
}

# One bit slice: NAND3 and inverter for the reference switch, NOR3 and
# inverter for the ground switch. Each gate takes the far gate of the other
# switch as its third input.
proc slice {side bit input} {
    global gate_wire column_pitch strip_offset
    lassign [slice_sizes $bit] nand_n nand_p nor_n nor_p ref_n ref_p vss_n vss_p
    set s $side$bit
    set rp ${s}_ref_gate_p
    set rn ${s}_ref_gate_n
    set vp ${s}_vss_gate_p
    set vn ${s}_vss_gate_n
    lassign $gate_wire($bit) x_rn x_vn x_rp x_vp
    set middle [expr {($x_rn + $x_vp + 0.3) / 2.0}]
    set step $column_pitch
    set x [expr {$middle - 3.5 * $step}]

    column $x connect_gate [list $nand_n $rp ~] [list $nand_p $rp AVDD]
    column [expr {$x + $step}] $input [list $nand_n ~ ~] [list $nand_p AVDD $rp]
    column [expr {$x + 2 * $step}] $vp [list $nand_n ~ VSS] [list $nand_p AVDD $rp]
    column [expr {$x + 3 * $step}] $rp [list $ref_n VSS $rn] [list $ref_p AVDD $rn]
    column [expr {$x + 4 * $step}] connect_b [list $nor_n $vn VSS] [list $nor_p AVDD ~]
    column [expr {$x + 5 * $step}] $input [list $nor_n VSS $vn] [list $nor_p ~ ~]
    column [expr {$x + 6 * $step}] $rn [list $nor_n VSS $vn] [list $nor_p ~ $vn]
    column [expr {$x + 7 * $step}] $vn [list $vss_n VSS $vp] [list $vss_p AVDD $vp]
    foreach k {0 1} {
        set a [expr {$x + $k * $step + $strip_offset}]
        jumper n $nand_n $a [expr {$a + $step - 2 * $strip_offset}]
        set a [expr {$x + (4 + $k) * $step + $strip_offset}]
        jumper p $nor_p $a [expr {$a + $step - 2 * $strip_offset}]
    }
    foreach net [list $rn $vn $rp $vp] wire [list $x_rn $x_vn $x_rp $x_vp] {
        output_pin $net [place_x [expr {$wire + 0.15}]]
    }
    return $middle
}

# Slices of both sides, N mirrored. The input pins run in bus order along the
# lower edge, so side N's pins sit in reverse under its slices.
set mirror 0
foreach bit {8 7 6 5 4 3 2 1 0} {
    set slice_middle($bit) [slice p $bit UPP$bit]
    input_pin UPP$bit [place_x $slice_middle($bit)]
}
set mirror 1
foreach bit {8 7 6 5 4 3 2 1 0} {
    slice n $bit UPN$bit
    input_pin UPN[expr {8 - $bit}] [place_x $slice_middle($bit)]
}

# Track buffers at the two ends, the one of side N mirrored
proc track_buffer {side x} {
    global bus_output
    set x [inverter $x 2 3 6 track_b ${side}_track_buffer]
    set x [inverter $x 8 16 32 ${side}_track_buffer ${side}_track_gate_p]
    inverter $x 8 16 32 ${side}_track_gate_p ${side}_track_gate_n
    foreach net [list ${side}_track_gate_p ${side}_track_gate_n] {
        output_pin $net $bus_output($net)
    }
}
set mirror 0
set x [inverter -24.0 1 0.5 1 TRACK track_b]
track_buffer p $x
set mirror 1
track_buffer n $x

# Sample and connect phases between the two bit 0 slices
set mirror 0
set x 163.0
set x [inverter $x 1 0.5 1 SAMPLE sample_b]
set x [inverter $x 1 1 2 sample_b sample_gate]
set x [inverter $x 1 1 2 sample_gate sample_dummy]
set x [inverter $x 1 0.5 1 CONNECT connect_buffer]
column $x connect_buffer {1 connect_ok VSS} {3 AVDD ~}
column [expr {$x + 1.6}] p_track_gate_n {1 VSS connect_ok} {3 ~ ~}
column [expr {$x + 3.2}] n_track_gate_n {1 VSS connect_ok} {3 ~ connect_ok}
jumper p 3 [expr {$x + 0.22}] [expr {$x + 1.38}]
jumper p 3 [expr {$x + 1.82}] [expr {$x + 2.98}]
set x [expr {$x + 4.8}]
set x [inverter $x 1 2 4 connect_ok connect_b]
inverter $x 1 2 4 connect_b connect_gate
foreach net {sample_gate sample_dummy connect_gate connect_b} {
    output_pin $net $bus_output($net)
}
foreach net {SAMPLE TRACK CONNECT} {
    input_pin $net $input_x($net)
}
set mirror 0

# Assign channel levels: the lowest free level, in order of the left ends
set order [lsort -real -index 1 [lmap net [array names extent] {list $net [lindex $extent($net) 0]}]]
set level_ends {}
foreach item $order {
    set net [lindex $item 0]
    lassign $extent($net) lo hi
    set chosen -1
    for {set l 0} {$l < [llength $level_ends]} {incr l} {
        if {[lindex $level_ends $l] < $lo - 1.2} {set chosen $l; break}
    }
    if {$chosen < 0} {
        set chosen [llength $level_ends]
        lappend level_ends $hi
    } else {
        lset level_ends $chosen $hi
    }
    set level($net) $chosen
}
set levels [llength $level_ends]
puts "channel levels: $levels for [llength $order] nets"
proc level_y {net} {
    global level level_base level_pitch
    return [expr {$level_base + $level($net) * $level_pitch}]
}

# Vertical levels above the channel
set p_bottom [expr {$level_base + ($levels - 1) * $level_pitch + 1.2}]
set avdd_y [expr {$p_bottom + 4.0 + 0.6 + $rail_half}]
set stack_y [expr {$avdd_y + $rail_half + 0.8}]
set block_top [expr {$stack_y + 0.6}]

# Device cells from the kit's generators, one per type and width
proc device_cell {row width} {
    set cell gunsar_cdac_drive_${row}fet_[string map {. p} [format %g $width]]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        if {$row eq "n"} {
            set parameters [list w $width l 0.15 nf 1 guard 0 topc 1 botc 0]
            sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $parameters]
        } else {
            set parameters [list w $width l 0.15 nf 1 guard 0 topc 0 botc 1]
            sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $parameters]
        }
        save $cell
        load gunsar_cdac_drive
    }
    return $cell
}

# Diffusion spans of one row device: bottom and top
proc diffusion {row width} {
    global n_top p_bottom
    if {$row eq "n"} {return [list [expr {$n_top - $width}] $n_top]}
    return [list $p_bottom [expr {$p_bottom + $width}]]
}

load gunsar_cdac_drive
box values 0 0 0 0
set mirror 0

# Draw the devices. Both generator cells are symmetric about their gate, so a
# mirrored device is the same cell at the mirrored place.
foreach device $devices {
    lassign $device row width x fingers mirror
    set cell [device_cell $row [on_grid $width]]
    lassign [diffusion $row $width] bottom top
    if {$row eq "n"} {
        set cy [expr {($bottom + $top) / 2.0 + 0.155}]
    } else {
        set cy [expr {($bottom + $top) / 2.0 - 0.18}]
    }
    for {set k 0} {$k < $fingers} {incr k} {
        set px [on_grid [place_x [expr {$x + $k * $finger_pitch}]]]
        box ${px}um [on_grid $cy]um ${px}um [on_grid $cy]um
        getcell $cell child 0 0 parent ${px}um [on_grid $cy]um
    }
}

# Gate bars over the poly contacts, and the gate wire to the channel. Contacts
# of abutted fingers sit closer than the poly and local interconnect spacing,
# so they are joined.
foreach gate $gates {
    lassign $gate row width net first last mirror
    lassign [diffusion $row $width] bottom top
    if {$row eq "n"} {set contact [expr {$top + 0.275}]} else {set contact [expr {$bottom - 0.32}]}
    set column [expr {$last + $gate_offset}]
    if {$first != $last} {
        rect poly [expr {$first - 0.165}] [expr {$contact - 0.165}] [expr {$last + 0.165}] [expr {$contact + 0.165}]
        rect locali [expr {$first - 0.165}] [expr {$contact - 0.085}] [expr {$last + 0.165}] [expr {$contact + 0.085}]
    }
    rect m1 [expr {$first - 0.145}] [expr {$contact - 0.115}] [expr {$column + 0.13}] [expr {$contact + 0.115}]
    via1 $column $contact
    set y [level_y $net]
    rect m2 [expr {$column - 0.13}] [expr {min($y, $contact)}] [expr {$column + 0.13}] [expr {max($y, $contact)}]
    via2 $column $y
}

# Strips: supplies to their rails, nets to their levels
foreach item $strips {
    lassign $item row width net x mirror
    lassign [diffusion $row $width] bottom top
    set middle [expr {($bottom + $top) / 2.0}]
    if {$net eq "VSS"} {
        rect m1 [expr {$x - 0.115}] [expr {$vss_y + $rail_half - 0.1}] [expr {$x + 0.115}] [expr {$bottom + 0.2}]
        continue
    }
    if {$net eq "AVDD"} {
        rect m1 [expr {$x - 0.115}] [expr {$top - 0.2}] [expr {$x + 0.115}] [expr {$avdd_y - $rail_half + 0.1}]
        continue
    }
    set y [level_y $net]
    via1 $x $middle
    rect m2 [expr {$x - 0.13}] [expr {min($y, $middle)}] [expr {$x + 0.13}] [expr {max($y, $middle)}]
    via2 $x $y
}

# Jumpers between the strips of a series stack, on the side away from the channel
foreach item $jumpers {
    lassign $item row width x1 x2 mirror
    lassign [diffusion $row $width] bottom top
    if {$row eq "n"} {set y1 [expr {$bottom + 0.06}]} else {set y1 [expr {$top - 0.3}]}
    rect m1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] [expr {$y1 + 0.24}]
}
set mirror 0

# Channel levels, as wide as the via pads on them to avoid notches
foreach net [array names extent] {
    lassign $extent($net) lo hi
    set y [level_y $net]
    rect m3 [expr {$lo - 0.3}] [expr {$y - 0.25}] [expr {$hi + 0.3}] [expr {$y + 0.25}]
}

# Inputs on met4 from the lower edge
foreach item $inputs {
    lassign $item net x
    set y [level_y $net]
    rect m4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $y
    via3 $x $y
    tag $net m4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
}

# Outputs on met4 up to a stack, then met1 to the upper edge
foreach item $outputs {
    lassign $item net x
    set y [level_y $net]
    via3 $x $y
    rect m4 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $stack_y
    via3 $x $stack_y
    via2 $x $stack_y
    via1 $x $stack_y
    rect m1 [expr {$x - 0.15}] [expr {$stack_y - 0.16}] [expr {$x + 0.15}] $block_top
    tag $net m1 [expr {$x - 0.15}] [expr {$block_top - 0.3}] [expr {$x + 0.15}] $block_top
}

# Rails on met1 and met2, with substrate and well taps under them
foreach {name y} [list VSS $vss_y AVDD $avdd_y] {
    rect m1 $block_left [expr {$y - $rail_half}] $block_right [expr {$y + $rail_half}]
    rect m2 $block_left [expr {$y - $rail_half}] $block_right [expr {$y + $rail_half}]
    for {set xv [expr {$block_left + 1.0}]} {$xv < $block_right - 0.5} {set xv [expr {$xv + 4.0}]} {
        rect via1 [expr {$xv - 0.13}] [expr {$y - 0.13}] [expr {$xv + 0.13}] [expr {$y + 0.13}]
    }
    tag $name m1 $block_left [expr {$y - $rail_half}] [expr {$block_left + 1.0}] [expr {$y + $rail_half}]
}
foreach {diff contact y} [list psubdiff psubdiffcont $vss_y nsubdiff nsubdiffcont $avdd_y] {
    rect $diff [expr {$block_left + 0.3}] [expr {$y - 0.205}] [expr {$block_right - 0.3}] [expr {$y + 0.205}]
    rect $contact [expr {$block_left + 0.4}] [expr {$y - 0.085}] [expr {$block_right - 0.4}] [expr {$y + 0.085}]
    rect locali [expr {$block_left + 0.3}] [expr {$y - 0.085}] [expr {$block_right - 0.3}] [expr {$y + 0.085}]
    rect viali [expr {$block_left + 0.4}] [expr {$y - 0.085}] [expr {$block_right - 0.4}] [expr {$y + 0.085}]
}
rect nwell $block_left [expr {$p_bottom - 1.0}] $block_right [expr {$avdd_y + $rail_half + 0.3}]

# Write the layout
select top cell
puts "block bounding box: [box size]"
save gunsar_cdac_drive
gds write ../../gds/gunsar_cdac_drive.gds
puts "wrote build/gds/gunsar_cdac_drive.gds"
quit -noprompt
