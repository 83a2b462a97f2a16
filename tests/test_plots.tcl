# GUNSAR plot data tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts gunsar_measure.tcl]
source [file join $here .. scripts plot_data.tcl]
set cases [file join $here cases plots]
set lsb 2.34375e-3

# Keep scratch files out of the source tree
set scratch [file join $here .. build test_plots]
file mkdir $scratch
configure -tmpdir $scratch

# Figures of a spec folder
puts "reading figures"
test values-read {every figure is read with its place and netlist} -body {
    set values [plot::read_values [file join $cases values.csv]]
    set third [lindex $values 2]
    list [llength $values] [dict get $third row] [dict get $third where] [dict get $third value] [dict get $third netlist]
} -result {9 offset_before_trim {typical sample 1} -9.4688 schematic}
test values-missing {a missing file fails} -body {
    plot::read_values /nonexistent/values.csv
} -returnCodes error -match glob -result {no figures at*}
test values-header {a file without the header fails} -setup {
    set path [makeFile "enob,typical sample 1,9.9,bit,model\n" no_header.csv]
} -body {
    plot::read_values $path
} -returnCodes error -match glob -result {*does not begin with*}
test values-garbled {a value that is not a number fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nenob,typical sample 1,9.9,bit,model\nenob,slow sample 1,9.8x,bit,model\n" garbled.csv]
} -body {
    plot::read_values $path
} -returnCodes error -match glob -result {unreadable line 3*}
test values-short {a line with a field missing fails} -setup {
    set path [makeFile "row,where,value,unit,netlist\nenob,typical sample 1,9.9,bit\n" short.csv]
} -body {
    plot::read_values $path
} -returnCodes error -match glob -result {unreadable line 2*}

# Lowest and highest figure of a row
test extreme-lowest {the lowest ENOB and where it was taken} -body {
    plot::extreme_value [plot::read_values [file join $cases values.csv]] enob lowest
} -result {9.64 {slow sample 2}}
test extreme-lowest-reversed {the same in the other order} -body {
    plot::extreme_value [lreverse [plot::read_values [file join $cases values.csv]]] enob lowest
} -result {9.64 {slow sample 2}}
test extreme-highest {the highest offset after trim} -body {
    plot::extreme_value [plot::read_values [file join $cases values.csv]] offset_after_trim highest
} -result {0.2267 {typical sample 2}}
test extreme-highest-reversed {the same in the other order} -body {
    plot::extreme_value [lreverse [plot::read_values [file join $cases values.csv]]] offset_after_trim highest
} -result {0.2267 {typical sample 2}}
test extreme-none {a row without figures fails} -body {
    plot::extreme_value [plot::read_values [file join $cases values.csv]] agreement lowest
} -returnCodes error -match glob -result {no figure of row agreement}
test value-at {the figure of one sample} -body {
    plot::value_at [plot::read_values [file join $cases values.csv]] dnl_stretch {slow sample 2}
} -result 0.31
test value-at-missing {a sample without that figure fails} -body {
    plot::value_at [plot::read_values [file join $cases values.csv]] dnl_stretch {typical sample 1}
} -returnCodes error -match glob -result {no figure of row dnl_stretch at typical sample 1}

# Run folders
puts "naming run folders"
set spec [makeDirectory spec]
file mkdir [file join $spec model slow_sample_4] [file join $spec converter typical]
test folder-sample {a sample names its own folder} -body {
    file tail [plot::run_folder $spec model {slow sample 4}]
} -result slow_sample_4
test folder-corner {a corner alone names its folder} -body {
    file tail [plot::run_folder $spec converter typical]
} -result typical
test folder-missing {a run without its folder fails} -body {
    plot::run_folder $spec model {slow sample 5}
} -returnCodes error -match glob -result {no run folder*slow_sample_5}
test folder-garbled {a place that names no folder fails} -body {
    plot::run_folder $spec model {../slow}
} -returnCodes error -match glob -result {cannot name a run folder*}

# Offset pairs
proc offset_values {lines} {
    set path [makeFile "row,where,value,unit,netlist\n[join $lines \n]\n" offsets.csv]
    return [plot::read_values $path]
}
test offsets-order {samples come in corner and numeric order with both figures} -body {
    plot::offset_pairs [offset_values {
        {offset_after_trim,slow sample 10,0.3,LSB,schematic}
        {offset_before_trim,slow sample 10,4.5,mV,schematic}
        {offset_before_trim,typical sample 1,-2.0,mV,schematic}
        {offset_after_trim,slow sample 2,0.1,LSB,schematic}
        {offset_before_trim,slow sample 2,-7.5,mV,schematic}
        {offset_after_trim,typical sample 1,0.2,LSB,schematic}
    }] {typical slow}
} -result {{{typical sample 1} -2.0 0.2} {{slow sample 2} -7.5 0.1} {{slow sample 10} 4.5 0.3}}
test offsets-unpaired {a sample with one figure fails} -body {
    plot::offset_pairs [offset_values {
        {offset_before_trim,typical sample 1,-2.0,mV,schematic}
        {offset_after_trim,typical sample 1,0.2,LSB,schematic}
        {offset_before_trim,typical sample 2,1.0,mV,schematic}
    }] typical
} -returnCodes error -match glob -result {typical sample 2 has no offset_after_trim figure}
test offsets-corner {a corner without samples fails} -body {
    plot::offset_pairs [plot::read_values [file join $cases values.csv]] {typical fast}
} -returnCodes error -match glob -result {no offset figures at fast}

# Spectrum
puts "reading spectra"
test spectrum-read {every bin with its frequency and power} -body {
    set rows [plot::read_spectrum [file join $cases spectrum.txt]]
    list [llength $rows] [lindex $rows 3]
} -result {9 {3 187500.0 -0.3}}
test spectrum-missing {a missing spectrum fails} -body {
    plot::read_spectrum /nonexistent/spectrum.txt
} -returnCodes error -match glob -result {no spectrum at*}
test spectrum-garbled {a garbled line fails} -setup {
    set path [makeFile "0 0.0 -110.2\n1 62500.0 -9B.4\n2 125000.0 -101.7\n" spectrum_garbled.txt]
} -body {
    plot::read_spectrum $path
} -returnCodes error -match glob -result {unreadable line 2*}
test spectrum-gap {a missing bin fails} -setup {
    set path [makeFile "0 0.0 -110.2\n1 62500.0 -98.4\n3 187500.0 -0.3\n" spectrum_gap.txt]
} -body {
    plot::read_spectrum $path
} -returnCodes error -match glob -result {*gives bin 3 where bin 2 belongs}
test spectrum-falling {a frequency that falls fails} -setup {
    set path [makeFile "0 0.0 -110.2\n1 62500.0 -98.4\n2 50000.0 -0.3\n" spectrum_falling.txt]
} -body {
    plot::read_spectrum $path
} -returnCodes error -match glob -result {*does not rise in frequency at bin 2}
test spectrum-empty {a spectrum of comments alone fails} -setup {
    set path [makeFile "# bin frequency_hz power_dbfs\n" spectrum_empty.txt]
} -body {
    plot::read_spectrum $path
} -returnCodes error -match glob -result {*is empty}

# Linearity
puts "reading linearity"
proc linearity_file {name count {bad {}}} {
    set lines [list "# code dnl_lsb inl_lsb"]
    for {set code 0} {$code < $count} {incr code} {
        lappend lines [expr {$code == $bad ? "$code 0.1 O.2" : [format "%d %.2f %.3f" $code [expr {($code % 4) * 0.1 - 0.15}] [expr {$code * 0.001}]]}]
    }
    return [makeFile [join $lines \n] $name]
}
test linearity-read {every code with its DNL and INL} -body {
    set rows [plot::read_linearity [linearity_file linearity.txt 1024]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1023]
} -result {1024 {0 -0.15 0.000} {1023 0.15 1.023}}
test linearity-missing {a missing file fails} -body {
    plot::read_linearity /nonexistent/linearity.txt
} -returnCodes error -match glob -result {no linearity at*}
test linearity-short {a code short fails} -body {
    plot::read_linearity [linearity_file linearity_short.txt 1023]
} -returnCodes error -match glob -result {*has 1023 codes, not 1024}
test linearity-garbled {a garbled line fails} -body {
    plot::read_linearity [linearity_file linearity_garbled.txt 1024 700]
} -returnCodes error -match glob -result {unreadable line 702*}

# DC levels
puts "measuring level errors"
proc level_case {codes} {
    set log [dict create codes [lmap code $codes {list 0.0 $code}]]
    set stimulus [dict create lsb $::lsb levels [list [expr {-100.5 * $::lsb}] [expr {200.5 * $::lsb}]]]
    return [list $log $stimulus]
}
test levels-signed {errors keep their sign} -body {
    lassign [level_case {414 711}] log stimulus
    lmap entry [plot::level_errors $log $stimulus] {lrange $entry 1 end}
} -result {{411 414 3} {712 711 -1}}
test levels-extra {step codes after the levels are left out} -body {
    lassign [level_case {411 712 710 711}] log stimulus
    llength [plot::level_errors $log $stimulus]
} -result 2
test levels-short {too few codes fail} -body {
    lassign [level_case {411}] log stimulus
    plot::level_errors $log $stimulus
} -returnCodes error -match glob -result {1 codes for 2 levels}
test levels-run {a recorded converter run gives its codes against the ideal} -body {
    set folder [file join $here cases converter_ok]
    set errors [plot::level_errors [gunsar::read_log [file join $folder engine.log]] \
        [gunsar::read_stimulus [file join $folder stimulus.txt]]]
    lmap entry $errors {lindex $entry 3}
} -result {0 1}

# Power against reading rate
puts "testing the power against reading rate"
test reading-figures {the idle current and the charge of a reading are read} -body {
    set path [makeFile "i_avdd_idle_ua = 16.843\ni_vref_idle_ua = 14.399\nq_reading_pc = 145.005\n" request_post.log]
    set figures [plot::reading_figures $path]
    list [dict get $figures i_avdd_idle_ua] [dict get $figures q_reading_pc]
} -result {16.843 145.005}
test reading-figures-missing {a missing measurement fails} -body {
    plot::reading_figures /nonexistent/post.log
} -returnCodes error -match glob -result {no request measurement*}
test reading-figures-garbled {a charge that is not a number fails} -body {
    set path [makeFile "i_avdd_idle_ua = 16.843\nq_reading_pc = 14x\n" request_garbled.log]
    plot::reading_figures $path
} -returnCodes error -match glob -result {*gives no q_reading_pc}
test reading-figures-absent {a log without the idle current fails} -body {
    set path [makeFile "q_reading_pc = 145.005\n" request_short.log]
    plot::reading_figures $path
} -returnCodes error -match glob -result {*gives no i_avdd_idle_ua}
test reading-power-idle {at no reading the power is the idle current times the supply} -body {
    format %.3f [plot::reading_power_uw 1.8 16.0 145.0 0]
} -result 28.800
test reading-power-rate {at 10 kHz 145 pC adds 1.45 uA} -body {
    format %.3f [plot::reading_power_uw 1.8 16.0 145.0 1e4]
} -result 31.410
test reading-power-negative {a negative rate fails} -body {
    plot::reading_power_uw 1.8 16.0 145.0 -1
} -returnCodes error -match glob -result {*non-negative*}

# Whole script, on inputs that must stop it before anything is drawn
puts "running the plot script on bad inputs"
set command [file join $here .. scripts plots.tcl]
test command-no-folder {a missing spec folder stops the script} -body {
    exec tclsh $command /nonexistent/spec offsets
} -returnCodes error -match glob -result {*no spec folder /nonexistent/spec}
test command-garbled {garbled figures stop the script} -setup {
    set bad [makeDirectory bad_spec]
    makeFile "row,where,value,unit,netlist\noffset_before_trim,typical sample 1,-9.4x,mV,schematic\n" values.csv $bad
} -body {
    exec tclsh $command -corners typical $bad offsets
} -returnCodes error -match glob -result {*unreadable line 2*}
test command-no-model {a run without the model bench stops the spectrum} -body {
    exec tclsh $command $spec spectrum
} -returnCodes error -match glob -result {*no figures at*values.csv}
test command-unknown {an unknown plot is refused} -body {
    exec tclsh $command $spec spectra linearity
} -returnCodes error -match glob -result {*usage*}

cleanupTests
