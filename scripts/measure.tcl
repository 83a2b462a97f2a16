#!/usr/bin/env tclsh
# GUNSAR bench figures

source [file join [file dirname [file normalize [info script]]] gunsar_measure.tcl]

proc usage {} {
    puts stderr "usage: measure.tcl comparator_trim|converter|sine|ripple|request ?RUN_FOLDER?"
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
        request {
            set currents [gunsar::read_currents [file join $folder currents.txt] 3]
            set readings [gunsar::request_readings $log $stimulus]
            foreach reading $readings {
                puts [format "reading at %.4f us, AVERAGE %d: codes %s, mean %s" \
                    [expr {[dict get $reading start] * 1e6}] [dict get $reading average] \
                    [dict get $reading codes] [dict get $reading mean]]
            }
            if {[catch {gunsar::first_error $readings $lsb} error]} {
                puts "no first conversion error: $error"
            } else {
                puts "first_error_lsb = $error"
            }
            puts "mean_error = [gunsar::mean_errors $readings]"

            # Idle currents, skipping the first 250 ns of each window where the cells turn off
            set windows [gunsar::standby_windows $log 250e-9]
            if {[llength $windows] == 0} {
                puts "no idle currents: the run has no standby window"
            } else {
                set shortest [tcl::mathfunc::min {*}[lmap window $windows {
                    expr {[lindex $window 1] - [lindex $window 0]}}]]
                puts [format "%d standby windows, the shortest %.3f us after its first 250 ns" \
                    [llength $windows] [expr {$shortest * 1e6}]]
                foreach name {i_avdd_idle_ua i_vref_idle_ua i_iref_idle_ua} column {1 2 3} {
                    set worst [gunsar::idle_current $currents $windows $column]
                    puts [format "%s = %.3f" $name [expr {$worst * 1e6}]]
                }
            }

            # AVDD charge of the first one-conversion reading above the idle before it
            if {[catch {gunsar::reading_charge $readings $windows $currents} result]} {
                puts "no reading charge: $result"
            } else {
                lassign $result total above
                puts [format "AVDD charge from START to MEAN_VALID %.3f pC in all" [expr {$total * 1e12}]]
                puts [format "q_reading_pc = %.3f" [expr {$above * 1e12}]]
            }
        }
        default usage
    }
} message]} {
    puts stderr "measure.tcl: $message"
    exit 1
}
