#!/usr/bin/env tclsh
# GUNSAR capacitor DAC arrays

# Run from the project root after changing a size below. The lines between the
# two markers of each deck are replaced and the rest is kept. The DAC deck takes
# the capacitors and switches, the drive deck the gates in front of them.
set dac_deck spice/gunsar_cdac.spice
set drive_deck spice/gunsar_cdac_drive.spice
set begin_marker "* begin lines typed by spice/gunsar_cdac_array.tcl"
set end_marker "* end lines typed by spice/gunsar_cdac_array.tcl"

# Input switch width per unit capacitor, for each device of the TG. The width
# doubles with the weight, so every bit has the same Ron*C. At the slow corner
# both devices are weakest near VIN = 0.95 V. A 1.6 um NMOS with a 1.2 um PMOS
# per unit holds the tracking delay spread of the extracted DAC under 0.3 ns
# there. A wider PMOS made the spread worse, because its own capacitance on
# VINP and on the bottom plate grows faster than its conductance.
set track_width_n 1.6
set track_width_p 1.2

# Reference and ground switch widths of the 256-unit bit, for a DAC time
# constant near 0.7 ns at the slow corner against 3 ns allowed. Smaller bits
# scale down with the weight until they reach the minimum LVT width, which
# only makes them faster.
set ref_width_p 32
set ref_width_n 16
set vss_width_n 8
set vss_width_p 4
set min_width_n 0.42
set min_width_p 0.55

# Format one MOS line with junction areas for a single-finger device
proc mos {name drain gate source type width length} {
    if {[string match n* $type]} {set body VSS} else {set body AVDD}
    set area [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
    set width [format %.4g $width]
    return "X$name $drain $gate $source $body sky130_fd_pr__${type} w=$width l=$length ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc logic {name drain gate source type width} {
    return [mos $name $drain $gate $source ${type}fet_01v8 $width 0.15]
}

proc pass_device {name drain gate source type width} {
    return [mos $name $drain $gate $source ${type}fet_01v8_lvt $width 0.35]
}

proc scaled {width bit minimum} {
    set value [expr {$width * pow(2, $bit - 8)}]
    if {$value < $minimum} {return $minimum}
    return $value
}

# Type out one side's capacitors and switches, and the gates of its slices
proc side {letter} {
    global track_width_n track_width_p ref_width_p ref_width_n vss_width_n vss_width_p
    global min_width_n min_width_p
    set s [string tolower $letter]
    set top TOP$letter
    set input VIN$letter
    set track_n ${s}_track_gate_n
    set track_p ${s}_track_gate_p
    set lines {}
    set gates {}

    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set units [expr {1 << $bit}]
        set p $s$bit
        set bottom bot$p
        set up UP$letter$bit
        # Size the gates of the two largest bits for their switch loads
        if {$bit >= 8} {
            set nand_n 4; set nand_p 2; set nor_n 2; set nor_p 4
            set ref_inv_n 2; set ref_inv_p 4; set vss_inv_n 2; set vss_inv_p 1
        } elseif {$bit == 7} {
            set nand_n 2; set nand_p 1; set nor_n 1; set nor_p 3
            set ref_inv_n 1; set ref_inv_p 2; set vss_inv_n 1; set vss_inv_p 0.5
        } else {
            set nand_n 1; set nand_p 1; set nor_n 1; set nor_p 2
            set ref_inv_n 1; set ref_inv_p 1; set vss_inv_n 1; set vss_inv_p 0.5
        }

        lappend lines "" "* bit $bit, side $letter, $units units"
        for {set u 0} {$u < $units} {incr u} {
            lappend lines "Xc${p}_$u $top $bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
        }
        lappend gates "" "* bit $bit, side $letter"

        # Gate the reference switch with a NAND3 and the ground switch with a
        # NOR3. Each takes the far gate of the other switch as its third input,
        # so a switch turns on only after both devices of the other are off.
        # Both inverters have strong NMOS devices, so their low thresholds hold
        # the reference switch back until the ground NMOS gate is nearly at VSS.
        set ref_gate_p ${p}_ref_gate_p
        set ref_gate_n ${p}_ref_gate_n
        set vss_gate_p ${p}_vss_gate_p
        set vss_gate_n ${p}_vss_gate_n
        lappend gates [logic ${p}_nand_n1 $ref_gate_p connect_gate ${p}_nand_1 n $nand_n]
        lappend gates [logic ${p}_nand_n2 ${p}_nand_1 $up ${p}_nand_2 n $nand_n]
        lappend gates [logic ${p}_nand_n3 ${p}_nand_2 $vss_gate_p VSS n $nand_n]
        lappend gates [logic ${p}_nand_p1 $ref_gate_p connect_gate AVDD p $nand_p]
        lappend gates [logic ${p}_nand_p2 $ref_gate_p $up AVDD p $nand_p]
        lappend gates [logic ${p}_nand_p3 $ref_gate_p $vss_gate_p AVDD p $nand_p]
        lappend gates [logic ${p}_ref_inv_n $ref_gate_n $ref_gate_p VSS n $ref_inv_n]
        lappend gates [logic ${p}_ref_inv_p $ref_gate_n $ref_gate_p AVDD p $ref_inv_p]

        lappend gates [logic ${p}_nor_n1 $vss_gate_n connect_b VSS n $nor_n]
        lappend gates [logic ${p}_nor_n2 $vss_gate_n $up VSS n $nor_n]
        lappend gates [logic ${p}_nor_n3 $vss_gate_n $ref_gate_n VSS n $nor_n]
        lappend gates [logic ${p}_nor_p1 ${p}_nor_1 connect_b AVDD p $nor_p]
        lappend gates [logic ${p}_nor_p2 ${p}_nor_2 $up ${p}_nor_1 p $nor_p]
        lappend gates [logic ${p}_nor_p3 $vss_gate_n $ref_gate_n ${p}_nor_2 p $nor_p]
        lappend gates [logic ${p}_vss_inv_n $vss_gate_p $vss_gate_n VSS n $vss_inv_n]
        lappend gates [logic ${p}_vss_inv_p $vss_gate_p $vss_gate_n AVDD p $vss_inv_p]

        lappend lines [pass_device ${p}_in_n $input $track_n $bottom n [expr {$track_width_n * $units}]]
        lappend lines [pass_device ${p}_in_p $input $track_p $bottom p [expr {$track_width_p * $units}]]
        lappend lines [pass_device ${p}_ref_n VREF ${p}_ref_gate_n $bottom n [scaled $ref_width_n $bit $min_width_n]]
        lappend lines [pass_device ${p}_ref_p VREF ${p}_ref_gate_p $bottom p [scaled $ref_width_p $bit $min_width_p]]
        lappend lines [pass_device ${p}_vss_n VSS ${p}_vss_gate_n $bottom n [scaled $vss_width_n $bit $min_width_n]]
        lappend lines [pass_device ${p}_vss_p VSS ${p}_vss_gate_p $bottom p [scaled $vss_width_p $bit $min_width_p]]
    }

    set bottom bot${s}d
    lappend lines "" "* dummy unit, side $letter"
    lappend lines "Xc${s}d $top $bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2"
    lappend lines [pass_device ${s}d_in_n $input $track_n $bottom n $track_width_n]
    lappend lines [pass_device ${s}d_in_p $input $track_p $bottom p $track_width_p]
    lappend lines [pass_device ${s}d_vss_n VSS connect_gate $bottom n $min_width_n]
    lappend lines [pass_device ${s}d_vss_p VSS connect_b $bottom p $min_width_p]
    return [list $lines $gates]
}

# Replace the lines between the markers of one deck
proc fill {deck body} {
    global begin_marker end_marker
    puts "reading $deck"
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set first [string first $begin_marker $text]
    set last [string first $end_marker $text]
    if {$first < 0 || $last < $first} {
        puts stderr "error: markers not found in $deck"
        exit 1
    }
    set head [string range $text 0 [expr {$first + [string length $begin_marker]}]]
    set tail [string range $text $last end]
    set handle [open $deck w]
    puts -nonewline $handle $head
    puts $handle [join [lrange $body 1 end] "\n"]
    puts -nonewline $handle $tail
    close $handle
    puts "wrote [llength $body] lines to $deck"
}

# Generate both sides
set dac_body {}
set drive_body {}
foreach letter {P N} {
    puts "typing side $letter"
    lassign [side $letter] lines gates
    lappend dac_body {*}$lines
    lappend drive_body {*}$gates
}

fill $dac_deck $dac_body
fill $drive_deck $drive_body
