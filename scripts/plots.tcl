#!/usr/bin/env tclsh
# GUNSAR datasheet plots

source [file join [file dirname [file normalize [info script]]] gunsar_measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build signoff gunsar spec]}]
set work [file join $root build plots]
file mkdir $work [file join $root doc img]

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Run gnuplot on one small PNG
proc plot_png {png xlabel ylabel key commands} {
    exec gnuplot << "
set terminal pngcairo size 640,400 font 'sans,10'
set output '$png'
set xlabel '$xlabel'
set ylabel '$ylabel'
set key $key
$commands
"
}

# Sine codes against the ideal, typical corner
puts "plotting the sine run at typical"
set folder [file join $runs sine typical]
set log [gunsar::read_log [file join $folder engine.log]]
set stimulus [gunsar::read_stimulus [file join $folder stimulus.txt]]
set lsb [dict get $stimulus lsb]
set codes [gunsar::code_values $log]
set lines {}
foreach time [gunsar::sampling_instants $log [llength $codes]] code $codes {
    lappend lines "[expr {$time * 1e6}] $code"
}
write_lines [file join $work sine.dat] $lines
lassign [dict get $stimulus sine] amplitude frequency
plot_png [file join $root doc img sine_typical.png] {time (us)} code below "
set samples 2000
set yrange \[0:1023\]
plot 512 + $amplitude * sin(2 * pi * $frequency * x * 1e-6) / $lsb title 'ideal' lw 1 lc rgb '#888888', \
     '[file join $work sine.dat]' using 1:2 with points pt 7 ps 0.8 lc rgb '#c03020' title 'transistor codes'
"

# Comparator offset before and after trim, every sample and corner
puts "plotting the comparator offsets"
set lines {}
set index 0
foreach corner {typical slow fast} {
    foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $runs comparator_trim] ${corner}_sample_*]] {
        set handle [open [file join $folder post.log]]
        set text [read $handle]
        close $handle
        if {[regexp {offset_before_mv = (\S+)} $text -> before] && [regexp {offset_after_lsb = (\S+)} $text -> after]} {
            lappend lines "$index $corner $before [expr {$after * $lsb * 1e3}]"
            incr index
        }
    }
}
if {[llength $lines] == 0} {
    error "no comparator_trim samples under $runs"
}
write_lines [file join $work offset.dat] $lines
plot_png [file join $root doc img offset_trim.png] {sample (20 each at typical, slow and fast)} {offset (mV)} below "
plot '[file join $work offset.dat]' using 1:3 with points pt 7 ps 0.8 lc rgb '#3060c0' title 'before trim (mid-code)', \
     '' using 1:4 with points pt 5 ps 0.8 lc rgb '#c03020' title 'after trim, magnitude', \
     [expr {$lsb * 1e3}] with lines dt 2 lc rgb '#888888' title '1 LSB'
"
puts "wrote doc/img/sine_typical.png and doc/img/offset_trim.png"
