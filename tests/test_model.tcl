# GUNSAR model parameter and figure tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts gunsar_model.tcl]
set lsb 2.34375e-3
set pi [expr {acos(-1)}]

# Round a list of capacitances to femtofarads
proc femtofarads {values} {
    return [lmap value $values {format %.3f [expr {$value * 1e15}]}]
}

# Capacitances from the DAC record
set dac [gunsar::read_dac [file join $here cases model_dac_ok dac.txt]]
test dac-bits {each bit is its current over omega, less the run with no bit up} -body {
    femtofarads [lrange [dict get [gunsar::dac_capacitances $dac] cap_p] 0 8]
} -result {10.000 20.000 40.000 80.000 160.000 320.000 640.000 1280.000 2560.000}
test dac-sides {each side takes its own column} -body {
    femtofarads [lindex [dict get [gunsar::dac_capacitances $dac] cap_n] 8]
} -result 2590.000
test dac-dummy {the dummy is what the tracking input reaches beyond the bits} -body {
    set caps [gunsar::dac_capacitances $dac]
    list [femtofarads [lindex [dict get $caps cap_p] 9]] [femtofarads [lindex [dict get $caps cap_n] 9]]
} -result {12.000 11.000}
test dac-parasitic {the parasitic is the rest of the driven plate, taken with its sign} -body {
    set caps [gunsar::dac_capacitances $dac]
    list [femtofarads [dict get $caps parasitic_p]] [femtofarads [dict get $caps parasitic_n]]
} -result {300.000 280.000}
test dac-tracking {the table takes the mean of both sides at each level} -body {
    lmap point [gunsar::tracking_table $dac] {format "%.1f %.2f" [lindex $point 0] [expr {[lindex $point 1] * 1e9}]}
} -result {{0.0 1.50} {0.6 1.60} {1.2 1.80}}
test dac-spread {the spread covers both sides} -body {
    format %.2f [expr {[gunsar::tracking_spread $dac] * 1e9}]
} -result 0.40
test dac-one-side {a level run on one side only fails} -body {
    set broken $dac
    dict set broken tracking N [lrange [dict get $dac tracking N] 0 1]
    gunsar::tracking_table $broken
} -returnCodes error -match glob -result {*level 0.000000 V was not run on both sides*}
test dac-garbled {a garbled current fails} -body {
    gunsar::read_dac [makeFile "frequency 1e6\nhold none 1e-9 2x\n" garbled_dac.txt]
} -returnCodes error -match glob -result {*unreadable line 2*}
test dac-missing-bit {a record without every bit fails} -body {
    set handle [open [file join $here cases model_dac_ok dac.txt] r]
    set text [regsub -line {^hold 3 .*$} [read $handle] ""]
    close $handle
    gunsar::read_dac [makeFile $text short_dac.txt]
} -returnCodes error -match glob -result {*no hold run for bit 3*}
test dac-unknown {an unknown bit fails} -body {
    gunsar::read_dac [makeFile "frequency 1e6\nhold 9 1e-9 2e-9\n" unknown_dac.txt]
} -returnCodes error -match glob -result {*unknown bit*}
test dac-absent {no record fails} -body {
    gunsar::read_dac [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {no DAC record*}

# Comparator record
test comparator-read {balances, noise and gain are read} -body {
    set record [gunsar::read_comparator [file join $here cases model_comparator_ok comparator.txt]]
    list [dict get $record balance 0] [dict get $record gain]
} -result {{-0.00663099 0.714017} 5.16216}
test comparator-missing {a record without the centring run fails} -body {
    gunsar::read_comparator [makeFile "balance 64 0 -0.006 0.71\noutput_noise 6e-4\ngain 5\n" partial.txt]
} -returnCodes error -match glob -result {*no balance centre 1*}
test comparator-garbled {a garbled line fails} -body {
    gunsar::read_comparator [makeFile "balance 64 0 -0.006 0.71\ngain five\n" garbled_comparator.txt]
} -returnCodes error -match glob -result {*unreadable line 2*}

# Trim shifts from the sweeps with held outputs
# The trim moves 2 Iu of 0.38 uA a code and the pair has 0.68 mS, so a code is -1.1176 mV.
proc trim_case {} {
    set code_rows {}
    for {set code 0} {$code < 128} {incr code} {
        lappend code_rows [list $code [expr {($code - 64) * 0.76e-6}]]
    }
    set input_rows {}
    for {set step -50} {$step <= 50} {incr step} {
        set input [expr {$step * 3e-3}]
        lappend input_rows [list $input [expr {0.68e-3 * $input}]]
    }
    return [list $code_rows $input_rows]
}
test trim-linear {a linear pair and trim give equal steps of the right sign} -body {
    lassign [trim_case] code_rows input_rows
    lassign [gunsar::trim_shifts $code_rows $input_rows 0.0] shifts beyond
    list [format %.4f [expr {[lindex $shifts 65] * 1e3}]] [format %.3f [expr {[lindex $shifts 0] * 1e3}]] \
        [format %.3f [expr {[lindex $shifts 127] * 1e3}]] [lindex $shifts 64] $beyond
} -result {-1.1176 71.529 -70.412 0.0 {}}
test trim-balance {shifts are taken against the mid-code balance, not against zero} -body {
    lassign [trim_case] code_rows input_rows
    lassign [gunsar::trim_shifts $code_rows $input_rows 0.006] shifts
    format %.4f [expr {[lindex $shifts 63] * 1e3}]
} -result 1.1176
test trim-beyond {a code beyond the input sweep is held at its end and listed} -body {
    lassign [trim_case] code_rows input_rows
    lassign [gunsar::trim_shifts $code_rows [lrange $input_rows 30 70] 0.0] shifts beyond
    list [format %.1f [expr {[lindex $shifts 0] * 1e3}]] [lrange $beyond 0 1]
} -result {60.0 {0 1}}
test trim-count {fewer than 128 codes fail} -body {
    lassign [trim_case] code_rows input_rows
    gunsar::trim_shifts [lrange $code_rows 0 126] $input_rows 0.0
} -returnCodes error -match glob -result {*127 trim codes*}
test trim-order {codes out of order fail} -body {
    lassign [trim_case] code_rows input_rows
    lset code_rows 3 0 4
    gunsar::trim_shifts $code_rows $input_rows 0.0
} -returnCodes error -match glob -result {*not 0 to 127 in order*}

# Crossing nearest the guess, either crossing first
set folded {{-2 1} {-1 -1} {0 -2} {1 -1} {2 1}}
test invert-near-low {the crossing nearer the guess is taken, low guess} -body {
    lindex [gunsar::invert $folded 0 -1.2] 0
} -result -1.5
test invert-near-high {the crossing nearer the guess is taken, high guess} -body {
    lindex [gunsar::invert $folded 0 1.2] 0
} -result 1.5

# Comparator switching input from the offset search
test offset-search {the switching input lies between the last trials either side} -body {
    set trials {{10 512 1} {20 256 0} {30 384 0} {40 448 0} {50 480 1} {60 464 0} {70 472 1}
        {80 468 1} {90 466 1} {100 465 0}}
    format %.5f [expr {[gunsar::search_offset $trials 62.5e-6 512 -6.631e-3] * 1e3}]
} -result -9.53725
test offset-sign {a switching input above the balance is positive against it} -body {
    set trials {{10 512 0} {20 768 1} {30 640 1} {40 576 1} {50 544 1} {60 528 0} {70 536 0}
        {80 540 1} {90 538 1} {100 537 0}}
    format %.5f [expr {[gunsar::search_offset $trials 62.5e-6 512 0.0] * 1e3}]
} -result 1.59375
test offset-none {a search that never crossed fails} -body {
    gunsar::search_offset {{10 512 1} {20 256 1} {30 128 1}} 62.5e-6 512 0.0
} -returnCodes error -match glob -result {*never crossed*}

# Parameter file
proc write_case {} {
    set parameters [dict create vref 1.2 temp_c 27 cap_p [lrepeat 10 1e-14] cap_n [lrepeat 10 1e-14] \
        parasitic_p 3e-13 parasitic_n 3e-13 offset -0.0095 centre_offset -0.00055 noise 1.3e-4 \
        trim_offset [lrepeat 128 0.0] tracking {{0 1.5e-9} {1.2 1.7e-9}} wake_offset 3.5e-4 \
        injection {{-1.0 3.2e-4} {1.0 3.6e-4}} injection_search 3.4e-4]
    return $parameters
}
test parameters-format {each name is followed by its numbers, tracking by its count} -body {
    set path [makeFile "" model.params]
    gunsar::write_parameters $path [write_case]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    list [llength $lines] [lindex $lines 0] [lindex $lines end] [llength [lindex $lines 9]]
} -result {14 {vref 1.2} {injection_search 0.00034} 129}
test parameters-table {the injection table is written with its count, as the tracking table} -body {
    set path [makeFile "" model.params]
    gunsar::write_parameters $path [write_case]
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    lindex $lines 12
} -result {injection 2 -1 0.00032 1 0.00036}
test parameters-missing {a missing parameter fails} -body {
    set parameters [write_case]
    dict unset parameters noise
    gunsar::write_parameters [makeFile "" model.params] $parameters
} -returnCodes error -match glob -result {*no model parameter noise*}

# Code records
test codes-read {codes are read one a line} -body {
    gunsar::read_codes [makeFile "12\n1023\n0\n" codes.txt] 3
} -result {12 1023 0}
test codes-short {a short record fails} -body {
    gunsar::read_codes [makeFile "12\n13\n" codes.txt] 3
} -returnCodes error -match glob -result {*holds 2 codes, not 3*}
test codes-garbled {a garbled code fails} -body {
    gunsar::read_codes [makeFile "12\n1x3\n" codes.txt]
} -returnCodes error -match glob -result {*unreadable line 2*}
test codes-range {a code past full scale fails} -body {
    gunsar::read_codes [makeFile "12\n1024\n" codes.txt]
} -returnCodes error -match glob -result {*unreadable line 2*}

# Sine fit and ENOB
proc tone {amplitude cycles count {quantize 1} {extra 0.0}} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * $::pi * $cycles * $index / $count + 0.3}]
        set value [expr {$amplitude * sin($phase) + $extra * sin(3.0 * $phase)}]
        if {$quantize} {
            lappend codes [gunsar::ideal_code [expr {$value * $::lsb}] $::lsb]
        } else {
            lappend codes [expr {511.5 + $value}]
        }
    }
    return $codes
}
test enob-ideal {an ideal quantized 1.17 V tone gives 9.965 bit} -body {
    set enob [dict get [gunsar::sine_fit [tone [expr {1.17 / $lsb}] 1793 4096] 1793] enob]
    expr {abs($enob - 9.965) < 0.02}
} -result 1
test enob-half {a tone of half the amplitude loses one bit} -body {
    set enob [dict get [gunsar::sine_fit [tone [expr {0.585 / $lsb}] 1793 4096] 1793] enob]
    expr {abs($enob - 8.965) < 0.02}
} -result 1
test sinad-known {a third harmonic of 1 % gives 40 dB} -body {
    set fit [gunsar::sine_fit [tone 400.0 1793 4096 0 4.0] 1793]
    list [format %.3f [dict get $fit sinad_db]] [format %.3f [dict get $fit amplitude]] [format %.2f [dict get $fit offset]]
} -result {40.000 400.000 511.50}
test sinad-short {fewer than 16 codes fail} -body {
    gunsar::sine_fit {500 510 520} 1
} -returnCodes error -match glob -result {*at least 16 codes*}
test sinad-nyquist {a tone at Nyquist fails} -body {
    gunsar::sine_fit [tone 400.0 7 16 0] 8
} -returnCodes error -match glob -result {*not below Nyquist*}
test sinad-flat {a record with no tone in it fails} -body {
    gunsar::sine_fit [lrepeat 64 512] 5
} -returnCodes error -match glob -result {*no SINAD*}

# Spectrum
test spectrum-full-scale {a full-scale tone is at 0 dBFS in its own bin} -body {
    set lines [gunsar::spectrum [tone 512.0 1793 4096 0] 1e6]
    list [llength $lines] [expr {abs([lindex $lines 1793 2]) < 0.005}] [format %.1f [lindex $lines 1793 1]] \
        [expr {[lindex $lines 1000 2] < -200}]
} -result {2049 1 437744.1 1}
test spectrum-half {half the amplitude is 6.02 dB down} -body {
    format %.2f [lindex [gunsar::spectrum [tone 256.0 1793 4096 0] 1e6] 1793 2]
} -result -6.02
test spectrum-dc {an offset of 10 codes shows in bin 0} -body {
    format %.2f [lindex [gunsar::spectrum [lrepeat 64 521.5] 1e6] 0 2]
} -result -34.19
test spectrum-count {a record that is not a power of two fails} -body {
    gunsar::spectrum [lrepeat 100 512] 1e6
} -returnCodes error -match glob -result {*power of two*}

# Spurious-free dynamic range
proc two_tones {cycles count spur_bin spur} {
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {2.0 * $::pi * $index / $count}]
        lappend codes [expr {511.5 + 400.0 * sin($cycles * $phase + 0.3) + $spur * sin($spur_bin * $phase)}]
    }
    return $codes
}
test sfdr-known {a spur at 1 % of the tone is 40 dB down, in its own bin} -body {
    lassign [gunsar::sfdr [two_tones 31 64 5 4.0] 31] sfdr bin
    list [format %.2f $sfdr] $bin
} -result {40.00 5}
test sfdr-double {a spur twice as large is 6.02 dB closer} -body {
    format %.2f [lindex [gunsar::sfdr [two_tones 31 64 9 8.0] 31] 0]
} -result 33.98
test sfdr-larger-spur {a spur above the tone gives a negative figure} -body {
    format %.2f [lindex [gunsar::sfdr [two_tones 31 64 5 800.0] 31] 0]
} -result -6.02
test sfdr-bin {a tone bin at or past Nyquist fails} -body {
    gunsar::sfdr [two_tones 31 64 5 4.0] 32
} -returnCodes error -match glob -result {*not below Nyquist*}
test sfdr-garbled {a record that is not a power of two fails} -body {
    gunsar::sfdr [lrange [two_tones 31 64 5 4.0] 0 59] 29
} -returnCodes error -match glob -result {*power of two*}

# Code density
proc density_case {changes} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        set hits [expr {[dict exists $changes $code] ? [dict get $changes $code] : 16}]
        for {set hit 0} {$hit < $hits} {incr hit} { lappend codes $code }
    }
    return $codes
}
test dnl-flat {equal hits give no DNL or INL} -body {
    set density [gunsar::code_density [density_case {}]]
    list [dict get $density worst_dnl] [dict get $density worst_inl]
} -result {0.0 0.0}
test dnl-missing {a missing code is -1 and its wide neighbour +1} -body {
    set density [gunsar::code_density [density_case {100 0 101 32}]]
    list [lindex [dict get $density dnl] 100] [lindex [dict get $density dnl] 101] \
        [lindex [dict get $density inl] 100] [lindex [dict get $density inl] 101] [dict get $density worst_dnl]
} -result {-1.0 1.0 -1.0 0.0 1.0}
test dnl-worst-first {the larger error first} -body {
    set density [gunsar::code_density [density_case {200 4 201 28 500 12 501 20}]]
    dict get $density worst_dnl
} -result 0.75
test dnl-worst-last {the larger error last} -body {
    set density [gunsar::code_density [density_case {200 12 201 20 600 4 601 28}]]
    dict get $density worst_dnl
} -result 0.75
test inl-worst {INL sums the DNL at each upper transition} -body {
    set density [gunsar::code_density [density_case {10 8 11 8 12 32}]]
    list [lindex [dict get $density inl] 10] [lindex [dict get $density inl] 11] [dict get $density worst_inl]
} -result {-0.5 -1.0 1.0}
test dnl-ends {codes 0 and 1023 are not judged} -body {
    set density [gunsar::code_density [density_case {0 300 1023 2}]]
    list [dict get $density worst_dnl] [lindex [dict get $density dnl] 0] [llength [dict get $density dnl]]
} -result {0.0 0.0 1024}
test dnl-short {a record too short for a code density fails} -body {
    gunsar::code_density [lrange [density_case {}] 0 2000]
} -returnCodes error -match glob -result {*fewer than the 4088 of 4 hits a code*}
test dnl-dead {a record that never leaves the ends fails} -body {
    gunsar::code_density [concat [lrepeat 3000 0] [lrepeat 3000 1023]]
} -returnCodes error -match glob -result {*no code from 1 to 1022 was hit*}

# Model and transistor agreement
test agreement-first {the larger difference first} -body {
    gunsar::agreement {60 191 320} {60 190 320}
} -result 1
test agreement-last {the larger difference last} -body {
    gunsar::agreement {60 190 318} {60 190 320}
} -result 2
test agreement-count {unequal lists fail} -body {
    gunsar::agreement {60 190} {60 190 320}
} -returnCodes error -match glob -result {*2 model codes for 3 transistor codes*}


# Transition gap
test gap-above {a model transition above the transistors' gives their distance} -body {
    gunsar::transition_gap -0.25 0.5
} -result 0.75
test gap-below {a model transition below the transistors' gives the same distance} -body {
    gunsar::transition_gap 0.5 -0.25
} -result 0.75
test gap-garbled {an unreadable shift fails} -body {
    gunsar::transition_gap 0.25 none
} -returnCodes error -match glob -result {*unreadable transition shift none*}

# Top-plate switch injection
test injection-read {the search step and the table sorted by input are read} -body {
    set record [gunsar::read_injection [file join $here cases model_injection_ok injection.txt]]
    list [format %.4f [expr {[dict get $record injection_search] * 1e3}]] \
        [lmap point [dict get $record injection] {format "%.1f %.4f" [lindex $point 0] [expr {[lindex $point 1] * 1e3}]}]
} -result {0.3397 {{-1.0 0.3235} {-0.5 0.3259} {0.0 0.3425} {0.5 0.3588} {1.0 0.3610}}}
test injection-order {inputs out of order are sorted} -body {
    set record [gunsar::read_injection [makeFile "search 1e-4\nsample 0.5 3e-4\nsample -0.5 1e-4\n" shuffled.txt]]
    dict get $record injection
} -result {{-0.5 1e-4} {0.5 3e-4}}
test injection-garbled {a garbled step fails} -body {
    gunsar::read_injection [file join $here cases model_injection_garbled injection.txt]
} -returnCodes error -match glob -result {*unreadable line 3*}
test injection-no-search {a record without the search run fails} -body {
    gunsar::read_injection [file join $here cases model_injection_no_search injection.txt]
} -returnCodes error -match glob -result {*no search run*}
test injection-one-input {a single input fails} -body {
    gunsar::read_injection [makeFile "search 1e-4\nsample 0 3e-4\n" single.txt]
} -returnCodes error -match glob -result {*1 inputs, not 2 to 16*}
test injection-twice {an input given twice fails} -body {
    gunsar::read_injection [makeFile "search 1e-4\nsample 0 3e-4\nsample 0 2e-4\n" twice.txt]
} -returnCodes error -match glob -result {*gives the input 0 V twice*}
test injection-absent {no record fails} -body {
    gunsar::read_injection [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {no injection record*}

# Offset shift after a wake
test wake-read {the shift is read in millivolts and kept in volts} -body {
    format %.3e [gunsar::wake_shift "offset shift with a wait of 2 clocks: 0.4 mV\noffset_shift_mv = -0.35\noffset_shift_lsb = 0.149\n"]
} -result -3.500e-04
test wake-missing {a log without the shift fails} -body {
    gunsar::wake_shift "tail_settle_ns = 120\n"
} -returnCodes error -match glob -result {*gives 0 offset shifts*}
test wake-garbled {an unreadable shift fails} -body {
    gunsar::wake_shift "offset_shift_mv = nan0x\n"
} -returnCodes error -match glob -result {*unreadable offset shift*}
test wake-twice {a log with two shifts fails} -body {
    gunsar::wake_shift "offset_shift_mv = 0.1\noffset_shift_mv = 0.2\n"
} -returnCodes error -match glob -result {*gives 2 offset shifts*}

# Averaged readings
test means-read {MEAN values are read in codes} -body {
    gunsar::read_means [file join $here cases model_means_ok means.txt] 4
} -result {581.0 580.5 580.0625 1023.9375}
test means-garbled {a garbled MEAN fails} -body {
    gunsar::read_means [file join $here cases model_means_garbled means.txt] 4
} -returnCodes error -match glob -result {*unreadable line 3*}
test means-short {a short record fails} -body {
    gunsar::read_means [file join $here cases model_means_ok means.txt] 5
} -returnCodes error -match glob -result {*holds 4 means, not 5*}
test means-absent {no record fails} -body {
    gunsar::read_means [file join $here cases no_such_file.txt] 4
} -returnCodes error -match glob -result {no mean record*}
test sigma-known {the sample standard deviation divides by one less than the count} -body {
    format %.5f [gunsar::sigma {1 2 3 4}]
} -result 1.29099
test sigma-short {a single value fails} -body {
    gunsar::sigma {580}
} -returnCodes error -match glob -result {*at least two values*}
test ratio-quarter {means of a quarter of the spread give 0.25} -body {
    format %.4f [gunsar::mean_sigma_ratio {580.25 580.75 580.25 580.75} {579 581 579 581}]
} -result 0.2500
test ratio-order {the means come first} -body {
    format %.4f [gunsar::mean_sigma_ratio {579 581 579 581} {580.25 580.75 580.25 580.75}]
} -result 4.0000
test ratio-flat {single codes that never vary fail} -body {
    gunsar::mean_sigma_ratio {580 580.5} {580 580 580}
} -returnCodes error -match glob -result {*do not vary*}


# Model parameter reader, on copies of the nominal file
set scratch [makeDirectory model_reader]
set binary [file join $scratch record_tb.vvp]
exec iverilog -g2012 -s gunsar_record_tb -o $binary [file join $here .. rtl gunsar_engine.sv] \
    [file join $here .. model gunsar_model.sv] [file join $here .. benches model gunsar_record_tb.sv]
set handle [open [file join $here cases model_nominal.params] r]
set nominal [read $handle]
close $handle

proc read_copy {name text} {
    set path [makeFile $text $name.params $::scratch]
    catch {exec vvp -n $::binary +parameters=$path +codes=[file join $::scratch $name.codes] \
        +mode=levels +levels=[makeFile "0.0\n" levels.txt $::scratch] 2>@1} output
    return $output
}
test reader-nominal {the nominal file is read and converts} -body {
    read_copy nominal $nominal
} -match glob -result {*recorded 1 codes*}
test reader-missing {a file without injection_search stops the model} -body {
    read_copy missing [regsub -line {^injection_search .*$} $nominal ""]
} -match glob -result {*parameter injection_search is missing*}
test reader-garbled {an injection table with a point too few stops the model} -body {
    read_copy garbled [string map {"injection 2 -1.2 0.0 1.2 0.0" "injection 2 -1.2 0.0 1.2"} $nominal]
} -match glob -result {*injection * has 3 values, not 4*}
test reader-wake {a garbled wake shift stops the model} -body {
    read_copy wake [string map {"wake_offset 0.0" "wake_offset zero"} $nominal]
} -match glob -result {*parameter wake_offset * has 0 values, not 1*}

cleanupTests
