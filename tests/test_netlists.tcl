# GUNSAR netlist name tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts netlist_names.tcl]
set cases [file join $here cases netlists]

proc case {name} {
    return [file join $::cases $name]
}

# Reading
puts "reading the netlist cases in $cases"
test read-ports {continued header lines give every port} -body {
    dict get [netlist_names::subcircuits [case clean.spice]] clean_buffer ports
} -result {IN OUT AVDD VSS}
test read-nets {nets of X, M, R and C lines, without comments or parameters} -body {
    dict get [netlist_names::subcircuits [case clean.spice]] clean_buffer nets
} -result {middle IN AVDD VSS OUT out_load}
test read-instances {an instance's last field is its subcircuit} -body {
    dict get [netlist_names::subcircuits [case clean.spice]] clean_pair nets
} -result {a_internal A VDD VSS b_internal B}
test read-top-level {elements outside a subcircuit are not read} -body {
    dict keys [netlist_names::subcircuits [case clean.spice]]
} -result {clean_buffer clean_pair}
test read-missing {a missing file fails} -body {
    netlist_names::subcircuits [case none.spice]
} -returnCodes error -match glob -result {cannot read netlist *none.spice}
test read-garbled {a subcircuit with no .ends fails} -body {
    netlist_names::subcircuits [case garbled.spice]
} -returnCodes error -match glob -result {*subcircuit garbled has no .ends}

# Case clashes
puts "checking the cases for nets that are ports in another case"
test clash-found {an inner net spelled as a port in another case is found} -body {
    netlist_names::case_clashes [case case_clash.spice]
} -result {{case_clash.spice: subcircuit case_clash: net trim6 is the port TRIM6}}
test clash-none {distinct names give no clash} -body {
    netlist_names::case_clashes [case clean.spice]
} -result {}
test clash-exact {a net spelled exactly as its port is the port} -body {
    netlist_names::case_clashes [case exact_port.spice]
} -result {}
test clash-garbled {a garbled netlist fails rather than passing} -body {
    netlist_names::case_clashes [case garbled.spice]
} -returnCodes error -match glob -result {*has no .ends}

# Project netlists
set netlists [lsort [glob -directory [file join $here .. spice] *.spice]]
test spice-found {the project has netlists to check} -body {
    expr {[llength $netlists] > 0}
} -result 1
foreach path $netlists {
    set name [file tail $path]
    puts "checking spice/$name"
    test spice-$name "no net of $name is a port in another case" -body {
        join [netlist_names::case_clashes $path] "\n"
    } -result {}
}

cleanupTests
