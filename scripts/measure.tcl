#!/usr/bin/env tclsh
# GUNSAR bench figures

source [file join [file dirname [file normalize [info script]]] gunsar_measure.tcl]

proc usage {} {
    puts stderr "usage: measure.tcl comparator_trim|converter|sine|ripple ?RUN_FOLDER?"
    exit 2
}

if {[llength $argv] < 1 || [llength $argv] > 2} usage
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [pwd]
}

if {[catch {
    set log [gunsar::read_log [file join $folder engine.log]]
    set stimulus [gunsar::read_stimulus [file join $folder stimulus.txt]]
    set lsb [dict get $stimulus lsb]
    puts "measuring $bench in $folder"

    switch -- $bench {
        comparator_trim {
            set trials [gunsar::read_trials [file join $folder search.log]]
            set width [expr {1.5 * [lindex [dict get $stimulus search] 0]}]
            set before [gunsar::switching_input [gunsar::window_trials $trials $stimulus before] $width]
            set after [gunsar::switching_input [gunsar::window_trials $trials $stimulus after] $width]
            lassign [dict get $log cal_done] time clocks trim
            puts "final trim code $trim"
            puts [format "offset_before_mv = %.4f" [expr {$before * 1e3}]]
            puts [format "offset_after_lsb = %.4f" [expr {abs($after) / $lsb}]]
        }
        converter {
            set codes [gunsar::code_values $log]
            set levels [dict get $stimulus levels]
            set steps [dict get $stimulus steps]
            set level_codes [lrange $codes 0 [expr {[llength $levels] - 1}]]
            set step_codes [lrange $codes [llength $levels] end]
            puts "codes $level_codes"
            puts "dc_error_lsb = [gunsar::level_error $level_codes $levels $lsb]"

            # Place the transition that the steps straddle
            puts "step codes $step_codes"
            if {[catch {gunsar::transition_shift $step_codes $steps $lsb} result]} {
                puts "no threshold: $result"
            } else {
                lassign $result shift code beyond
                if {$beyond} {
                    puts [format "no threshold: the transition into code %d lies at least %.3f LSB %s ideal, beyond the steps" $code [expr {abs($shift)}] [expr {$shift < 0 ? "below" : "above"}]]
                } else {
                    puts [format "transition into code %d at %+.3f LSB from ideal" $code $shift]
                    puts [format "threshold_lsb = %.3f" [expr {abs($shift)}]]
                }
            }

            # Withhold the calibration time of a search that ran to the end of its range
            if {[catch {gunsar::calibration_clocks $log} clocks]} {
                puts "no calibration time: $clocks"
            } else {
                puts "cal_clocks = $clocks"
            }
        }
        sine {
            if {![dict exists $stimulus sine]} { error "the stimulus gives no sine" }
            set codes [gunsar::code_values $log]
            set samples [gunsar::sampling_instants $log [llength $codes]]
            lassign [gunsar::sine_error $samples $codes [dict get $stimulus sine] $lsb] error delay
            puts "codes $codes"
            puts "error_lsb = $error"
            puts [format "aperture_ns = %.2f" $delay]
        }
        ripple {
            lassign [gunsar::ripple_shift $log $stimulus] shift name means
            dict for {window mean} $means {
                puts [format "mean code in %s: %.4f" $window $mean]
            }
            puts "worst window $name"
            puts [format "shift_lsb = %.4f" $shift]
        }
        default usage
    }
} message]} {
    puts stderr "measure.tcl: $message"
    exit 1
}
