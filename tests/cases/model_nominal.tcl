#!/usr/bin/env tclsh
# Nominal model parameters for the logic testbench

set here [file dirname [file normalize [info script]]]
set path [file join $here model_nominal.params]

set unit 9.25e-15
set step 1.17e-3

# Collect the binary weights and the dummy unit
set caps {}
foreach weight {1 2 4 8 16 32 64 128 256 1} {
    lappend caps [format %.4e [expr {$weight * $unit}]]
}

# Collect the trim shifts, one step per code and zero at code 64
set shifts {}
for {set code 0} {$code < 128} {incr code} {
    lappend shifts [format %.5e [expr {(64 - $code) * $step}]]
}

set handle [open $path w]
puts $handle "# GUNSAR model parameters, nominal"
puts $handle "# Written by tests/cases/model_nominal.tcl. Round values for the typical corner,"
puts $handle "# not taken from a simulation."
puts $handle ""
puts $handle "# Reference (V) and temperature (C)"
puts $handle "vref 1.2"
puts $handle "temp_c 27"
puts $handle ""
puts $handle "# C0 to C8 and the dummy, binary multiples of a 9.25 fF unit (F)"
puts $handle "cap_p $caps"
puts $handle "cap_n $caps"
puts $handle ""
puts $handle "# Rest of each top plate to ground, comparator input and wires (F)"
puts $handle "parasitic_p 0.3e-12"
puts $handle "parasitic_n 0.3e-12"
puts $handle ""
puts $handle "# Switching input at trim code 64 with the centring cell off (V)"
puts $handle "offset 4.1e-3"
puts $handle ""
puts $handle "# Centring cell, half a trim step the other way after the search (V)"
puts $handle [format "centre_offset %.4e" [expr {-$step / 2.0}]]
puts $handle ""
puts $handle "# Input-referred comparator noise, 0.1 LSB rms (V)"
puts $handle "noise 0.234e-3"
puts $handle ""
puts $handle "# Threshold shift of codes 0 to 127 against code 64, 1.17 mV a code (V)"
puts $handle "trim_offset"
for {set first 0} {$first < 128} {incr first 8} {
    puts $handle "    [lrange $shifts $first [expr {$first + 7}]]"
}
puts $handle ""
puts $handle "# Tracking delay against one side's input, three points (V, s)"
puts $handle "tracking 3 0.0 1.9e-9 0.6 2.0e-9 1.2 2.1e-9"
puts $handle ""
puts $handle "# Comparator offset shift through the first frame or search after standby, none here (V)"
puts $handle "wake_offset 0.0"
puts $handle ""
puts $handle "# Top-plate difference left by the opening top-plate switches, none here (V, V)"
puts $handle "injection 2 -1.2 0.0 1.2 0.0"
puts $handle "injection_search 0.0"
close $handle
puts "wrote $path"
