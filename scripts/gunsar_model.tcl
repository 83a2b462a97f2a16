# GUNSAR model parameters and figures

package require Tcl 8.6
package require math::fourier

source [file join [file dirname [file normalize [info script]]] gunsar_measure.tcl]

namespace eval gunsar {
    variable pi [expr {acos(-1)}]
    variable dummy 9
    variable full_scale_amplitude 512.0
}

# Check that every field of a line is a number
proc gunsar::numbers {values path number line} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "unreadable line $number of $path: $line"
        }
    }
    return $values
}

# Read the DAC deck's currents and delays
proc gunsar::read_dac {path} {
    set dac [dict create hold {} top {} track {} tracking {P {} N {}}]
    foreach {number line fields} [record_lines $path "DAC record"] {
        lassign $fields kind name
        set shape [dict create frequency 2 hold 4 top 4 track 4 tracking 5]
        if {![dict exists $shape $kind] || [llength $fields] != [dict get $shape $kind]} {
            error "unreadable line $number of $path: $line"
        }
        switch -- $kind {
            frequency {
                dict set dac frequency [numbers [list $name] $path $number $line]
            }
            hold {
                if {$name ne "none" && ($name ni {0 1 2 3 4 5 6 7 8})} {
                    error "unknown bit on line $number of $path: $line"
                }
                dict set dac hold $name [numbers [lrange $fields 2 3] $path $number $line]
            }
            top - track {
                if {$name ni {P N}} {
                    error "unknown side on line $number of $path: $line"
                }
                dict set dac $kind $name [numbers [lrange $fields 2 3] $path $number $line]
            }
            tracking {
                if {$name ni {P N}} {
                    error "unknown side on line $number of $path: $line"
                }
                set point [numbers [lrange $fields 2 4] $path $number $line]
                dict set dac tracking $name [concat [dict get $dac tracking $name] [list $point]]
            }
        }
    }

    # Every entry must be there
    if {![dict exists $dac frequency] || [dict get $dac frequency] <= 0} {
        error "the DAC record $path gives no frequency"
    }
    foreach name {none 8 7 6 5 4 3 2 1 0} {
        if {![dict exists $dac hold $name]} {
            error "the DAC record $path has no hold run for bit $name"
        }
    }
    foreach kind {top track} {
        foreach side {P N} {
            if {![dict exists $dac $kind $side]} {
                error "the DAC record $path has no $kind run for side $side"
            }
        }
    }
    foreach side {P N} {
        if {[llength [dict get $dac tracking $side]] < 2} {
            error "the DAC record $path has fewer than two tracking points on side $side"
        }
    }
    return $dac
}

# Capacitances seen at each top plate, from the imaginary parts of the holding currents
# A bit's capacitance is its current less that of the run with no bit up, the dummy is what
# the tracking input reaches beyond the bits, and the parasitic is the rest of the plate.
proc gunsar::dac_capacitances {dac} {
    variable pi
    set omega [expr {2.0 * $pi * [dict get $dac frequency]}]
    set result [dict create]
    foreach side {P N} column {0 1} {
        set none [lindex [dict get $dac hold none] $column]
        set caps {}
        set units 0.0
        for {set bit 0} {$bit <= 8} {incr bit} {
            set cap [expr {([lindex [dict get $dac hold $bit] $column] - $none) / $omega}]
            lappend caps $cap
            set units [expr {$units + $cap}]
        }
        set sampled [expr {[lindex [dict get $dac track $side] $column] / $omega}]
        lappend caps [expr {$sampled - $units}]
        set whole [expr {-[lindex [dict get $dac top $side] $column] / $omega}]
        set key [string tolower $side]
        dict set result cap_$key $caps
        dict set result parasitic_$key [expr {$whole - $sampled}]
    }
    return $result
}

# Tracking delay against one side's input, the mean of both sides at each level
proc gunsar::tracking_table {dac} {
    set by_level [dict create]
    foreach side {P N} {
        foreach point [dict get $dac tracking $side] {
            lassign $point level delay
            set key [format %.6f $level]
            dict lappend by_level $key $delay
        }
    }
    set table {}
    foreach key [lsort -real [dict keys $by_level]] {
        set delays [dict get $by_level $key]
        if {[llength $delays] != 2} {
            error "the tracking level $key V was not run on both sides"
        }
        lappend table [list $key [expr {([lindex $delays 0] + [lindex $delays 1]) / 2.0}]]
    }
    if {[llength $table] < 2 || [llength $table] > 32} {
        error "the tracking table has [llength $table] levels, not 2 to 32"
    }
    return $table
}

# Spread of the tracking delay over both sides and every level
proc gunsar::tracking_spread {dac} {
    set delays {}
    foreach side {P N} {
        foreach point [dict get $dac tracking $side] {
            lappend delays [lindex $point 1]
        }
    }
    return [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}]
}

# Read the comparator deck's balances, noise and gain
proc gunsar::read_comparator {path} {
    set record [dict create]
    foreach {number line fields} [record_lines $path "comparator record"] {
        set kind [lindex $fields 0]
        switch -- $kind {
            balance {
                lassign [numbers [lrange $fields 1 end] $path $number $line] code centre input level
                if {[llength $fields] != 5 || $code != 64 || $centre ni {0 1}} {
                    error "unreadable line $number of $path: $line"
                }
                dict set record balance [expr {int($centre)}] [list $input $level]
            }
            output_noise - gain {
                if {[llength $fields] != 2} {
                    error "unreadable line $number of $path: $line"
                }
                dict set record $kind [numbers [lindex $fields 1] $path $number $line]
            }
            default {
                error "unreadable line $number of $path: $line"
            }
        }
    }
    foreach key {{balance 0} {balance 1} output_noise gain} {
        if {![dict exists $record {*}$key]} {
            error "the comparator record $path has no [join $key " centre "]"
        }
    }
    if {[dict get $record gain] <= 0} {
        error "the comparator record $path gives a gain of [dict get $record gain]"
    }
    return $record
}

# Read columns of numbers, as ngspice's wrdata writes them
proc gunsar::read_columns {path columns} {
    set rows {}
    foreach {number line fields} [record_lines $path "data file"] {
        if {[llength $fields] != $columns || [catch {numbers $fields $path $number $line}]} {
            error "unreadable line $number of $path: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Input at which a swept curve reaches a target, by linear interpolation
# Where the curve crosses the target more than once, the crossing nearest the guess is taken.
# A target beyond the curve gives the nearer end of the sweep and a flag.
proc gunsar::invert {rows target guess} {
    set best ""
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] x0 y0
        lassign [lindex $rows $index] x1 y1
        if {($y0 - $target) * ($y1 - $target) > 0 || $y0 == $y1} continue
        set x [expr {$x0 + double($target - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        if {$best eq "" || abs($x - $guess) < abs($best - $guess)} {
            set best $x
        }
    }
    if {$best ne ""} {
        return [list $best 0]
    }
    lassign [lindex $rows 0] first_x first_y
    lassign [lindex $rows end] last_x last_y
    set end [expr {abs($first_y - $target) < abs($last_y - $target) ? $first_x : $last_x}]
    return [list $end 1]
}

# Threshold shift of every trim code against code 64, from the sweeps with held outputs
# With both outputs held at one level, the pair and the trim cells feed the holding sources
# independently, so a code balances where the input sweep makes up the code's change.
proc gunsar::trim_shifts {code_rows input_rows balance} {
    if {[llength $code_rows] != 128} {
        error "[llength $code_rows] trim codes, not 128"
    }
    for {set code 0} {$code < 128} {incr code} {
        if {[lindex $code_rows $code 0] != $code} {
            error "the trim codes are not 0 to 127 in order"
        }
    }
    set middle [lindex $code_rows 64 1]
    set balance_current [interpolate $input_rows $balance]
    set shifts {}
    set beyond {}
    foreach row $code_rows {
        lassign $row code current
        lassign [invert $input_rows [expr {$balance_current - ($current - $middle)}] $balance] input outside
        lappend shifts [expr {$input - $balance}]
        if {$outside} { lappend beyond [expr {int($code)}] }
    }
    lset shifts 64 0.0
    return [list $shifts $beyond]
}

# Value of a swept curve at one input, by linear interpolation, held at the ends
proc gunsar::interpolate {rows x} {
    lassign [lindex $rows 0] first_x first_y
    if {$x <= $first_x} { return $first_y }
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] x0 y0
        lassign [lindex $rows $index] x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + double($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    return [lindex $rows end 1]
}

# Switching input of the comparator from the search log of the offset run
proc gunsar::search_offset {trials step middle centre} {
    if {[llength $trials] == 0} {
        error "the offset search made no trial"
    }
    set pairs [lmap trial $trials {
        lassign $trial time level decision
        list [expr {$centre + ($level - $middle) * $step}] $decision
    }]
    return [switching_input $pairs [expr {1.5 * $step}]]
}

# Read the injection deck's top-plate steps, the search's and one for each differential input
proc gunsar::read_injection {path} {
    set search ""
    set table {}
    set shape [dict create search 2 sample 3]
    foreach {number line fields} [record_lines $path "injection record"] {
        set kind [lindex $fields 0]
        if {![dict exists $shape $kind] || [llength $fields] != [dict get $shape $kind]} {
            error "unreadable line $number of $path: $line"
        }
        set values [numbers [lrange $fields 1 end] $path $number $line]
        if {$kind eq "search"} {
            set search [lindex $values 0]
        } else {
            lappend table $values
        }
    }
    if {$search eq ""} {
        error "the injection record $path has no search run"
    }
    set table [lsort -real -index 0 $table]
    if {[llength $table] < 2 || [llength $table] > 16} {
        error "the injection record $path has [llength $table] inputs, not 2 to 16"
    }
    for {set index 1} {$index < [llength $table]} {incr index} {
        if {[lindex $table $index 0] == [lindex $table [expr {$index - 1}] 0]} {
            error "the injection record $path gives the input [lindex $table $index 0] V twice"
        }
    }
    return [dict create injection $table injection_search $search]
}

# Comparator offset shift after a wake, in volts, from the wake deck's log
proc gunsar::wake_shift {text} {
    set found [regexp -all -inline -line {^offset_shift_mv = (.*)$} $text]
    if {[llength $found] != 2} {
        error "the wake log gives [expr {[llength $found] / 2}] offset shifts, not one"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value]} {
        error "unreadable offset shift in the wake log: $value"
    }
    return [expr {$value * 1e-3}]
}

# Write the model's parameter file, each name followed by its numbers
proc gunsar::write_parameters {path parameters} {
    set order {vref temp_c cap_p cap_n parasitic_p parasitic_n offset centre_offset noise trim_offset tracking
        wake_offset injection injection_search}
    set handle [open $path w]
    foreach name $order {
        if {![dict exists $parameters $name]} {
            close $handle
            error "no model parameter $name"
        }
        set values [dict get $parameters $name]
        if {$name in {tracking injection}} {
            set flat [list [llength $values]]
            foreach point $values { lappend flat {*}$point }
            set values $flat
        }
        puts $handle [join [concat [list $name] [lmap value $values {format %.9g $value}]] " "]
    }
    close $handle
}

# Read a record of output codes, one a line
proc gunsar::read_codes {path {count ""}} {
    variable full_scale_codes
    set codes {}
    foreach {number line fields} [record_lines $path "code record"] {
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line >= $full_scale_codes} {
            error "unreadable line $number of $path: $line"
        }
        lappend codes $line
    }
    if {$count ne "" && [llength $codes] != $count} {
        error "$path holds [llength $codes] codes, not $count"
    }
    return $codes
}

# Three-parameter sine fit at a known frequency, in cycles over the record
proc gunsar::sine_fit {codes cycles} {
    variable pi
    set count [llength $codes]
    if {$count < 16} {
        error "a sine fit needs at least 16 codes, not $count"
    }
    if {$cycles <= 0 || 2 * $cycles >= $count} {
        error "a sine of $cycles cycles in $count codes is not below Nyquist"
    }

    # Normal equations for a cos + b sin + c
    set sums [lrepeat 9 0.0]
    set right [lrepeat 3 0.0]
    set index 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $cycles * $index / $count}]
        set basis [list [expr {cos($phase)}] [expr {sin($phase)}] 1.0]
        for {set row 0} {$row < 3} {incr row} {
            lset right $row [expr {[lindex $right $row] + [lindex $basis $row] * $code}]
            for {set column 0} {$column < 3} {incr column} {
                set cell [expr {3 * $row + $column}]
                lset sums $cell [expr {[lindex $sums $cell] + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
        incr index
    }
    lassign [solve3 $sums $right] a b c

    # Residual after the fit
    set squares 0.0
    set index 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $cycles * $index / $count}]
        set error [expr {$code - $a * cos($phase) - $b * sin($phase) - $c}]
        set squares [expr {$squares + $error * $error}]
        incr index
    }
    set residual [expr {sqrt($squares / $count)}]
    set amplitude [expr {hypot($a, $b)}]
    if {$residual == 0 || $amplitude == 0} {
        error "the fit leaves an amplitude of $amplitude and a residual of $residual, so no SINAD can be given"
    }
    set sinad [expr {20.0 * log10($amplitude / sqrt(2.0) / $residual)}]
    return [dict create amplitude $amplitude offset $c residual $residual \
        sinad_db $sinad enob [expr {($sinad - 1.76) / 6.02}]]
}

# Solve three linear equations by Cramer's rule
proc gunsar::solve3 {matrix right} {
    set determinant [determinant3 $matrix]
    if {abs($determinant) < 1e-12} {
        error "the sine fit is singular"
    }
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced [expr {3 * $row + $column}] [lindex $right $row]
        }
        lappend solution [expr {[determinant3 $replaced] / $determinant}]
    }
    return $solution
}

proc gunsar::determinant3 {m} {
    lassign $m a b c d e f g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# One-sided spectrum in dB relative to a full-scale sine, bins 0 to N/2
proc gunsar::spectrum {codes sample_rate} {
    variable full_scale_amplitude
    set count [llength $codes]
    if {$count < 16 || $count & ($count - 1)} {
        error "a spectrum needs a power of two of at least 16 codes, not $count"
    }
    set middle [expr {$full_scale_amplitude - 0.5}]
    set transform [math::fourier::dft [lmap code $codes {expr {$code - $middle}}]]
    set lines {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $transform $bin] real imaginary
        set scale [expr {($bin == 0 || $bin == $count / 2) ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot($real, $imaginary) / $count}]
        set power [expr {20.0 * log10(max($amplitude, 1e-15) / $full_scale_amplitude)}]
        lappend lines [list $bin [expr {$bin * $sample_rate / $count}] $power]
    }
    return $lines
}

# Spurious-free dynamic range in dB below the tone, over bins 1 to N/2
proc gunsar::sfdr {codes cycles} {
    set count [llength $codes]
    if {![string is integer -strict $cycles] || $cycles <= 0 || 2 * $cycles >= $count} {
        error "a tone in bin $cycles of $count codes is not below Nyquist"
    }
    set tone ""
    set spur -Inf
    foreach line [spectrum $codes 1.0] {
        lassign $line bin frequency power
        if {$bin == 0} {
            continue
        } elseif {$bin == $cycles} {
            set tone $power
        } elseif {$power > $spur} {
            set spur $power
            set spur_bin $bin
        }
    }
    return [list [expr {$tone - $spur}] $spur_bin]
}

# DNL and INL from a code-density record, codes 1 to 1022 judged
# INL is given at each code's upper transition, with the end points at zero.
proc gunsar::code_density {codes {least_hits 4}} {
    variable full_scale_codes
    set last [expr {$full_scale_codes - 1}]
    set hits [lrepeat $full_scale_codes 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set judged [lrange $hits 1 [expr {$last - 1}]]
    set needed [expr {$least_hits * [llength $judged]}]
    if {[llength $codes] < $needed} {
        error "[llength $codes] codes, fewer than the $needed of $least_hits hits a code"
    }
    set mean [expr {[tcl::mathop::+ {*}$judged] / double([llength $judged])}]
    if {$mean == 0} {
        error "no code from 1 to [expr {$last - 1}] was hit"
    }
    set dnl [list 0.0]
    set inl [list 0.0]
    set sum 0.0
    set worst_dnl 0.0
    set worst_inl 0.0
    foreach count $judged {
        set value [expr {$count / $mean - 1.0}]
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $sum
        set worst_dnl [expr {max($worst_dnl, abs($value))}]
        set worst_inl [expr {max($worst_inl, abs($sum))}]
    }
    lappend dnl 0.0
    lappend inl 0.0
    return [dict create dnl $dnl inl $inl worst_dnl $worst_dnl worst_inl $worst_inl mean_hits $mean]
}

# Largest difference of two code lists, pair by pair
proc gunsar::agreement {model transistor} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistor]} {
        error "[llength $model] model codes for [llength $transistor] transistor codes"
    }
    set worst 0
    foreach first $model second $transistor {
        set worst [expr {max($worst, abs($first - $second))}]
    }
    return $worst
}

# Distance between two transition shifts in LSB
proc gunsar::transition_gap {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value]} {
            error "unreadable transition shift $value"
        }
    }
    return [expr {abs($first - $second)}]
}

# Read a record of MEAN values, one a line, in codes
# MEAN carries four fraction bits, so a record of single codes reads back as those codes.
proc gunsar::read_means {path count} {
    set means {}
    foreach {number line fields} [record_lines $path "mean record"] {
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line >= 16384} {
            error "unreadable line $number of $path: $line"
        }
        lappend means [expr {$line / 16.0}]
    }
    if {[llength $means] != $count} {
        error "$path holds [llength $means] means, not $count"
    }
    return $means
}

# Sample standard deviation
proc gunsar::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs at least two values, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Spread of averaged readings against that of single codes
proc gunsar::mean_sigma_ratio {means codes} {
    set single [sigma $codes]
    if {$single == 0} {
        error "the single codes do not vary, so the averaging gain cannot be read"
    }
    return [expr {[sigma $means] / $single}]
}
