#!/usr/bin/env tclsh
# Trim current DAC netlist writer
#
# Types out spice/gunsar_trim.spice, whose decoder, steering pairs and
# fingered unit cells are too many to keep by hand. Run it from the project root:
#   tclsh spice/gunsar_trim.tcl

set output [expr {[llength $argv] ? [lindex $argv 0] : "spice/gunsar_trim.spice"}]

# Device cards
proc junction {w} {
    set area [format %.4g [expr {$w * 0.29}]]
    set perimeter [format %.4g [expr {2 * $w + 0.58}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc pfet {name d g s w l} {
    return "$name $d $g $s AVDD sky130_fd_pr__pfet_01v8 w=$w l=$l [junction $w]"
}

proc pfet_lvt {name d g s w l} {
    return "$name $d $g $s AVDD sky130_fd_pr__pfet_01v8_lvt w=$w l=$l [junction $w]"
}

proc nfet {name d g s w l} {
    return "$name $d $g $s VSS sky130_fd_pr__nfet_01v8 w=$w l=$l [junction $w]"
}

# Logic gates of minimum length
proc inverter {name in out {low VSS}} {
    return [list \
        [pfet X${name}p $out $in AVDD 0.84 0.15] \
        [nfet X${name}n $out $in $low 0.42 0.15]]
}

proc nand {name inputs out} {
    set lines {}
    set below VSS
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        set in [lindex $inputs $i]
        lappend lines [pfet X${name}p$i $out $in AVDD 0.84 0.15]
        set node [expr {$i == $count - 1 ? $out : "${name}_n$i"}]
        lappend lines [nfet X${name}n$i $node $in $below 0.42 0.15]
        set below $node
    }
    return $lines
}

proc nor {name inputs out} {
    set lines {}
    set above AVDD
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        set in [lindex $inputs $i]
        set node [expr {$i == $count - 1 ? $out : "${name}_p$i"}]
        lappend lines [pfet X${name}p$i $node $in $above 0.84 0.15]
        lappend lines [nfet X${name}n$i $out $in VSS 0.42 0.15]
        set above $node
    }
    return $lines
}

# Unit current source and steering pair
set unit_w 2.5
set unit_l 20

# Junctions of a fingered device whose outer strips are sources
proc finger_junctions {finger_w count} {
    set strip_area [expr {$finger_w * 0.29}]
    set strip_perimeter [expr {2 * $finger_w + 0.58}]
    set drains [expr {($count + 1) / 2}]
    set sources [expr {$count / 2 + 1}]
    set values {}
    foreach {key strips} [list ad $drains as $sources pd $drains ps $sources] {
        set unit [expr {[string match a* $key] ? $strip_area : $strip_perimeter}]
        lappend values "$key=[format %.4g [expr {$strips * $unit}]]"
    }
    return [join $values " "]
}

# Units of one cell as the fingers of one device, so that each finger keeps the unit width.
# The layout draws separate units, which LVS merges into these devices. The kit models a fingered
# device a little differently from separate units (at slow the gate line sits 7.4 mV lower and the
# mid-code step differs by 1.8 %), so the extracted netlist, not this one, sets the figures.
proc units {cell count node} {
    global unit_w unit_l
    set width [expr {$unit_w * $count}]
    return [list "X${cell} $node ITRIM AVDD AVDD sky130_fd_pr__pfet_01v8 w=$width l=$unit_l nf=$count [finger_junctions $unit_w $count]"]
}

proc steering {cell node select} {
    set lines [inverter ${cell}_drive_n $select ${cell}_gate_n switch_low]
    lappend lines {*}[inverter ${cell}_drive_p ${cell}_gate_n ${cell}_gate_p switch_low]
    lappend lines [pfet_lvt X${cell}_to_p OUTP ${cell}_gate_p $node 1 0.35]
    lappend lines [pfet_lvt X${cell}_to_n OUTN ${cell}_gate_n $node 1 0.35]
    return $lines
}

# Cell switch, open in standby, between the units and the steering pair
proc sleep_switch {cell} {
    return [list [pfet X${cell}_sleep ${cell}_tail asleep ${cell}_units 4 0.15]]
}

proc block {comments lines} {
    set head [list ""]
    foreach comment $comments {
        lappend head "* $comment"
    }
    return [concat $head $lines]
}

set netlist [list \
    "* Trim current DAC" \
    "* Typed out by gunsar_trim.tcl beside this file, so edit the script and rerun it." \
    "" \
    ".subckt gunsar_trim TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE STANDBY ITRIM OUTP OUTN AVDD VSS"]

# Reference diode
lappend netlist "" \
    "* Reference diode, 13 units" \
    "* The bias block sinks 5 uA here, so Iu = 5 uA / 13 = 0.38 uA. Units are W = 2.5, L = 20" \
    "* (50 um2) for 0.6 % sigma of Iu at gm/Id near 7, which keeps the smallest one-code step" \
    "* within 10 % of nominal over five seeds. L = 20 is the longest that the kit's bins allow." \
    "* W/L is 1/8, a density at which the diode still leaves about 0.24 V across the bias mirror" \
    "* at the slow corner. The 39 pF of unit gates" \
    "* to AVDD hold the gate line on AVDD at 10 MHz, so ripple barely moves Iu."
lappend netlist {*}[units diode 13 ITRIM]

# Charge balance of the gate line in standby
set balance_fingers 38
set balance_width [expr {$unit_w * $balance_fingers}]
lappend netlist "" \
    "* Gate line charge balance, $balance_fingers units as one MOS capacitor" \
    "* In standby the cells' units sit at zero drain voltage and hold more channel charge than" \
    "* in saturation. At a wake that charge leaves through the gate line, which fell by 88 mV" \
    "* and was still 28 mV low 2 us later with a single unit here. These units take the same" \
    "* charge at the same moment, because their shorted drain and source rise from VSS to" \
    "* AVDD and invert their channel. Each unit more or less moves the comparator threshold" \
    "* after a wake by 0.1 mV. The drawn array couples the gate line to the balance plates too," \
    "* so 38 units suit the extracted trim DAC, where the threshold is within 0.09 mV of its" \
    "* steady value at every corner (wake bench on 35 to 43 units, 25 December 2026)." \
    "Xbalance balance_plates ITRIM balance_plates AVDD sky130_fd_pr__pfet_01v8 w=$balance_width l=$unit_l nf=$balance_fingers [finger_junctions $unit_w $balance_fingers]"

# Input buffers
set pins {TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CENTRE}
set lines {}
foreach pin $pins {
    set bit [string tolower $pin]
    lappend lines {*}[inverter input_$bit $pin ${bit}_n]
}
lappend netlist {*}[block {"Input buffers" "Gates are minimum size, because the code stays static while converting."} $lines]

# Standby buffers
set lines [inverter input_standby STANDBY awake]
lappend lines [pfet Xasleep_p asleep awake AVDD 2 0.15]
lappend lines [nfet Xasleep_n asleep awake VSS 1 0.15]
lappend lines [pfet Xbalance_drive_p balance_plates asleep AVDD 4 0.15]
lappend lines [nfet Xbalance_drive_n balance_plates asleep VSS 2 0.15]
lappend netlist {*}[block {
    "Standby buffers"
    "STANDBY comes from the logic at DVDD levels. The balance plates rise through a small"
    "inverter, so they take their charge over about the time in which the cells' units give"
    "theirs up. The gate line then dips by 11 mV at slow and 18 mV at typical for a moment,"
    "and is within 1.3 mV of its level 250 ns after the release (wake bench with the gate"
    "lines saved, 25 December 2026)."} $lines]

# Restored MSBs are named true6 to true4, because SPICE folds case and trim6 would be the pin TRIM6
set lines {}
foreach bit {6 5 4} {
    lappend lines {*}[inverter true_trim$bit trim${bit}_n true$bit]
}
lappend netlist {*}[block [list "True MSBs"] $lines]

# Thermometer decoder, outputs low when the cell is selected
set lines {}
lappend lines {*}[nor select1 {true6 true5 true4} select1_n]
lappend lines {*}[nor select2 {true6 true5} select2_n]
lappend lines {*}[nor both54 {trim5_n trim4_n} both54]
lappend lines {*}[nor select3 {true6 both54} select3_n]
lappend lines {*}[nand either54 {trim5_n trim4_n} either54]
lappend lines {*}[nand select5 {true6 either54} select5_n]
lappend lines {*}[nand select6 {true6 true5} select6_n]
lappend lines {*}[nand select7 {true6 true5 true4} select7_n]
lappend netlist {*}[block [list "Thermometer decoder, active low"] $lines]
lappend netlist "* Cell 4 is selected by TRIM6 alone and takes trim6_n."

# Unary cells
lappend netlist "" \
    "* Steering switches are LVT, W = 1, L = 0.35. Each cell's units reach them through a" \
    "* regular switch that opens in standby, because an LVT switch with its gate at AVDD leaks" \
    "* 0.46 uA at the fast corner and 105 C, the regular one 0.07 uA. The switch takes 24 mV at" \
    "* the slow corner, where every cell keeps 0.41 V (Vdsat 0.24 V). Both from operating points" \
    "* at those corners, 25 December 2026." \
    "* At typical and 0.74 V each output sees 25 fF with no cell on it," \
    "* 40 fF at mid-code and 55 fF with every cell on it (69 fF at the fast corner)."
set selects {select1_n select2_n select3_n trim6_n select5_n select6_n select7_n}
for {set cell 1} {$cell <= 7} {incr cell} {
    set lines [units unary$cell 16 unary${cell}_units]
    lappend lines {*}[sleep_switch unary$cell]
    lappend lines {*}[steering unary$cell unary${cell}_tail [lindex $selects [expr {$cell - 1}]]]
    lappend netlist {*}[block [list "Unary cell $cell, 16 Iu"] $lines]
}

# Binary cells
foreach {bit weight} {3 8 2 4 1 2 0 1} {
    set lines [units binary$bit $weight binary${bit}_units]
    lappend lines {*}[sleep_switch binary$bit]
    lappend lines {*}[steering binary$bit binary${bit}_tail trim${bit}_n]
    lappend netlist {*}[block [list "Binary cell $bit, $weight Iu"] $lines]
}

# Centring cell
set lines [list \
    "* Two units in series give Iu/2, a little less from the body effect of the lower one." \
    [pfet Xcentre_1 centre_mid ITRIM AVDD $unit_w $unit_l] \
    [pfet Xcentre_2 centre_units ITRIM centre_mid $unit_w $unit_l]]
lappend lines {*}[sleep_switch centre]
lappend lines {*}[steering centre centre_tail centre_n]
lappend netlist {*}[block [list "Centring cell, Iu/2"] $lines]

# Switch low level
set lines [units switch_low 4 switch_low]
for {set i 1} {$i <= 5} {incr i} {
    set below [expr {$i == 5 ? "VSS" : "switch_low_r$i"}]
    set above [expr {$i == 1 ? "switch_low" : "switch_low_r[expr {$i - 1}]"}]
    lappend lines "Xswitch_low_r$i $above $below VSS sky130_fd_pr__res_high_po_0p35 l=40"
}
lappend lines "Xswitch_low_c switch_low VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20"
lappend netlist {*}[block {
    "Switch low level, 4 Iu into 210 kOhm"
    "The steering switches turn on to about 0.3 V rather than VSS. Their sources then sit"
    "near 1.0 V, so they stay saturated at the preamplifier output level and hide the"
    "cell tails from it. The level comes from AVDD-tracking units into a resistor, so it"
    "holds still while AVDD ripples, and the MIM cap takes the driver kick when the code"
    "changes."} $lines]

lappend netlist "" ".ends gunsar_trim"

set file [open $output w]
puts $file [join $netlist "\n"]
close $file
puts "wrote $output"
