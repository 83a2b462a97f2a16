# GUNSAR bench measurements

package require Tcl 8.6

namespace eval gunsar {
    variable full_scale_codes 1024
}

# Read the lines of a record that hold anything, each with its number and its fields
proc gunsar::record_lines {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend lines $number $line $fields
        }
    }
    return $lines
}

# Read a figure printed as a line "name = value", or fail with the message
proc gunsar::printed_figure {text name message} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error $message
    }
    return $value
}

# Read the engine's event log
# The first search's end is kept as cal_done, since a requested search ends later in the log.
proc gunsar::read_log {path} {
    set log [dict create release {} cal_done {} searches {} samples {} codes {} fires {} decisions {} \
        standby {} busy {} means {}]
    set shape [dict create release 2 reset 2 fire 2 sample 2 search 2 decision 3 code 3 \
        standby 3 busy 3 mean 3 cal_done 6]
    foreach {number line fields} [record_lines $path "engine log"] {
        set kind [lindex $fields 0]
        if {![dict exists $shape $kind] || [llength $fields] != [dict get $shape $kind]} {
            error "unreadable line $number of $path: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {$value ni {clocks trim} && ![string is double -strict $value]} {
                    error "unreadable line $number of $path: $line"
            }
        }
        set time [lindex $fields 1]
        set value [lindex $fields 2]
        if {$kind in {standby busy} && $value ni {0 1}} {
            error "unreadable line $number of $path: $line"
        }
        switch -- $kind {
            release  { dict set log release $time }
            reset    { }
            search   { }
            fire     { dict lappend log fires $time }
            sample   { dict lappend log samples $time }
            decision { dict lappend log decisions [list $time $value] }
            code     { dict lappend log codes [list $time $value] }
            standby  { dict lappend log standby [list $time $value] }
            busy     { dict lappend log busy [list $time $value] }
            mean     { dict lappend log means [list $time $value] }
            cal_done {
                if {[lindex $fields 2] ne "clocks" || [lindex $fields 4] ne "trim"} {
                            error "unreadable line $number of $path: $line"
                }
                set search [list $time [lindex $fields 3] [lindex $fields 5]]
                if {[dict get $log cal_done] eq ""} {
                    dict set log cal_done $search
                }
                dict lappend log searches $search
            }
        }
    }
    return $log
}

# Read the stimulus that the deck wrote
proc gunsar::read_stimulus {path} {
    set stimulus [dict create levels {} steps {} windows {} readings {} cal_requests {}]
    foreach {number line fields} [record_lines $path "stimulus file"] {
        set kind [lindex $fields 0]
        set values [lrange $fields 1 end]
        foreach value $values {
            if {$kind ne "window" && ![string is double -strict $value]} {
                error "unreadable line $number of $path: $line"
            }
        }
        switch -- $kind {
            lsb    { dict set stimulus lsb [lindex $values 0] }
            level  { dict lappend stimulus levels [lindex $values 0] }
            step   { dict lappend stimulus steps [lindex $values 0] }
            sine   {
                if {[llength $values] != 4} {
                    error "sine needs amplitude, frequency, delay and offset on line $number of $path"
                }
                dict set stimulus sine $values
            }
            search {
                if {[llength $values] != 2 || [lindex $values 0] <= 0} {
                    error "search needs a positive step and a middle code on line $number of $path"
                }
                dict set stimulus search $values
            }
            reading {
                if {[llength $values] != 3 || ![string is integer -strict [lindex $values 2]]
                        || [lindex $values 2] < 0} {
                    error "a reading needs a start, a level and an average on line $number of $path"
                }
                dict lappend stimulus readings $values
            }
            cal_req {
                if {[llength $values] != 1} {
                    error "a calibration request needs one time on line $number of $path"
                }
                dict lappend stimulus cal_requests [lindex $values 0]
            }
            window {
                if {[llength $values] != 3 || ![string is double -strict [lindex $values 1]]
                        || ![string is double -strict [lindex $values 2]]} {
                    error "a window needs a name, a start and an end on line $number of $path"
                }
                dict lappend stimulus windows $values
            }
            default {
                error "unknown stimulus line $number of $path: $line"
            }
        }
    }
    if {![dict exists $stimulus lsb]} {
        error "the stimulus file $path gives no lsb"
    }
    return $stimulus
}

# Ideal code of a differential input, clamped to the code range
proc gunsar::ideal_code {vdiff lsb} {
    variable full_scale_codes
    set code [expr {int(floor($vdiff / $lsb)) + $full_scale_codes / 2}]
    return [expr {min(max($code, 0), $full_scale_codes - 1)}]
}

# Calibration clocks, given only for a trim code that is not at either end
proc gunsar::calibration_clocks {log} {
    set done [dict get $log cal_done]
    if {$done eq ""} {
        error "calibration never finished"
    }
    lassign $done time clocks trim
    if {$trim < 1 || $trim > 126} {
        error "final trim code $trim is at the end of its range, so the search did not settle"
    }
    return $clocks
}

# Worst code error against a list of input levels, in order
proc gunsar::level_error {codes levels lsb} {
    if {[llength $codes] < [llength $levels] || [llength $levels] == 0} {
        error "[llength $codes] codes for [llength $levels] levels"
    }
    set worst 0
    foreach code $codes level $levels {
        if {$level eq ""} break
        set error [expr {abs($code - [ideal_code $level $lsb])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Shift of one code transition from its ideal input, from equally spaced steps across it
# The count of steps that convert below the transition places it to half a step, and a
# staircase that converts all low or all high gives the bound at its far end.
proc gunsar::transition_shift {codes steps lsb} {
    set count [llength $steps]
    if {$count < 2 || [llength $codes] != $count} {
        error "[llength $codes] codes for $count steps"
    }
    set spacing [expr {([lindex $steps end] - [lindex $steps 0]) / ($count - 1)}]
    if {$spacing <= 0} {
        error "the steps must rise"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $steps $index] - [lindex $steps [expr {$index - 1}]]}]
        if {abs($gap - $spacing) > 1e-3 * $spacing} {
            error "the steps are not equally spaced"
        }
    }
    set low_code [ideal_code [lindex $steps 0] $lsb]
    set high_code [ideal_code [lindex $steps end] $lsb]
    if {$high_code != $low_code + 1} {
        error "the steps span codes $low_code to $high_code, not one transition"
    }
    set ideal [expr {($high_code - 512) * $lsb}]
    set below 0
    foreach code $codes {
        if {$code < $high_code} { incr below }
    }
    set measured [expr {[lindex $steps 0] - $spacing / 2.0 + $below * $spacing}]
    return [list [expr {($measured - $ideal) / $lsb}] $high_code [expr {$below == 0 || $below == $count}]]
}

# Sine value at a time in seconds
proc gunsar::sine_value {sine time} {
    lassign $sine amplitude frequency delay offset
    return [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $frequency * ($time - $delay))}]
}

# Fit one tracking delay over 0 to 10 ns for the smallest worst error
proc gunsar::sine_error {samples codes sine lsb} {
    if {[llength $samples] == 0 || [llength $samples] != [llength $codes]} {
        error "[llength $samples] sampling instants for [llength $codes] codes"
    }
    set worst_by_delay {}
    for {set step 0} {$step <= 200} {incr step} {
        set delay [expr {$step * 0.05e-9}]
        set worst 0
        foreach time $samples code $codes {
            set ideal [ideal_code [sine_value $sine [expr {$time - $delay}]] $lsb]
            set worst [expr {max($worst, abs($code - $ideal))}]
        }
        lappend worst_by_delay $delay $worst
    }
    set best_error [tcl::mathfunc::min {*}[dict values $worst_by_delay]]

    # Take the middle of the delays that reach the best error, since quantisation leaves a flat range.
    set best_delays {}
    dict for {delay worst} $worst_by_delay {
        if {$worst == $best_error} { lappend best_delays $delay }
    }
    set best_delay [expr {([lindex $best_delays 0] + [lindex $best_delays end]) / 2.0}]
    return [list $best_error [expr {$best_delay * 1e9}]]
}

# Read the trials of the bench's threshold search
proc gunsar::read_trials {path} {
    set trials {}
    foreach {number line fields} [record_lines $path "search log"] {
        lassign $fields kind time level decision
        if {$kind ne "trial" || [llength $fields] != 4 || ![string is double -strict $time]
                || ![string is integer -strict $level] || $decision ni {0 1}} {
            error "unreadable line $number of $path: $line"
        }
        lappend trials [list $time $level $decision]
    }
    return $trials
}

# Search trials in a time window, as input and decision pairs
proc gunsar::window_trials {trials stimulus name} {
    if {![dict exists $stimulus search]} {
        error "the stimulus gives no search step"
    }
    lassign [dict get $stimulus search] step middle
    set window ""
    foreach candidate [dict get $stimulus windows] {
        if {[lindex $candidate 0] eq $name} { set window $candidate }
    }
    if {$window eq ""} {
        error "the stimulus has no window $name"
    }
    lassign $window name start end
    set pairs {}
    foreach trial $trials {
        lassign $trial time level decision
        set time [expr {$time * 1e-9}]
        if {$time >= $start && $time <= $end} {
            lappend pairs [list [expr {($level - $middle) * $step}] $decision]
        }
    }
    return $pairs
}

# Switching input of a comparator, between the highest input decided low and the lowest decided high
proc gunsar::switching_input {pairs {resolution Inf}} {
    set highest_low -Inf
    set lowest_high Inf
    foreach pair $pairs {
        lassign $pair input decision
        if {$decision} {
            set lowest_high [expr {min($lowest_high, $input)}]
        } else {
            set highest_low [expr {max($highest_low, $input)}]
        }
    }
    if {$highest_low == -Inf || $lowest_high == Inf} {
        error "the search never crossed the switching input"
    }
    if {$lowest_high - $highest_low > $resolution} {
        error [format "the search ended %.3g V wide, wider than %.3g V" \
            [expr {$lowest_high - $highest_low}] $resolution]
    }
    return [expr {($highest_low + $lowest_high) / 2.0}]
}

# Mean code in each window, and the worst shift from the clean one
proc gunsar::ripple_shift {log stimulus} {
    set means [dict create]
    foreach window [dict get $stimulus windows] {
        lassign $window name start end
        set codes {}
        foreach sample [dict get $log samples] entry [dict get $log codes] {
            if {$sample eq "" || $entry eq ""} break
            set time [expr {$sample * 1e-9}]
            if {$time >= $start && $time <= $end} {
                lappend codes [lindex $entry 1]
            }
        }
        if {[llength $codes] == 0} {
            error "no conversion in window $name"
        }
        dict set means $name [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    }
    if {![dict exists $means clean]} {
        error "the stimulus has no clean window"
    }
    set clean [dict get $means clean]
    set worst 0.0
    set worst_name ""
    dict for {name mean} $means {
        if {$name eq "clean"} continue
        set shift [expr {abs($mean - $clean)}]
        if {$shift >= $worst} {
            set worst $shift
            set worst_name $name
        }
    }
    if {$worst_name eq ""} {
        error "the stimulus has no rippled window"
    }
    return [list $worst $worst_name $means]
}

# Sampling instants in seconds of the first count conversions
proc gunsar::sampling_instants {log count} {
    set instants {}
    foreach time [lrange [dict get $log samples] 0 [expr {$count - 1}]] {
        lappend instants [expr {$time * 1e-9}]
    }
    return $instants
}

# Codes of the conversions, in order
proc gunsar::code_values {log} {
    set codes {}
    foreach entry [dict get $log codes] {
        lappend codes [lindex $entry 1]
    }
    return $codes
}

# Read the supply currents that a deck wrote, one row of time and currents a line
# The file holds each vector beside its own time column, as ngspice's wrdata writes them.
proc gunsar::read_currents {path count} {
    set rows {}
    set last -Inf
    foreach {number line fields} [record_lines $path "current file"] {
        if {[llength $fields] != 2 * $count} {
            error "unreadable line $number of $path: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "unreadable line $number of $path: $line"
            }
        }
        set time [lindex $fields 0]
        foreach {column_time value} $fields {
            if {$column_time != $time} {
                error "unreadable line $number of $path: $line"
            }
        }
        if {$time < $last} {
            error "time runs backwards on line $number of $path"
        }
        set last $time
        lappend rows [concat $time [lmap {column_time value} $fields {set value}]]
    }
    if {[llength $rows] < 2} {
        error "the current file $path holds fewer than two rows"
    }
    return $rows
}

# Charge of one current column between two times, by the trapezoidal rule
proc gunsar::charge {rows column start end} {
    if {$end <= $start} {
        error "the window from $start to $end s is empty"
    }
    if {$start < [lindex $rows 0 0] || $end > [lindex $rows end 0]} {
        error "the window from $start to $end s lies outside the currents"
    }
    set total 0.0
    set previous_time ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous_time ne "" && $time > $previous_time} {
            set low [expr {max($previous_time, $start)}]
            set high [expr {min($time, $end)}]
            if {$high > $low} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set at_low [expr {$previous_value + $slope * ($low - $previous_time)}]
                set at_high [expr {$previous_value + $slope * ($high - $previous_time)}]
                set total [expr {$total + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $total
}

# Mean of one current column between two times
proc gunsar::average_current {rows column start end} {
    return [expr {[charge $rows $column $start $end] / ($end - $start)}]
}

# Standby windows in seconds, each from settle after STANDBY rises to its fall
proc gunsar::standby_windows {log settle} {
    set windows {}
    set rise ""
    foreach entry [dict get $log standby] {
        lassign $entry time level
        set time [expr {$time * 1e-9}]
        if {$level && $rise eq ""} {
            set rise $time
        } elseif {!$level && $rise ne ""} {
            if {$time > $rise + $settle} {
                lappend windows [list [expr {$rise + $settle}] $time]
            }
            set rise ""
        }
    }
    return $windows
}

# Highest mean current of one column over the standby windows
proc gunsar::idle_current {rows windows column} {
    if {[llength $windows] == 0} {
        error "no standby window"
    }
    set worst -Inf
    foreach window $windows {
        set worst [expr {max($worst, [average_current $rows $column {*}$window])}]
    }
    return $worst
}

# Codes and mean of each requested reading
# A reading owns the codes after its START up to its MEAN_VALID, and its mean is the first
# after its START and before the next reading's.
proc gunsar::request_readings {log stimulus} {
    set requests [dict get $stimulus readings]
    if {[llength $requests] == 0} {
        error "the stimulus requests no reading"
    }
    set readings {}
    set previous -Inf
    foreach request $requests {
        if {[lindex $request 0] <= $previous} {
            error "the readings are not requested in time order"
        }
        set previous [lindex $request 0]
    }
    foreach request $requests next [lrange $requests 1 end] {
        lassign $request start level average
        set limit [expr {$next eq "" ? Inf : [lindex $next 0]}]
        set mean ""
        set mean_time $limit
        foreach entry [dict get $log means] {
            set time [expr {[lindex $entry 0] * 1e-9}]
            if {$time > $start && $time < $limit} {
                set mean [lindex $entry 1]
                set mean_time $time
                break
            }
        }
        set codes {}
        foreach entry [dict get $log codes] {
            set time [expr {[lindex $entry 0] * 1e-9}]
            if {$time > $start && $time <= $mean_time && $time < $limit} {
                lappend codes [lindex $entry 1]
            }
        }
        lappend readings [dict create start $start level $level average $average \
            codes $codes mean $mean mean_time [expr {$mean eq "" ? "" : $mean_time}]]
    }
    return $readings
}

# Worst error of the first conversion of each reading against its ideal code
proc gunsar::first_error {readings lsb} {
    set worst 0
    foreach reading $readings {
        set codes [dict get $reading codes]
        if {[llength $codes] == 0} {
            error [format "the reading requested at %.4g s gave no code" [dict get $reading start]]
        }
        set error [expr {abs([lindex $codes 0] - [ideal_code [dict get $reading level] $lsb])}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Count of readings whose mean is missing, short of codes, or not their sum shifted left
proc gunsar::mean_errors {readings} {
    set count 0
    foreach reading $readings {
        set average [expr {min([dict get $reading average], 4)}]
        set codes [dict get $reading codes]
        set mean [dict get $reading mean]
        if {$mean eq "" || [llength $codes] != (1 << $average)
                || $mean != ([tcl::mathop::+ 0 {*}$codes] << (4 - $average))} {
            incr count
        }
    }
    return $count
}

# AVDD charge of the first one-conversion reading, in all and above the idle current
# The idle current is that of the standby window that ends last before the reading's mean.
proc gunsar::reading_charge {readings windows rows} {
    foreach reading $readings {
        if {[dict get $reading average] == 0 && [dict get $reading mean_time] ne ""} {
            set start [dict get $reading start]
            set end [dict get $reading mean_time]
            set idle ""
            foreach window $windows {
                if {[lindex $window 1] <= $end} { set idle $window }
            }
            if {$idle eq ""} {
                error "no standby window precedes the reading at $start s"
            }
            set total [charge $rows 1 $start $end]
            set level [average_current $rows 1 {*}$idle]
            return [list $total [expr {$total - $level * ($end - $start)}]]
        }
    }
    error "no one-conversion reading gave a mean"
}
