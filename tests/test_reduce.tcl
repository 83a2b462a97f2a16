# GUNSAR reduced extraction tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts reduce_extraction.tcl]
source $script
set cases [file join $here cases reduce]

# Keep scratch files out of the source tree
set scratch [file join $here .. build test_reduce]
file mkdir $scratch
configure -tmpdir $scratch

proc counts {name threshold_ff} {
    lassign [reduce::netlist [file join $::cases $name] [expr {$threshold_ff * 1e-15}]] lines counts
    return [list [dict get $counts capacitors_dropped] [dict get $counts capacitors] \
        [dict get $counts transistors_dropped] [dict get $counts transistors] \
        [format %.3f [expr {[dict get $counts kept_farads] * 1e15}]] \
        [format %.3f [expr {[dict get $counts dropped_farads] * 1e15}]]]
}

# Known answers
puts "reducing the small case"
test reduce-known {at 0.1 fF one capacitor and the two shorted devices go} -body {
    counts small.spice 0.1
} -result {1 4 2 4 1.800 0.050}
test reduce-threshold {at 0.15 fF the 0.1 fF capacitor goes too, and 0.2 fF stays} -body {
    counts small.spice 0.15
} -result {2 4 2 4 1.700 0.150}
test reduce-lines {the kept lines are the input's, continuation included} -body {
    lassign [reduce::netlist [file join $cases small.spice] 1e-16] lines counts
    list [llength $lines] [lsearch -inline -glob $lines X1*] [lindex $lines 4] [lindex $lines end]
} -result {9 {} {+ w=1 l=0.15} {.ends cell}}

# Inputs that must fail
puts "reading broken cases"
test reduce-missing {a missing netlist fails} -body {
    counts no_such.spice 0.1
} -returnCodes error -match glob -result {cannot read netlist*}
test reduce-no-ends {a netlist without .ends fails} -body {
    counts no_ends.spice 0.1
} -returnCodes error -match glob -result {*no .ends line}
test reduce-bad-value {a garbled capacitor value fails} -body {
    counts bad_value.spice 0.1
} -returnCodes error -match glob -result {*capacitor C0: '2.0x-16' is not a value}
test reduce-again {a netlist already reduced fails} -body {
    counts reduced.spice 0.1
} -returnCodes error -match glob -result {*already reduced*}
test reduce-three-nets {a transistor with three nets fails} -body {
    counts three_nets.spice 0.1
} -returnCodes error -match glob -result {*transistor X2 needs four nets*}

# Command line
puts "running the command"
test reduce-command {the command writes the reduced netlist with its note} -body {
    set output [file join $scratch reduced_small.spice]
    file delete $output
    set printed [exec tclsh $script [file join $cases small.spice] $output 0.1]
    set handle [open $output r]
    set text [read $handle]
    close $handle
    list [string match "cell: dropped 1 of 4 capacitors*2 of 4 transistors*" $printed] \
        [llength [split [string trim $text] "\n"]] [string match "*\n* reduced from *" $text]
} -cleanup {
    file delete $output
} -result {1 10 1}
test reduce-overwrite {the command refuses to overwrite its input} -body {
    exec tclsh $script [file join $cases small.spice] [file join $cases small.spice] 0.1
} -returnCodes error -match glob -result {*would overwrite the input*}
test reduce-bad-threshold {a threshold that is not a number fails} -body {
    exec tclsh $script [file join $cases small.spice] [file join $scratch out.spice] 0.1x
} -returnCodes error -match glob -result {*is not a number of fF*}

cleanupTests
