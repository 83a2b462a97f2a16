#!/usr/bin/env tclsh
# GUNSAR model bench

source [file join [file dirname [file normalize [info script]]] gunsar_model_runs.tcl]

set points 4096
set cycles 1793
set sample_rate 1e6
set amplitude 1.17
set hits 16
set singles 4096
set groups 1024
set noisy_level [expr {68.5 * $gunsar::lsb}]

if {[catch {
    set folder [gunsar::setting SIGNOFF_DIR]
    puts "model bench at [gunsar::setting SIGNOFF_CORNER], model seed [gunsar::model_seed], in $folder"

    # Block simulations at the run's corner and sample
    lassign [gunsar::block_parameters $folder] parameters figures
    puts "parameters written to [file join $folder model.params]"

    # Near-Nyquist tone
    set frequency [expr {$cycles * $sample_rate / $points}]
    lassign [gunsar::model_run $folder sine $points \
        [list +mode=sine +count=$points +amplitude=$amplitude +frequency=$frequency]] sine_codes trim

    # Slow ramp past both ends of the range for the code density
    set overrange [expr {4 * $gunsar::lsb}]
    set ramp_count [expr {$hits * ($gunsar::full_scale_codes + 8)}]
    set ramp_end [expr {$gunsar::full_scale_codes / 2 * $gunsar::lsb + $overrange}]
    lassign [gunsar::model_run $folder ramp $ramp_count \
        [list +mode=ramp +count=$ramp_count +start=-$ramp_end +stop=$ramp_end]] ramp_codes

    # Noisy level at the centre of code 580, single codes and then means of 16
    set noisy [list +mode=noisy +level=$noisy_level +sigma=$gunsar::lsb]
    lassign [gunsar::model_run $folder single $singles \
        [concat $noisy +count=$singles +average=0] gunsar::read_means] single_codes
    lassign [gunsar::model_run $folder means $groups \
        [concat $noisy +count=$groups +average=4] gunsar::read_means] means
} message]} {
    puts stderr "model_bench.tcl: $message"
    exit 1
}

# Spectrum and linearity for the datasheet
# A converter that performs badly still gets every figure that its codes allow, and the
# bench exits 0, so that a row fails on its figure rather than on the run.
set handle [open [file join $folder spectrum.txt] w]
puts $handle "# bin frequency_hz power_dbfs, $points points of the model at $frequency Hz"
foreach line [gunsar::spectrum $sine_codes $sample_rate] {
    puts $handle [format "%d %.3f %.3f" {*}$line]
}
close $handle

if {[catch {gunsar::code_density $ramp_codes} density]} {
    puts "no dnl_lsb: $density"
    set density ""
} else {
    set handle [open [file join $folder linearity.txt] w]
    puts $handle "# code dnl_lsb inl_lsb, codes 0 and 1023 are not judged and carry 0, INL at each code's upper transition"
    for {set code 0} {$code < $gunsar::full_scale_codes} {incr code} {
        puts $handle [format "%d %.4f %.4f" $code [lindex [dict get $density dnl] $code] [lindex [dict get $density inl] $code]]
    }
    close $handle
    puts [format "%.1f hits a code" [dict get $density mean_hits]]
}

# Parameters beside the figures
set delays [lmap point [dict get $parameters tracking] {lindex $point 1}]
puts [format "unit capacitance %.3f fF on side P, parasitic %.1f and %.1f fF" \
    [expr {[lindex [dict get $parameters cap_p] 0] * 1e15}] \
    [expr {[dict get $parameters parasitic_p] * 1e15}] [expr {[dict get $parameters parasitic_n] * 1e15}]]
puts [format "preamplifier balance %.3f mV, gain %.2f, trim step at mid-code %.4f mV" \
    [expr {[dict get $figures balance] * 1e3}] [dict get $figures gain] [expr {[dict get $figures step] * 1e3}]]
puts [format "tracking delay %.3f to %.3f ns" [expr {[tcl::mathfunc::min {*}$delays] * 1e9}] \
    [expr {[tcl::mathfunc::max {*}$delays] * 1e9}]]
puts "the comparator noise is an estimate from .noise, since ngspice has no periodic noise analysis"
puts "model trim code $trim"
puts [format "offset_mv = %.4f" [expr {[dict get $parameters offset] * 1e3}]]
puts [format "centre_offset_mv = %.4f" [expr {[dict get $parameters centre_offset] * 1e3}]]
puts [format "noise_uv = %.2f" [expr {[dict get $parameters noise] * 1e6}]]
puts [format "tracking_spread_ns = %.4f" [expr {[dict get $figures spread] * 1e9}]]
puts [format "wake_offset_mv = %.4f" [expr {[dict get $parameters wake_offset] * 1e3}]]
puts [format "injection_search_mv = %.4f" [expr {[dict get $parameters injection_search] * 1e3}]]
puts [format "injection_mv = %.4f" [expr {[gunsar::interpolate [dict get $parameters injection] 0.0] * 1e3}]]

# Figures of the rows
if {[catch {gunsar::sine_fit $sine_codes $cycles} fit]} {
    puts "no enob: $fit"
} else {
    puts [format "sinad_db = %.3f" [dict get $fit sinad_db]]
    puts [format "enob = %.4f" [dict get $fit enob]]
}
if {[catch {gunsar::mean_sigma_ratio $means $single_codes} ratio]} {
    puts "no mean_sigma_ratio: $ratio"
} else {
    puts [format "single code sigma %.4f LSB over %d codes, mean sigma %.4f LSB over %d means of 16" \
        [gunsar::sigma $single_codes] $singles [gunsar::sigma $means] $groups]
    puts [format "mean_sigma_ratio = %.4f" $ratio]
}
if {$density ne ""} {
    puts [format "dnl_lsb = %.4f" [dict get $density worst_dnl]]
    puts [format "inl_lsb = %.4f" [dict get $density worst_inl]]
}
