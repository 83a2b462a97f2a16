# GUNSAR flow report reading

namespace eval flow {}

# Text of one report, which must exist
proc flow::read_report {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Variables printed by the flow's print- targets, as NAME: VALUE lines
proc flow::printed_values {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow printed no value of $name"
        }
    }
    return $values
}

# Violations left by detailed routing: the report's entries, which must agree with the last
# count in the routing log
proc flow::drc_violations {report_path log_path} {
    set report [flow::read_report $report_path "routing DRC report"]
    set log [flow::read_report $log_path "routing log"]

    if {![regexp {Complete detail routing} $log]} {
        error "detailed routing did not complete in $log_path"
    }
    set counts [regexp -all -inline -line {DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "no violation count in $log_path"
    }
    set logged [lindex $counts end]

    # Count the report's entries, and reject any line of another form
    set entries 0
    set number 0
    foreach line [split $report \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^srcs:( \S+)+$} $line]
                  && ![regexp {^bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$} $line]} {
            error "unreadable line $number of $report_path: $line"
        }
    }
    if {$entries != $logged} {
        error "$report_path lists $entries violations, its log $logged"
    }
    return $entries
}

# Antenna violations of the last check after routing, as violating nets
proc flow::antenna_violations {log_path} {
    set log [flow::read_report $log_path "routing log"]
    set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations\.?\s*$} $log]
    set pins [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations\.?\s*$} $log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "no antenna check in $log_path"
    }
    set net_count [lindex $nets end]
    set pin_count [lindex $pins end]
    if {($net_count == 0) != ($pin_count == 0)} {
        error "the antenna check in $log_path gives $net_count nets and $pin_count pins"
    }
    return $net_count
}

# Setup and hold slack of one OpenSTA run, in ns
proc flow::slacks {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(Error|sta\.tcl:)} $line]} {
            error "the timing run failed: $line"
        }
    }
    foreach {check name} {max setup min hold} {
        set found [regexp -all -inline -line "^worst slack $check (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "the timing run printed [expr {[llength $found] / 2}] worst $check slacks, not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
            error "unreadable worst $check slack: $value"
        }
        dict set result $name $value
    }
    if {![regexp -line {^unannotated_nets = (\d+)\s*$} $text -> unannotated]} {
        error "the timing run printed no unannotated_nets count"
    }
    if {$unannotated != 0} {
        error "$unannotated loaded nets have no parasitics"
    }
    return $result
}
