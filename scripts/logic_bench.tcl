#!/usr/bin/env tclsh
# GUNSAR engine logic benches

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder

set engine [file join $root rtl gunsar_engine.sv]
set model [file join $root model gunsar_model.sv]
set parameters [file join $root tests cases model_nominal.params]

# Compile one bench, run it and return the figure it printed
# The benches include their shared pass rule from benches/logic.
proc run_bench {name figure sources arguments} {
    global folder root
    set binary [file join $folder $name.vvp]
    puts "compiling the $name bench in $folder"
    if {[catch {exec iverilog -g2012 -I [file join $root benches logic] -o $binary {*}$sources 2>@1} message]} {
        puts stderr "logic_bench.tcl: the $name bench did not compile: $message"
        exit 1
    }
    puts "running the $name bench"
    if {[catch {exec vvp -n $binary {*}$arguments} output]} {
        puts $output
        puts stderr "logic_bench.tcl: the $name bench did not run to its end"
        exit 1
    }
    foreach line [split $output \n] {
        if {![regexp "^$figure = " $line]} { puts $line }
    }
    if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
        puts stderr "logic_bench.tcl: the $name bench printed no $figure figure"
        exit 1
    }
    return $value
}

# Run the reset test, the equivalence run and the two model benches, then print both figures
set unknown [run_bench reset unknown_outputs \
    [list $engine [file join $root benches logic gunsar_engine_reset_tb.sv]] {}]
set mismatches [run_bench equivalence mismatches \
    [list $engine [file join $root benches logic gunsar_engine_reference.sv] \
         [file join $root benches logic gunsar_engine_equivalence_tb.sv]] {}]
set failures [run_bench model failures \
    [list $engine $model [file join $root benches logic gunsar_model_tb.sv]] \
    [list +parameters=$parameters +seed=1]]
set mode_failures [run_bench modes failures \
    [list $engine $model [file join $root benches logic gunsar_modes_tb.sv]] \
    [list +parameters=$parameters +seed=1]]

puts "continuous mode against the engine before the modes: $mismatches mismatches"
puts "model bench: $failures failures, request mode bench: $mode_failures failures"
puts "unknown_outputs = $unknown"
puts "failures = [expr {$failures + $mode_failures + $mismatches}]"
