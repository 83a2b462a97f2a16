#!/usr/bin/env tclsh
# GUNSAR reduced extraction

package require Tcl 8.6

namespace eval reduce {}

proc usage {} {
    puts stderr "usage: reduce_extraction.tcl INPUT OUTPUT THRESHOLD_FF"
    exit 2
}

# Read a SPICE number with an optional scale, such as 2.1e-16, 0.21f or 0.21fF, in farads
proc reduce::farads {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number scale]} {
        error "'$text' is not a value"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {$number * $factor}]
}

# Group the lines of a netlist into statements, each with its first line's number and its lines
proc reduce::statements {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set statements {}
    set number 0
    foreach line [split [string trimright $text "\n"] "\n"] {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+"} {
            if {![llength $statements] || [lindex $statements end 0] eq "comment"} {
                error "$path line $number: continuation with no statement before it"
            }
            lset statements end 2 [concat [lindex $statements end 2] [list $line]]
            lset statements end 3 "[lindex $statements end 3] [string range $trimmed 1 end]"
            continue
        }
        set kind [expr {$trimmed eq "" || [string index $trimmed 0] eq "*" ? "comment" : "statement"}]
        lappend statements [list $kind $number [list $line] $trimmed]
    }
    return $statements
}

# Tell whether an instance's model is a MOS transistor of the kit
proc reduce::transistor_model {model} {
    return [regexp -nocase {(^|__)[np]fet_} $model]
}

# Reduce one netlist and return the lines to write and the counts
proc reduce::netlist {path threshold} {
    set lines {}
    set subcircuit ""
    set ended 0
    set kept_farads 0.0
    set dropped_farads 0.0
    set counts {capacitors 0 capacitors_dropped 0 transistors 0 transistors_dropped 0}

    foreach statement [statements $path] {
        lassign $statement kind number physical text
        if {$kind eq "comment"} {
            # Refuse a netlist that is no longer Magic's own, which signoff extract copies from an extracted entry
            if {[regexp -nocase {^\*\s*(\S+, extracted by the project|reduced from )} $text]} {
                error "$path line $number: this netlist is already reduced or the project's own; reduce Magic's extraction"
            }
            lappend lines {*}$physical
            continue
        }
        set tokens [regexp -all -inline {\S+} $text]
        set name [lindex $tokens 0]
        set where "$path line $number"

        # Check the subcircuit's frame: one .subckt first, one .ends last
        if {[string equal -nocase $name .subckt]} {
            if {$subcircuit ne ""} { error "$where: a second .subckt in a flat netlist" }
            if {[llength $tokens] < 3} { error "$where: .subckt with no name or no ports" }
            set subcircuit [lindex $tokens 1]
            lappend lines {*}$physical
            continue
        }
        if {[string equal -nocase $name .ends]} {
            if {$subcircuit eq "" || $ended} { error "$where: .ends with no open .subckt" }
            set ended 1
            lappend lines {*}$physical
            continue
        }
        if {$subcircuit eq ""} { error "$where: '$name' before the .subckt line" }
        if {$ended} { error "$where: '$name' after the .ends line" }

        # Split the fields into nets and model, leaving out parameters
        set fields [lmap token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} continue
            set token
        }]
        switch -- [string toupper [string index $name 0]] {
            C {
                if {[llength $fields] != 3} {
                    error "$where: capacitor $name needs two nets and a value"
                }
                if {[catch {farads [lindex $fields 2]} value]} {
                    error "$where: capacitor $name: $value"
                }
                dict incr counts capacitors
                if {$value < $threshold} {
                    dict incr counts capacitors_dropped
                    set dropped_farads [expr {$dropped_farads + $value}]
                    continue
                }
                set kept_farads [expr {$kept_farads + $value}]
            }
            M - X {
                set model [lindex $fields end]
                set nets [lrange $fields 0 end-1]
                set transistor [expr {[string toupper [string index $name 0]] eq "M" || [transistor_model $model]}]
                if {$transistor} {
                    if {[llength $nets] != 4} {
                        error "$where: transistor $name needs four nets and a model"
                    }
                    dict incr counts transistors
                    lassign $nets drain gate source
                    if {[string equal -nocase $drain $gate] && [string equal -nocase $gate $source]} {
                        dict incr counts transistors_dropped
                        continue
                    }
                } elseif {[llength $fields] < 2} {
                    error "$where: instance $name has no nets"
                }
            }
        }
        lappend lines {*}$physical
    }
    if {$subcircuit eq ""} { error "$path: no .subckt line" }
    if {!$ended} { error "$path: no .ends line" }
    dict set counts subcircuit $subcircuit
    dict set counts kept_farads $kept_farads
    dict set counts dropped_farads $dropped_farads
    return [list $lines $counts]
}

# Reduce the netlist named on the command line
proc reduce::main {argv} {
    if {[llength $argv] != 3} usage
    lassign $argv input output threshold_text
    if {![string is double -strict $threshold_text] || $threshold_text < 0} {
        puts stderr "reduce_extraction: threshold '$threshold_text' is not a number of fF"
        exit 2
    }
    if {[file normalize $input] eq [file normalize $output]} {
        puts stderr "reduce_extraction: the output would overwrite the input $input"
        exit 2
    }

    if {[catch {reduce::netlist $input [expr {$threshold_text * 1e-15}]} result]} {
        puts stderr "reduce_extraction: $result"
        exit 1
    }
    lassign $result lines counts

    # Write a temporary file first, so that a failure leaves no half netlist
    file mkdir [file dirname $output]
    set temporary $output.partial
    set handle [open $temporary w]
    puts $handle [join [linsert $lines 1 "* reduced from $input: capacitors under $threshold_text fF and transistors with drain, gate and source on one net dropped"] "\n"]
    close $handle
    file rename -force $temporary $output

    # Report the counts and the capacitance kept
    set total [expr {[dict get $counts kept_farads] + [dict get $counts dropped_farads]}]
    puts [format "%s: dropped %d of %d capacitors (%.2f of %.2f fF, %.2f%% kept) and %d of %d transistors; wrote %s" \
        [dict get $counts subcircuit] \
        [dict get $counts capacitors_dropped] [dict get $counts capacitors] \
        [expr {[dict get $counts dropped_farads] * 1e15}] [expr {$total * 1e15}] \
        [expr {$total > 0 ? 100.0 * [dict get $counts kept_farads] / $total : 100.0}] \
        [dict get $counts transistors_dropped] [dict get $counts transistors] $output]
}

# Run only from the command line, so that the tests can read the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    reduce::main $argv
}
