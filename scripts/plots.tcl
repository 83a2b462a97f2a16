#!/usr/bin/env tclsh
# GUNSAR datasheet plots

set scripts [file dirname [file normalize [info script]]]
source [file join $scripts gunsar_measure.tcl]
source [file join $scripts plot_data.tcl]

set root [file dirname $scripts]
set work [file join $root build plots]
set images [file join $root doc img]
set names {sine offsets levels spectrum linearity power}

# Print the usage and stop
proc usage {} {
    puts stderr "usage: plots.tcl ?-corners typical,slow,fast? ?SPEC_FOLDER? ?PLOT ...?"
    puts stderr "PLOT is one of: $::names (default: all)"
    exit 2
}

# Write a data file for gnuplot
proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Draw one small PNG with gnuplot
# The PNG is drawn beside the data and moved into doc/img only once gnuplot has written it, so a
# failed plot never leaves half an image in place.
proc plot_png {name xlabel ylabel key commands} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian's gnuplot-nox)"
    }
    set scratch [file join $::work $name]
    file delete $scratch
    exec gnuplot << "
set terminal pngcairo size 640,400 font 'sans,10'
set output '$scratch'
set xlabel '$xlabel'
set ylabel '$ylabel'
set key $key
set grid lc rgb '#dddddd'
$commands
"
    if {![file exists $scratch] || [file size $scratch] == 0} {
        error "gnuplot wrote no $name"
    }
    file rename -force $scratch [file join $::images $name]
    puts "wrote doc/img/$name"
}

# Name the corners in words, as "typical, slow and fast"
proc corner_list {} {
    set corners $::corners
    if {[llength $corners] < 2} {
        return [lindex $corners 0]
    }
    return "[join [lrange $corners 0 end-1] {, }] and [lindex $corners end]"
}

# Name a folder from the project's root
proc show {folder} {
    return [string map [list $::root/ {}] $folder]
}

# Draw the sine codes against the ideal at typical
proc draw_sine {spec} {
    set folder [plot::run_folder $spec sine typical]
    puts "sine: codes from [show $folder]"
    set log [gunsar::read_log [file join $folder engine.log]]
    set stimulus [gunsar::read_stimulus [file join $folder stimulus.txt]]
    if {![dict exists $stimulus sine]} {
        error "the stimulus of [show $folder] gives no sine"
    }
    set lsb [dict get $stimulus lsb]
    set codes [gunsar::code_values $log]
    if {[llength $codes] == 0} {
        error "no codes in [show $folder]"
    }
    set lines {}
    foreach time [gunsar::sampling_instants $log [llength $codes]] code $codes {
        lappend lines "[expr {$time * 1e6}] $code"
    }
    set data [file join $::work sine.dat]
    write_lines $data $lines
    lassign [dict get $stimulus sine] amplitude frequency delay offset
    plot_png sine_typical.png {time (us)} code {outside top center horizontal} "
set samples 2000
set yrange \[0:1023\]
plot 512 + ($offset + $amplitude * sin(2 * pi * $frequency * (x * 1e-6 - $delay))) / $lsb title 'ideal' lw 1 lc rgb '#888888', \
     '$data' using 1:2 with points pt 7 ps 0.8 lc rgb '#c03020' title 'transistor codes'
"
}

# Draw the comparator offset before and after trim, every sample and corner
proc draw_offsets {spec} {
    set values [plot::read_values [file join $spec values.csv]]
    set pairs [plot::offset_pairs $values $::corners]
    set lines {}
    set index 0
    set lsb_mv ""
    foreach pair $pairs {
        lassign $pair where before after
        set folder [plot::run_folder $spec comparator_trim $where]
        set lsb_mv [expr {[dict get [gunsar::read_stimulus [file join $folder stimulus.txt]] lsb] * 1e3}]
        incr index
        lappend lines "$index $before [expr {$after * $lsb_mv}]"
    }
    puts "offsets: $index samples at [corner_list] from [show [file join $spec comparator_trim]] and [show [file join $spec values.csv]]"
    set data [file join $::work offset.dat]
    write_lines $data $lines
    set each [expr {$index / [llength $::corners]}]
    set label [expr {[llength $::corners] > 1 ? "$each each at [corner_list]" : "$each at [corner_list]"}]
    plot_png offset_trim.png "sample ($label)" {offset (mV)} {outside top center horizontal} "
set xrange \[0:[expr {$index + 1}]\]
set xtics [expr {$index <= 20 ? 1 : 10}]
plot '$data' using 1:2 with points pt 7 ps 0.8 lc rgb '#3060c0' title 'before trim (mid-code)', \
     '' using 1:3 with points pt 5 ps 0.8 lc rgb '#c03020' title 'after trim, magnitude', \
     $lsb_mv with lines dt 2 lc rgb '#888888' title '1 LSB'
"
}

# Draw the code error of the eight DC levels at each corner
proc draw_levels {spec} {
    set blocks {}
    set worst 0
    foreach corner $::corners {
        set folder [plot::run_folder $spec converter $corner]
        puts "levels: $corner from [show $folder]"
        set log [gunsar::read_log [file join $folder engine.log]]
        set stimulus [gunsar::read_stimulus [file join $folder stimulus.txt]]
        set lines [list "# $corner"]
        foreach entry [plot::level_errors $log $stimulus] {
            lassign $entry level ideal code error
            lappend lines "$level $error $ideal $code"
            set worst [expr {max($worst, abs($error))}]
        }
        lappend blocks [join $lines "\n"]
    }
    set data [file join $::work levels.dat]
    write_lines $data [list [join $blocks "\n\n\n"]]
    set range [expr {max(3, $worst + 1)}]
    set styles {{7 1.4 #3060c0} {5 1.0 #c03020} {9 0.9 #208040}}
    set series {}
    set block 0
    foreach corner $::corners {
        lassign [lindex $styles [expr {$block % [llength $styles]}]] type size colour
        lappend series "'$data' index $block using 1:2 with points pt $type ps $size lc rgb '$colour' title '$corner'"
        incr block
    }
    plot_png dc_levels.png {differential input (V)} {code error (LSB)} {top right} "
set yrange \[-$range:$range\]
set xrange \[-1.2:1.2\]
plot [join $series {, }], \
     2 with lines dt 2 lc rgb '#888888' title 'limit', -2 with lines dt 2 lc rgb '#888888' notitle
"
}

# Find the model run of the lowest ENOB
proc worst_model_run {spec} {
    set values [plot::read_values [file join $spec values.csv]]
    lassign [plot::extreme_value $values enob lowest] enob where
    set folder [plot::run_folder $spec model $where]
    return [list $folder $where $enob $values]
}

# Draw the model spectrum at the lowest ENOB
proc draw_spectrum {spec} {
    lassign [worst_model_run $spec] folder where enob
    puts "spectrum: lowest ENOB [format %.2f $enob] bit at $where, from [show $folder]"
    set lines {}
    foreach row [plot::read_spectrum [file join $folder spectrum.txt]] {
        lassign $row bin frequency power
        lappend lines "[expr {$frequency / 1e3}] $power"
    }
    set data [file join $::work spectrum.dat]
    write_lines $data $lines
    plot_png model_spectrum.png {frequency (kHz)} {power (dBFS)} off "
set title 'Model spectrum, $where, ENOB [format %.2f $enob] bit'
set yrange \[*:5\]
plot '$data' using 1:2 with lines lw 1 lc rgb '#3060c0'
"
}

# Draw the model DNL and INL against code, from the run of the spectrum
proc draw_linearity {spec} {
    lassign [worst_model_run $spec] folder where enob values
    set dnl [plot::value_at $values dnl_stretch $where]
    puts "linearity: $where, largest DNL [format %.3f $dnl] LSB, from [show $folder]"
    set lines {}
    foreach row [plot::read_linearity [file join $folder linearity.txt]] {
        lappend lines [join $row]
    }
    set data [file join $::work linearity.dat]
    write_lines $data $lines
    plot_png model_linearity.png code {} off "
set multiplot layout 2,1 title 'Model linearity, $where'
set xrange \[0:1023\]
set ylabel 'DNL (LSB)'
set xlabel ''
plot '$data' using 1:2 with impulses lc rgb '#3060c0', 0.5 with lines dt 2 lc rgb '#888888', -0.5 with lines dt 2 lc rgb '#888888'
set ylabel 'INL (LSB)'
set xlabel 'code'
plot '$data' using 1:3 with lines lc rgb '#c03020'
unset multiplot
"
}

# Draw the AVDD power against the reading rate in request mode at typical
# A reading of one conversion takes 17 clocks from the edge that takes START to standby again, so
# the rate stops at 16 MHz / 17.
proc draw_power {spec} {
    set folder [plot::run_folder $spec request typical]
    set figures [plot::reading_figures [file join $folder post.log]]
    set idle [dict get $figures i_avdd_idle_ua]
    set charge [dict get $figures q_reading_pc]
    puts "power: idle $idle uA and $charge pC a reading at typical, from [show $folder]"
    set lines {}
    foreach exponent {0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5} {
        set rate [expr {10 ** $exponent}]
        lappend lines "$rate [plot::reading_power_uw 1.8 $idle $charge $rate]"
    }
    set top [expr {16e6 / 17}]
    lappend lines "$top [plot::reading_power_uw 1.8 $idle $charge $top]"
    set data [file join $::work power.dat]
    write_lines $data $lines
    plot_png power_rate.png {reading rate (readings/s)} {AVDD power (uW)} {top left} "
set logscale xy
set xrange \[1:2e6\]
plot '$data' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '#3060c0' title 'one conversion a reading, typical'
"
}

# Read the arguments
set corners {typical slow fast}
set spec ""
set chosen {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "-corners"} {
        incr index
        if {$index >= [llength $argv]} usage
        set corners [split [lindex $argv $index] ,]
    } elseif {$argument in $names} {
        lappend chosen $argument
    } elseif {[string index $argument 0] eq "-" || $spec ne ""} {
        usage
    } else {
        set spec [file normalize $argument]
    }
}
if {$spec eq ""} {
    set spec [file join $root build signoff gunsar spec]
}
if {[llength $chosen] == 0} {
    set chosen $names
}

# Draw each plot, and stop at the first input that is missing or unreadable
if {[catch {
    if {![file isdirectory $spec]} {
        error "no spec folder $spec"
    }
    puts "plotting [join $chosen {, }] from [show $spec]"
    file mkdir $work $images
    foreach name $chosen {
        draw_$name $spec
    }
} message]} {
    puts stderr "plots.tcl: $message"
    exit 1
}
