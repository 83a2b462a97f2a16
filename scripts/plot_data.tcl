# GUNSAR plot data

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] gunsar_measure.tcl]

namespace eval plot {
    variable values_header row,where,value,unit,netlist
}

# Read the figures that signoff leaves in spec/values.csv
proc plot::read_values {path} {
    variable values_header
    if {![file readable $path]} {
        error "no figures at $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    if {[string trim [lindex $lines 0]] ne $values_header} {
        error "$path does not begin with the line $values_header"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split $line ,]
        lassign $fields row where value unit netlist
        if {[llength $fields] != 5 || $row eq "" || $where eq "" || ![string is double -strict $value]} {
            error "unreadable line $number of $path: $line"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Find the lowest or highest figure of one row, and where it was taken
proc plot::extreme_value {values row which} {
    if {$which ni {lowest highest}} {
        error "extreme_value takes lowest or highest, not $which"
    }
    set best ""
    foreach entry $values {
        if {[dict get $entry row] ne $row} continue
        set value [dict get $entry value]
        if {$best eq "" || ($which eq "lowest" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value [dict get $entry where]]
        }
    }
    if {$best eq ""} {
        error "no figure of row $row"
    }
    return $best
}

# Find the figure of one row at one corner or sample
proc plot::value_at {values row where} {
    foreach entry $values {
        if {[dict get $entry row] eq $row && [dict get $entry where] eq $where} {
            return [dict get $entry value]
        }
    }
    error "no figure of row $row at $where"
}

# Name the run folder of a figure, so "slow sample 4" is BENCH/slow_sample_4
proc plot::run_folder {spec bench where} {
    if {![regexp {^[A-Za-z0-9_]+( sample [0-9]+)?$} $where]} {
        error "cannot name a run folder for \"$where\""
    }
    set folder [file join $spec $bench [string map {" " _} $where]]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# Pair the offsets before and after trim of each sample, in corner and sample order
proc plot::offset_pairs {values corners} {
    set pairs {}
    foreach corner $corners {
        set samples [dict create]
        foreach entry $values {
            set row [dict get $entry row]
            if {$row ni {offset_before_trim offset_after_trim}} continue
            if {![regexp "^$corner sample (\[0-9\]+)\$" [dict get $entry where] -> sample]} continue
            dict set samples $sample $row [dict get $entry value]
        }
        if {[dict size $samples] == 0} {
            error "no offset figures at $corner"
        }
        foreach sample [lsort -integer [dict keys $samples]] {
            set figures [dict get $samples $sample]
            foreach row {offset_before_trim offset_after_trim} {
                if {![dict exists $figures $row]} {
                    error "$corner sample $sample has no $row figure"
                }
            }
            lappend pairs [list "$corner sample $sample" \
                [dict get $figures offset_before_trim] [dict get $figures offset_after_trim]]
        }
    }
    return $pairs
}

# Read lines of numbers, skipping blank lines and comments
proc plot::read_columns {path columns what} {
    set rows {}
    foreach {number line fields} [gunsar::record_lines $path $what] {
        set line [string trim $line]
        if {[string index $line 0] eq "#"} continue
        set good [expr {[llength $fields] == $columns}]
        foreach field $fields {
            if {![string is double -strict $field]} { set good 0 }
        }
        if {!$good} {
            error "unreadable line $number of $path: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "the $what at $path is empty"
    }
    return $rows
}

# Read a one-sided spectrum of bins 0 to N/2 in rising frequency
proc plot::read_spectrum {path} {
    set rows [read_columns $path 3 spectrum]
    if {[llength $rows] < 3} {
        error "the spectrum at $path has only [llength $rows] bins"
    }
    set last -1.0
    set bin 0
    foreach row $rows {
        lassign $row number frequency power
        if {$number != $bin} {
            error "the spectrum at $path gives bin $number where bin $bin belongs"
        }
        if {$frequency <= $last} {
            error "the spectrum at $path does not rise in frequency at bin $bin"
        }
        set last $frequency
        incr bin
    }
    return $rows
}

# Read DNL and INL for every code from 0 to 1023
proc plot::read_linearity {path} {
    set rows [read_columns $path 3 linearity]
    if {[llength $rows] != 1024} {
        error "the linearity at $path has [llength $rows] codes, not 1024"
    }
    set code 0
    foreach row $rows {
        if {[lindex $row 0] != $code} {
            error "the linearity at $path gives code [lindex $row 0] where code $code belongs"
        }
        incr code
    }
    return $rows
}

# Give the input, ideal code, code and error of each DC level, in the order of the stimulus
proc plot::level_errors {log stimulus} {
    set levels [dict get $stimulus levels]
    set codes [gunsar::code_values $log]
    if {[llength $levels] == 0} {
        error "the stimulus gives no levels"
    }
    if {[llength $codes] < [llength $levels]} {
        error "[llength $codes] codes for [llength $levels] levels"
    }
    set lsb [dict get $stimulus lsb]
    set errors {}
    foreach level $levels code [lrange $codes 0 [llength $levels]-1] {
        set ideal [gunsar::ideal_code $level $lsb]
        lappend errors [list $level $ideal $code [expr {$code - $ideal}]]
    }
    return $errors
}

# Read the idle AVDD current and the charge of a one-conversion reading from the request bench
proc plot::reading_figures {path} {
    if {![file readable $path]} {
        error "no request measurement at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures {}
    foreach name {i_avdd_idle_ua q_reading_pc} {
        set value [gunsar::printed_figure $text $name "$path gives no $name"]
        if {$value <= 0} {
            error "$path gives no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# AVDD power in microwatts at a reading rate, from the idle current and the charge of a reading
proc plot::reading_power_uw {supply_v idle_ua charge_pc rate_hz} {
    foreach value [list $supply_v $idle_ua $charge_pc $rate_hz] {
        if {![string is double -strict $value] || $value < 0} {
            error "reading power needs non-negative numbers, not $value"
        }
    }
    return [expr {$supply_v * ($idle_ua + $charge_pc * 1e-6 * $rate_hz)}]
}
