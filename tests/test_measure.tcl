# GUNSAR measurement tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts gunsar_measure.tcl]
set lsb 2.34375e-3

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Ideal codes
test ideal-mid {zero input is code 512} -body {
    gunsar::ideal_code 0.0 $lsb
} -result 512
test ideal-sign {a negative input lies below mid-scale} -body {
    list [gunsar::ideal_code [expr {-10.5 * $lsb}] $lsb] [gunsar::ideal_code [expr {10.5 * $lsb}] $lsb]
} -result {501 522}
test ideal-clamp {inputs past full scale clamp to the ends} -body {
    list [gunsar::ideal_code 1.3 $lsb] [gunsar::ideal_code -1.3 $lsb]
} -result {1023 0}

# Figures printed as "name = value"
test printed-figure {the named line gives its value, not a neighbour's} -body {
    set text "i_avdd_ua = 161.352\ni_vref_ua = -28.0\n"
    list [gunsar::printed_figure $text i_avdd_ua none] [gunsar::printed_figure $text i_vref_ua none]
} -result {161.352 -28.0}
test printed-figure-missing {a figure that was not printed fails with the message} -body {
    gunsar::printed_figure "i_avdd_ua = 161.352\n" i_vref_ua "no reference current"
} -returnCodes error -result {no reference current}
test printed-figure-garbled {a value that is no number fails with the message} -body {
    gunsar::printed_figure "i_avdd_ua = 16x\n" i_avdd_ua "no supply current"
} -returnCodes error -result {no supply current}

# Calibration clocks
test clocks-good {a settled search gives its clocks} -body {
    gunsar::calibration_clocks [dict create cal_done {2001.7 30 49}]
} -result 30
test clocks-top {a search stuck at 127 gives no figure} -body {
    gunsar::calibration_clocks [dict create cal_done {2001.7 30 127}]
} -returnCodes error -match glob -result {*end of its range*}
test clocks-bottom {a search stuck at 0 gives no figure} -body {
    gunsar::calibration_clocks [dict create cal_done {2001.7 30 0}]
} -returnCodes error -match glob -result {*end of its range*}
test clocks-missing {no calibration fails} -body {
    gunsar::calibration_clocks [dict create cal_done {}]
} -returnCodes error -match glob -result {*never finished*}

# DC levels
test level-exact {codes at their centres} -body {
    gunsar::level_error {512 600} [list [expr {0.5 * $lsb}] [expr {88.5 * $lsb}]] $lsb
} -result 0
test level-worst-first {the larger error first} -body {
    gunsar::level_error {515 601} [list [expr {0.5 * $lsb}] [expr {88.5 * $lsb}]] $lsb
} -result 3
test level-worst-last {the larger error last} -body {
    gunsar::level_error {513 597} [list [expr {0.5 * $lsb}] [expr {88.5 * $lsb}]] $lsb
} -result 3
test level-short {too few codes fail} -body {
    gunsar::level_error {512} [list 0.001 0.002] $lsb
} -returnCodes error -match glob -result {*1 codes for 2 levels*}

# Transition placed by quarter-LSB steps
proc transition_steps {} {
    return [lmap offset {-0.375 -0.125 0.125 0.375} {expr {(199 + $offset) * $::lsb}}]
}
test transition-ideal {two steps each side put the transition on its ideal input} -body {
    gunsar::transition_shift {710 710 711 711} [transition_steps] $lsb
} -result {0.0 711 0}
test transition-low {a transition one step low is a quarter LSB below ideal} -body {
    format %.3f [lindex [gunsar::transition_shift {710 711 711 711} [transition_steps] $lsb] 0]
} -result -0.250
test transition-high {a transition one step high is a quarter LSB above ideal} -body {
    format %.3f [lindex [gunsar::transition_shift {710 710 710 711} [transition_steps] $lsb] 0]
} -result 0.250
test transition-beyond {steps that all convert high give the bound and say so} -body {
    lassign [gunsar::transition_shift {711 711 711 712} [transition_steps] $lsb] shift code beyond
    list [format %.3f $shift] $beyond
} -result {-0.500 1}
test transition-short {too few codes fail} -body {
    gunsar::transition_shift {710 711} [transition_steps] $lsb
} -returnCodes error -match glob -result {*2 codes for 4 steps*}
test transition-span {steps that straddle no single transition fail} -body {
    gunsar::transition_shift {710 711} [list [expr {198.5 * $lsb}] [expr {200.5 * $lsb}]] $lsb
} -returnCodes error -match glob -result {*not one transition*}

# Sine with a tracking delay
proc sine_case {delay} {
    set sine [list 1.17 437.5e3 0.0 0.0]
    set samples {}
    set codes {}
    for {set k 0} {$k < 16} {incr k} {
        set time [expr {2.1e-6 + $k * 1e-6}]
        lappend samples $time
        lappend codes [gunsar::ideal_code [gunsar::sine_value $sine [expr {$time - $delay}]] $::lsb]
    }
    return [list $samples $codes $sine]
}
test sine-delay {a pure delay is found and gives no error} -body {
    lassign [sine_case 3e-9] samples codes sine
    lassign [gunsar::sine_error $samples $codes $sine $lsb] error delay
    list $error [expr {abs($delay - 3.0) < 0.5}]
} -result {0 1}
test sine-code-error {one wrong code shows in full} -body {
    lassign [sine_case 0.0] samples codes sine
    lset codes 5 [expr {[lindex $codes 5] + 4}]
    lindex [gunsar::sine_error $samples $codes $sine $lsb] 0
} -result 4
test sine-sign {a negative delay is out of the fitted range} -body {
    lassign [sine_case -5e-9] samples codes sine
    expr {[lindex [gunsar::sine_error $samples $codes $sine $lsb] 0] > 2}
} -result 1
test sine-count {codes and instants must pair} -body {
    gunsar::sine_error {1e-6 2e-6} {512} {1.17 437.5e3 0 0} $lsb
} -returnCodes error -match glob -result {*2 sampling instants for 1 codes*}

# Comparator switching input
proc search_pairs {switch step bits} {
    set middle [expr {1 << ($bits - 1)}]
    set level $middle
    set trial $middle
    set pairs {}
    while {$trial > 0} {
        set input [expr {($level - $middle) * $step}]
        set decision [expr {$input > $switch}]
        lappend pairs [list $input $decision]
        if {$decision} { set level [expr {$level & ~$trial}] }
        set trial [expr {$trial >> 1}]
        set level [expr {$level | $trial}]
    }
    return $pairs
}
test switch-positive {a positive switching input} -body {
    format %.4f [expr {[gunsar::switching_input [search_pairs 0.00153 15.625e-6 12]] * 1e3}]
} -result 1.5234
test switch-negative {a negative switching input keeps its sign} -body {
    format %.4f [expr {[gunsar::switching_input [search_pairs -0.00307 15.625e-6 12]] * 1e3}]
} -result -3.0703
test switch-order {the trials may come in either order} -body {
    set pairs [search_pairs -0.00307 15.625e-6 12]
    lmap order [list $pairs [lreverse $pairs]] {
        format %.4f [expr {[gunsar::switching_input $order] * 1e3}]
    }
} -result {-3.0703 -3.0703}
test switch-none {a search that never switches fails} -body {
    gunsar::switching_input [search_pairs 0.04 15.625e-6 12]
} -returnCodes error -match glob -result {*never crossed*}
test switch-short {a search cut short fails} -body {
    gunsar::switching_input [lrange [search_pairs 0.00153 15.625e-6 12] 0 8] 23.4e-6
} -returnCodes error -match glob -result {*wider than*}

# Ripple shift
proc ripple_case {means} {
    set samples {}
    set codes {}
    set windows {}
    set time 0.0
    foreach {name values} $means {
        set end [expr {$time + 1000.0 * [llength $values] - 1.0}]
        lappend windows [list $name [expr {$time * 1e-9}] [expr {$end * 1e-9}]]
        foreach value $values {
            lappend samples $time
            lappend codes [list [expr {$time + 700}] $value]
            set time [expr {$time + 1000.0}]
        }
    }
    return [list [dict create samples $samples codes $codes] [dict create windows $windows]]
}
test ripple-worst-up {the worse window comes first} -body {
    lassign [ripple_case {clean {511 512} up {513 513} down {510 511}}] log stimulus
    lrange [gunsar::ripple_shift $log $stimulus] 0 1
} -result {1.5 up}
test ripple-worst-down {the worse window comes last} -body {
    lassign [ripple_case {clean {511 512} up {512 512} down {509 510}}] log stimulus
    lrange [gunsar::ripple_shift $log $stimulus] 0 1
} -result {2.0 down}
test ripple-no-clean {no clean window fails} -body {
    lassign [ripple_case {up {512 512} down {509 510}}] log stimulus
    gunsar::ripple_shift $log $stimulus
} -returnCodes error -match glob -result {*no clean window*}

# Charge and idle current from a current file
proc current_rows {values} {
    set rows {}
    set time 0.0
    foreach value $values {
        lappend rows [list $time $value]
        set time [expr {$time + 1e-6}]
    }
    return $rows
}
test charge-ramp {a ramp from 0 to 2 uA over 1 us carries 1 pC} -body {
    format %.4f [expr {[gunsar::charge [current_rows {0 2e-6}] 1 0 1e-6] * 1e12}]
} -result 1.0000
test charge-part {a window inside a step is interpolated} -body {
    format %.4f [expr {[gunsar::charge [current_rows {0 2e-6}] 1 0.5e-6 1e-6] * 1e12}]
} -result 0.7500
test charge-sign {a current drawn the other way keeps its sign} -body {
    format %.4f [expr {[gunsar::charge [current_rows {-4e-6 -4e-6}] 1 0 1e-6] * 1e12}]
} -result -4.0000
test charge-outside {a window past the currents fails} -body {
    gunsar::charge [current_rows {0 2e-6}] 1 0 2e-6
} -returnCodes error -match glob -result {*outside the currents*}
test idle-worst-first {the higher idle current first} -body {
    set rows [current_rows {20e-6 20e-6 15e-6 15e-6}]
    format %.2f [expr {[gunsar::idle_current $rows {{0 1e-6} {2e-6 3e-6}} 1] * 1e6}]
} -result 20.00
test idle-worst-last {the higher idle current last} -body {
    set rows [current_rows {15e-6 15e-6 20e-6 20e-6}]
    format %.2f [expr {[gunsar::idle_current $rows {{0 1e-6} {2e-6 3e-6}} 1] * 1e6}]
} -result 20.00
test idle-none {no standby window fails} -body {
    gunsar::idle_current [current_rows {15e-6 15e-6}] {} 1
} -returnCodes error -match glob -result {*no standby window*}
test standby-windows {windows start after the settling time, and an open one is left out} -body {
    set log [dict create standby {{0 0} {1000 1} {3000 0} {4000 1}}]
    gunsar::standby_windows $log 250e-9
} -result {{1.25e-6 3e-6}}
test current-file-garbled {a garbled current line fails} -setup {
    set path [makeFile " 0 1e-6 0 2e-6\n 1e-6 1e-6 2e-6 2e-6\n" currents.txt]
} -body {
    gunsar::read_currents $path 2
} -returnCodes error -match glob -result {unreadable line 2*}

# Readings in request mode
proc reading_case {first_codes} {
    set log [dict create codes {} means {}]
    set requests {}
    set start 1.0
    foreach code $first_codes {
        lappend requests [list [expr {$start * 1e-6}] [expr {($code - 512 + 0.5) * $::lsb}] 0]
        dict lappend log codes [list [expr {($start + 1.2) * 1e3}] $code]
        dict lappend log means [list [expr {($start + 1.2) * 1e3}] [expr {$code << 4}]]
        set start [expr {$start + 2.5}]
    }
    return [list $log [dict create readings $requests]]
}
test first-error-exact {first codes on their levels} -body {
    lassign [reading_case {80 380}] log stimulus
    gunsar::first_error [gunsar::request_readings $log $stimulus] $lsb
} -result 0
test first-error-worst-first {the larger error first} -body {
    lassign [reading_case {80 380}] log stimulus
    dict set log codes [list {2200 83} {4700 381}]
    gunsar::first_error [gunsar::request_readings $log $stimulus] $lsb
} -result 3
test first-error-worst-last {the larger error last, below its level} -body {
    lassign [reading_case {80 380}] log stimulus
    dict set log codes [list {2200 81} {4700 377}]
    gunsar::first_error [gunsar::request_readings $log $stimulus] $lsb
} -result 3
test first-error-no-code {a reading with no code fails} -body {
    lassign [reading_case {80 380}] log stimulus
    dict set log codes [list {2200 80}]
    gunsar::first_error [gunsar::request_readings $log $stimulus] $lsb
} -returnCodes error -match glob -result {*gave no code*}
test readings-order {readings out of time order fail} -body {
    gunsar::request_readings [dict create codes {} means {}] \
        [dict create readings {{2e-6 0 0} {1e-6 0 0}}]
} -returnCodes error -match glob -result {*time order*}
test mean-good {a mean of four codes shifted left by two} -body {
    gunsar::mean_errors [list [dict create average 2 codes {700 700 701 700} mean 11204]]
} -result 0
test mean-shift {a mean shifted by four for AVERAGE 2 counts} -body {
    gunsar::mean_errors [list [dict create average 2 codes {700 700 701 700} mean 44816] \
        [dict create average 0 codes {80} mean 1280]]
} -result 1
test mean-missing {a reading with no mean or too few codes counts} -body {
    gunsar::mean_errors [list [dict create average 0 codes {80} mean {}] \
        [dict create average 2 codes {700 700 700} mean 8400]]
} -result 2

# Files
test log-missing {a missing log fails} -body {
    gunsar::read_log /nonexistent/engine.log
} -returnCodes error -match glob -result {no engine log*}
test log-garbled {a garbled line fails} -setup {
    set path [makeFile "release 100.0\ncode 2000 51x\n" garbled.log]
} -body {
    gunsar::read_log $path
} -returnCodes error -match glob -result {unreadable line 2*}
test stimulus-garbled {a garbled stimulus fails} -setup {
    set path [makeFile "lsb 2.34375e-3\nlevel 0.1.2\n" garbled.txt]
} -body {
    gunsar::read_stimulus $path
} -returnCodes error -match glob -result {unreadable line 2*}

# Whole command on recorded cases
set command [file join $here .. scripts measure.tcl]
test command-converter {a converter run gives its figures} -body {
    exec tclsh $command converter [file join $here cases converter_ok]
} -match glob -result {*dc_error_lsb = 1*cal_clocks = 30}
test command-saturated {a search at the end of its range gives no calibration time} -body {
    set output [exec tclsh $command converter [file join $here cases converter_saturated]]
    list [regexp {cal_clocks =} $output] [regexp {dc_error_lsb = 31} $output] [regexp {end of its range} $output]
} -result {0 1 1}
test command-garbled {a garbled run fails} -body {
    exec tclsh $command converter [file join $here cases converter_garbled]
} -returnCodes error -match glob -result {*unreadable*}
test command-comparator {a comparator run gives both offsets} -body {
    exec tclsh $command comparator_trim [file join $here cases comparator_trim_ok]
} -match glob -result {*final trim code 63*offset_before_mv = -0.2813*offset_after_lsb = 0.1200}
test command-comparator-saturated {a search pinned at the end of its range fails} -body {
    exec tclsh $command comparator_trim [file join $here cases comparator_trim_saturated]
} -returnCodes error -match glob -result {*never crossed*}
test command-comparator-garbled {a garbled search log fails} -body {
    exec tclsh $command comparator_trim [file join $here cases comparator_trim_garbled]
} -returnCodes error -match glob -result {*unreadable line 12*}
test command-comparator-missing {a comparator run with no search log fails} -body {
    exec tclsh $command comparator_trim [file join $here cases comparator_trim_no_search]
} -returnCodes error -match glob -result {*no search log*}
test command-request {a request run gives its figures} -body {
    exec tclsh $command request [file join $here cases request_ok]
} -match glob -result {*first_error_lsb = 1*mean_error = 0*i_avdd_idle_ua = 18.000*i_vref_idle_ua = 14.500*i_iref_idle_ua = 10.000*q_reading_pc = 162.072}
test command-request-garbled {a garbled current file fails} -body {
    exec tclsh $command request [file join $here cases request_garbled]
} -returnCodes error -match glob -result {*unreadable line 5*}
test command-request-missing {a request run with no current file fails} -body {
    exec tclsh $command request [file join $here cases request_no_currents]
} -returnCodes error -match glob -result {*no current file*}
test command-missing {a run with no log fails} -body {
    exec tclsh $command converter [file join $here cases]
} -returnCodes error -match glob -result {*no engine log*}

cleanupTests
