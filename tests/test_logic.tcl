# GUNSAR logic testbench tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests logic]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Deliberate test bugs: a copy of the engine with one line changed, which the bench must find
proc mutant {name from to} {
    set text [read_text [file join $::root rtl gunsar_engine.sv]]
    if {[string first $from $text] < 0} {
        error "the engine has no line $from"
    }
    set path [file join $::scratch $name.sv]
    write_text $path [string map [list $from $to] $text]
    return $path
}

# Copy of the nominal parameters with one entry changed
proc parameters {name from to} {
    set text [read_text [file join $::cases model_nominal.params]]
    if {[string first $from $text] < 0} {
        error "the parameter file has no entry $from"
    }
    set path [file join $::scratch $name.params]
    write_text $path [string map [list $from $to] $text]
    return $path
}

# Run the model testbench on an engine and a parameter file, and return its output
proc model_bench {engine parameter_file} {
    set binary [file join $::scratch model_tb.vvp]
    exec iverilog -g2012 -I [file join $::root benches logic] -o $binary $engine \
        [file join $::root model gunsar_model.sv] [file join $::root benches logic gunsar_model_tb.sv]
    return [exec vvp -n $binary +parameters=$parameter_file +seed=1]
}

# Run the request mode testbench on an engine with the nominal parameters
proc modes_bench {engine} {
    set binary [file join $::scratch modes_tb.vvp]
    exec iverilog -g2012 -I [file join $::root benches logic] -o $binary $engine \
        [file join $::root model gunsar_model.sv] [file join $::root benches logic gunsar_modes_tb.sv]
    return [exec vvp -n $binary +parameters=[file join $::cases model_nominal.params] +seed=1]
}

# Run the equivalence run of an engine against the engine before the modes
proc equivalence_bench {engine} {
    set binary [file join $::scratch equivalence_tb.vvp]
    exec iverilog -g2012 -o $binary $engine [file join $::root benches logic gunsar_engine_reference.sv] \
        [file join $::root benches logic gunsar_engine_equivalence_tb.sv]
    set output [exec vvp -n $binary]
    if {![regexp -line {^mismatches = (\d+)$} $output -> count]} {
        error "no mismatches figure"
    }
    return $count
}

# Run the reset test on an engine
proc reset_bench {engine} {
    set binary [file join $::scratch reset_tb.vvp]
    exec iverilog -g2012 -o $binary $engine [file join $::root benches logic gunsar_engine_reset_tb.sv]
    set output [exec vvp -n $binary]
    if {![regexp -line {^unknown_outputs = (\d+)$} $output -> count]} {
        error "no unknown_outputs figure"
    }
    return $count
}

# Failures of the request mode bench and whether one of its misses matches a pattern
proc modes_miss {engine pattern} {
    set output [modes_bench $engine]
    list [expr {[failures $output] > 0}] [regexp -line "MISS at .*$pattern" $output]
}

proc failures {output} {
    if {![regexp -line {^failures = (\d+)$} $output -> count]} {
        error "no failures figure"
    }
    return $count
}

set engine [file join $root rtl gunsar_engine.sv]
set nominal [file join $cases model_nominal.params]

# Known answers
test nominal-pass {the engine on nominal parameters passes every check} -body {
    failures [model_bench $engine $nominal]
} -result 0
test nominal-trim {calibration takes 30 clocks and lands on code 67} -body {
    regexp {CAL_DONE rose 30 clocks after the release, trim 67 } [model_bench $engine $nominal]
} -result 1
test offset-sign {a negative offset lands below mid-code and still passes} -body {
    set output [model_bench $engine [parameters negative_offset "offset 4.1e-3" "offset -4.1e-3"]]
    list [regexp {trim 60 } $output] [failures $output]
} -result {1 0}

# Planted engine faults, each a deliberate test bug in a copy
test fault-d0 {an inverted last decision fails most codes} -body {
    set output [model_bench [mutant d0_inverted "code <= {up_p, dout};" "code <= {up_p, !dout};"] $nominal]
    expr {[failures $output] > 100}
} -result 1
test fault-search {a trim search that keeps the wrong bits fails the calibration} -body {
    set output [model_bench [mutant search_inverted "if (dout) trim\[cal_bit\]" "if (!dout) trim\[cal_bit\]"] $nominal]
    list [regexp {trim 0 } $output] [expr {[failures $output] >= 2}]
} -result {1 1}
test fault-valid {VALID held for two clocks fails the VALID check} -body {
    set output [model_bench [mutant valid_long "valid      <= frame_end;" \
                                "valid      <= frame_end || (phase == 4'd0);"] $nominal]
    regexp {VALID: \d+ pulses, one clock high and 16 clocks apart, [1-9]\d* misses} $output
} -result 1
test fault-reset {CAL_DONE without its reset fails} -body {
    expr {[failures [model_bench [mutant cal_done_free "cal_done   <= 1'b0;" ""] $nominal]] > 0}
} -result 1

# Request mode and averaging, known answers
test modes-pass {the engine passes every request mode check} -body {
    failures [modes_bench $engine]
} -result 0
test equivalence-pass {at default pins the engine matches the engine before the modes} -body {
    equivalence_bench $engine
} -result 0
test reset-pass {no output is unknown after reset} -body {
    reset_bench $engine
} -result 0

# Planted mode faults, each a deliberate test bug in a copy
test equivalence-busy-late {BUSY falling half a clock after the power-up search differs from the engine before the modes} -body {
    expr {[equivalence_bench [mutant busy_late "|| ((state == SEARCH) && !search_end);" \
                                  "|| (state == SEARCH);"]] > 0}
} -result 1
test reset-mean {MEAN without its reset is unknown after reset} -body {
    expr {[reset_bench [mutant mean_free "mean       <= 14'd0;" ""]] > 0}
} -result 1
test reset-standby {STANDBY without its reset is unknown after reset} -body {
    expr {[reset_bench [mutant standby_free "standby     <= 1'b0;" ""]] > 0}
} -result 1
test modes-trim-kept {a requested search that keeps the old trim code fails} -body {
    modes_miss [mutant trim_kept "trim     <= TRIM_MID;" ""] {search starts from trim}
} -result {1 1}
test modes-centre-kept {a requested search with the centring cell left on fails} -body {
    modes_miss [mutant centre_kept "centre   <= 1'b0;" ""] {centre 1}
} -result {1 1}
# Listed miss: this copy ends every requested wake after one clock, which is the engine itself
# now that WAKE_CLOCKS is 1, so the bench finds nothing. The case stays to show the miss.
test modes-search-no-wake {listed miss: a CAL_REQ that searches after one clock of wake passes at one wake clock} -body {
    modes_miss [mutant search_no_wake "(state == WAKE) && (wake_count == WAKE_CLOCKS - 3'd1)" \
                    "(state == WAKE) && (cal_held || wake_count == WAKE_CLOCKS - 3'd1)"] \
        {search started \d+ half clocks after standby fell}
} -result {0 0}
test modes-search-from-standby {a CAL_REQ that searches straight from standby, with no wake, fails} -body {
    modes_miss [mutant search_from_standby \
                    "if (start_take || cal_take || start_held || cal_held || continuous) state_next = WAKE;" \
                    "if (cal_take) state_next = SEARCH; else if (start_take || cal_take || start_held || cal_held || continuous) state_next = WAKE;"] \
        {CAL_REQ from standby}
} -result {1 1}
test modes-wake-long {a wake one clock longer than the engine's own count fails} -body {
    modes_miss [mutant wake_long "(wake_count == WAKE_CLOCKS - 3'd1)" "(wake_count == WAKE_CLOCKS)"] \
        {after standby fell}
} -result {1 1}
test modes-wake-short {a wake count two below the engine's own, which wraps to eight clocks at one wake clock, fails} -body {
    modes_miss [mutant wake_short "(wake_count == WAKE_CLOCKS - 3'd1)" "(wake_count == WAKE_CLOCKS - 3'd2)"] \
        {after standby fell}
} -result {1 1}
test modes-standby-in-wake {STANDBY held through the wake fails} -body {
    modes_miss [mutant standby_in_wake "standby    <= (state_next == IDLE);" \
                    "standby    <= (state_next == IDLE) || (state_next == WAKE);"] {standby}
} -result {1 1}
test modes-start-level {START taken on its level gives a second reading} -body {
    modes_miss [mutant start_level "assign start_edge = start && !start_last;" "assign start_edge = start;"] \
        {START held high}
} -result {1 1}
test modes-start-dropped {START dropped during a search never gets its reading} -body {
    modes_miss [mutant start_dropped "assign start_take = start_edge && !continuous && !reading;" \
                    "assign start_take = start_edge && !continuous && !reading && (state != SEARCH);"] \
        {during a search}
} -result {1 1}
test modes-reading-split {a CAL_REQ that splits a reading fails} -body {
    modes_miss [mutant reading_split " && !(frame_end && reading && !group_last);" ";"] {CAL_REQ during a reading}
} -result {1 1}
test modes-continuous-group {a CAL_REQ in continuous mode that waits for the group fails} -body {
    modes_miss [mutant continuous_group "!start_held && !cal_held" "!start_held"] {CAL_REQ in continuous mode}
} -result {1 1}
test modes-continuous-stuck {an engine that never leaves continuous mode fails} -body {
    modes_miss [mutant continuous_stuck "end else if (start_held || continuous_last) begin" \
                    "end else if (start_held || 1'b1) begin"] {CONTINUOUS lowered}
} -result {1 1}
test modes-sum-kept {an accumulator that keeps the last reading's sum fails the MEAN check} -body {
    modes_miss [mutant sum_kept "((group_count == 4'd0) ? 14'd0 : total)" "total"] {MEAN \d+, the sum of}
} -result {1 1}
test modes-average-unclamped {AVERAGE above 4 taken as it is fails} -body {
    modes_miss [mutant average_unclamped "(average > AVERAGE_MAX) ? AVERAGE_MAX : average" "average"] \
        {MEAN \d+, the sum of 16 codes}
} -result {1 1}
test modes-mean-valid-every {MEAN_VALID on every conversion of a reading fails} -body {
    modes_miss [mutant mean_valid_every "mean_valid <= frame_end && group_last;" "mean_valid <= frame_end;"] \
        {mean_valid 1}
} -result {1 1}
test modes-busy-gap {BUSY low while a START is held fails} -body {
    modes_miss [mutant busy_gap "busy <= start_held || cal_held ||" "busy <= cal_held ||"] {busy}
} -result {1 1}
test modes-reset-keeps-start {a reset that keeps a held START fails} -body {
    modes_miss [mutant reset_keeps_start "start_held  <= 1'b0;" "start_held  <= start_held;"] {reset in a}
} -result {1 1}

# Bad parameter files
test parameters-short {an entry with too few values stops the bench} -body {
    model_bench $engine [parameters short_noise "noise 0.234e-3" "noise"]
} -returnCodes error -match glob -result {*parameter noise*has 0 values, not 1*}
test parameters-unknown {an unknown entry stops the bench} -body {
    model_bench $engine [parameters unknown "temp_c 27" "temperature 27"]
} -returnCodes error -match glob -result {*unknown parameter temperature*}
test parameters-missing {a missing file stops the bench} -body {
    model_bench $engine [file join $scratch none.params]
} -returnCodes error -match glob -result {*cannot open parameter file*}

# Whole script
test script-figures {the logic bench prints both figures last} -body {
    set output [exec tclsh [file join $root scripts logic_bench.tcl]]
    lrange [split [string trim $output] \n] end-1 end
} -result {{unknown_outputs = 0} {failures = 0}}

cleanupTests
