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
    exec iverilog -g2012 -o $binary $engine [file join $::root model gunsar_model.sv] \
        [file join $::root benches logic gunsar_model_tb.sv]
    return [exec vvp -n $binary +parameters=$parameter_file +seed=1]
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
