#!/usr/bin/env tclsh
# GUNSAR converter bench

source [file join [file dirname [file normalize [info script]]] gunsar_model_runs.tcl]

if {[catch {
    set folder [gunsar::setting SIGNOFF_DIR]
    puts "converter bench at [gunsar::setting SIGNOFF_CORNER] in $folder"
    gunsar::spice_settings $folder

    # Transistor converter with the engine in co-simulation
    set log [gunsar::run_deck $folder converter benches/converter.spice]
    foreach {name what} {i_avdd_ua supply i_vref_ua reference} {
        puts "$name = [gunsar::printed_figure $log $name "the converter deck printed no $what current"]"
    }

    # Measure its codes as the deck bench did
    set status [catch {exec tclsh [file join $gunsar::root scripts measure.tcl] converter $folder} output]
    puts $output
    if {$status} {
        error "the converter measurement failed"
    }
    set stimulus [gunsar::read_stimulus [file join $folder stimulus.txt]]
    set levels [dict get $stimulus levels]
    set inputs [concat $levels [dict get $stimulus steps]]
    set transistor [gunsar::code_values [gunsar::read_log [file join $folder engine.log]]]

    # Model on the same inputs, from block simulations at this corner
    lassign [gunsar::block_parameters $folder] parameters figures
    set handle [open [file join $folder levels.txt] w]
    puts $handle [join $inputs "\n"]
    close $handle
    lassign [gunsar::model_run $folder levels [llength $inputs] [list +mode=levels +levels=levels.txt]] model trim
    set last [expr {[llength $levels] - 1}]
    set model_levels [lrange $model 0 $last]
    puts "model codes $model_levels"
    puts "model step codes [lrange $model $last+1 end]"
    puts "model trim code $trim"
    puts "agreement_lsb = [gunsar::agreement $model_levels [lrange $transistor 0 $last]]"

    # Place the transition across the steps on both, and withhold the gap if either lies beyond them
    set steps [dict get $stimulus steps]
    set shifts [dict create]
    foreach {name codes} [list transistor [lrange $transistor $last+1 end] model [lrange $model $last+1 end]] {
        lassign [gunsar::transition_shift $codes $steps [dict get $stimulus lsb]] shift code beyond
        if {$beyond} {
            puts [format "no transition_%s_lsb: the transition into code %d lies at least %.3f LSB %s ideal" \
                $name $code [expr {abs($shift)}] [expr {$shift < 0 ? "below" : "above"}]]
        } else {
            dict set shifts $name $shift
            puts [format "transition_%s_lsb = %.3f" $name [expr {abs($shift) < 5e-4 ? 0.0 : $shift}]]
        }
    }
    if {[dict size $shifts] == 2} {
        puts [format "transition_gap_lsb = %.3f" [gunsar::transition_gap [dict get $shifts transistor] [dict get $shifts model]]]
    }
} message]} {
    puts stderr "converter_bench.tcl: $message"
    exit 1
}
