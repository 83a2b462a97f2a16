#!/usr/bin/env tclsh
# GUNSAR transistor and model records of one tone

source [file join [file dirname [file normalize [info script]]] gunsar_model_runs.tcl]

set points 64
set cycles 31
set sample_rate 1e6
set amplitude 1.17

# Print ENOB and SFDR of one record
proc report {name codes} {
    global cycles
    set fit [gunsar::sine_fit $codes $cycles]
    lassign [gunsar::sfdr $codes $cycles] sfdr spur_bin
    puts [format "%s_enob = %.3f" $name [dict get $fit enob]]
    puts [format "%s_sinad_db = %.2f" $name [dict get $fit sinad_db]]
    puts [format "%s_sfdr_db = %.2f" $name $sfdr]
    puts [format "%s largest spur in bin %d" $name $spur_bin]
    return [dict get $fit enob]
}

if {[catch {
    set folder [gunsar::setting SIGNOFF_DIR]
    puts "sine record at [gunsar::setting SIGNOFF_CORNER] in $folder"
    gunsar::spice_settings $folder

    # Convert the tone on transistors, with the engine in co-simulation
    gunsar::run_deck $folder sine_record benches/sine_record.spice
    set log [gunsar::read_log [file join $folder engine.log]]
    set codes [gunsar::code_values $log]
    if {[llength $codes] < $points} {
        error "the transistor record holds [llength $codes] codes, not $points"
    }
    set codes [lrange $codes 0 [expr {$points - 1}]]
    set stimulus [gunsar::read_stimulus [file join $folder stimulus.txt]]
    set samples [gunsar::sampling_instants $log $points]
    lassign [gunsar::sine_error $samples $codes [dict get $stimulus sine] $gunsar::lsb] error delay
    puts "transistor codes $codes"
    puts [format "transistor worst error %s LSB at a tracking delay of %.2f ns" $error $delay]
    set transistor [report transistor $codes]

    # Convert the same tone on the model, from block simulations at this corner
    lassign [gunsar::block_parameters $folder] parameters figures
    set frequency [expr {$cycles * $sample_rate / $points}]
    lassign [gunsar::model_run $folder sine $points \
        [list +mode=sine +count=$points +amplitude=$amplitude +frequency=$frequency]] model_codes trim
    puts "model codes $model_codes"
    set model [report model $model_codes]
    puts [format "enob_gap = %.3f" [expr {$model - $transistor}]]
} message]} {
    puts stderr "sine_record_bench.tcl: $message"
    exit 1
}
