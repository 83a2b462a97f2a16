# SPICE netlist names

namespace eval netlist_names {}

# Read the statements of a netlist, each with the number of its first line
proc netlist_names::statements {path} {
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Drop comments first, because a comment line may sit between a line and its continuation
    set statements {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        regsub {(^|\s)\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path line $number: continuation with no line before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }
    return $statements
}

# Nets of one element line, or an error for an element that is not read
proc netlist_names::element_nets {path number tokens} {
    set name [lindex $tokens 0]
    set fields [lmap token [lrange $tokens 1 end] {
        if {[string first = $token] >= 0} continue
        set token
    }]
    switch -- [string toupper [string index $name 0]] {
        X {
            # The last field is the subcircuit or model, every one before it a net
            if {[llength $fields] < 2} {
                error "$path line $number: instance $name has no nets"
            }
            return [lrange $fields 0 end-1]
        }
        M {
            if {[llength $fields] < 5} {
                error "$path line $number: transistor $name needs four nets and a model"
            }
            return [lrange $fields 0 3]
        }
        R - C {
            if {[llength $fields] < 2} {
                error "$path line $number: element $name needs two nets"
            }
            return [lrange $fields 0 1]
        }
        default {
            error "$path line $number: element $name is of a kind that is not read (X, M, R, C only)"
        }
    }
}

# Subcircuits of a netlist: a dict from each name to its ports and its nets in order
proc netlist_names::subcircuits {path} {
    set result [dict create]
    set open ""
    foreach statement [statements $path] {
        lassign $statement number line
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            if {$open ne ""} {
                error "$path: subcircuit $open has no .ends before line $number"
            }
            set open [lindex $tokens 1]
            if {$open eq ""} {
                error "$path line $number: .subckt with no name"
            }
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {[string first = $token] >= 0 || [string tolower $token] eq "params:"} break
                lappend ports $token
            }
            dict set result $open [dict create ports $ports nets {}]
            continue
        }
        if {$keyword eq ".ends"} {
            if {$open eq ""} {
                error "$path line $number: .ends with no open subcircuit"
            }
            set open ""
            continue
        }
        if {$open eq "" || [string index $keyword 0] eq "."} continue
        set nets [dict get $result $open nets]
        foreach net [element_nets $path $number $tokens] {
            if {$net ni $nets} {lappend nets $net}
        }
        dict set result $open nets $nets
    }
    if {$open ne ""} {
        error "$path: subcircuit $open has no .ends"
    }
    return $result
}

# Internal nets that are a port of their own subcircuit spelled in another case.
# SPICE folds case, so such a net is silently joined to the port.
proc netlist_names::case_clashes {path} {
    set clashes {}
    dict for {name subcircuit} [subcircuits $path] {
        set ports [dict get $subcircuit ports]
        set folded [lmap port $ports {string tolower $port}]
        foreach net [dict get $subcircuit nets] {
            if {$net in $ports} continue
            set index [lsearch -exact $folded [string tolower $net]]
            if {$index >= 0} {
                lappend clashes "[file tail $path]: subcircuit $name: net $net is the port [lindex $ports $index]"
            }
        }
    }
    return $clashes
}
