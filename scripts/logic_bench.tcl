#!/usr/bin/env tclsh
# GUNSAR engine logic benches

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

# Compile and run the reset test
puts "compiling the reset test in $folder"
set binary [file join $folder reset_tb.vvp]
if {[catch {
    exec iverilog -g2012 -o $binary [file join $root rtl gunsar_engine.sv] \
        [file join $root benches logic gunsar_engine_reset_tb.sv] 2>@1
} message]} {
    puts stderr "logic_bench.tcl: the reset test did not compile: $message"
    exit 1
}
puts "running the reset test"
if {[catch {exec vvp -n $binary} output]} {
    puts stderr "logic_bench.tcl: the reset test did not run: $output"
    exit 1
}
puts $output

# Pass on the figure only when the run printed it
if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]} {
    puts stderr "logic_bench.tcl: the reset test printed no unknown_outputs figure"
    exit 1
}
