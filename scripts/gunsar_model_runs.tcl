# GUNSAR model block simulations and model runs

source [file join [file dirname [file normalize [info script]]] gunsar_model.tcl]

namespace eval gunsar {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable lsb 2.34375e-3
    variable search_steps {62.5e-6 1e-3}
}

# Read a variable that signoff sets for the run
proc gunsar::setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set, so this must run under signoff"
    }
    return $env($name)
}

# Write the simulator settings of the run folder
# The settings match those of signoff's own decks, and the source path lets a deck's
# includes name files from the project root.
proc gunsar::spice_settings {folder} {
    variable root
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=10"
    puts $handle "set ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# Compose a deck with the run's header and cells, run it, and check its log
proc gunsar::run_deck {folder name deck {marker ""}} {
    variable root
    set handle [open [file join $root $deck] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    set composed [file join $folder $name.sp]
    set handle [open $composed w]
    puts $handle [lindex $lines 0]
    puts $handle ".include [setting SIGNOFF_HEADER]"
    puts $handle ".include [setting SIGNOFF_NETLIST]"
    puts $handle $body
    close $handle

    puts "running $deck"
    set start [clock milliseconds]
    set log [file join $folder $name.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text ""
    if {[file readable $log]} {
        set handle [open $log r]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported an error on $deck: $line"
        }
    }
    if {$marker ne "" && [string first $marker $text] < 0} {
        error "$deck did not finish, its log has no \"$marker\""
    }
    puts [format "%s took %.1f s" $deck $seconds]
    return $text
}

# Compile the threshold search and the model testbench into the run folder
proc gunsar::compile_logic {folder} {
    variable root
    puts "compiling the threshold search and the model testbench"
    exec iverilog -g2012 -s threshold_search_cosim -o [file join $folder threshold_search.vvp] \
        [file join $root benches logic comparator_search.sv] \
        [file join $root benches model threshold_search.sv] 2>@1
    exec iverilog -g2012 -s gunsar_record_tb -o [file join $folder record_tb.vvp] \
        [file join $root rtl gunsar_engine.sv] [file join $root model gunsar_model.sv] \
        [file join $root benches model gunsar_record_tb.sv] 2>@1
}

# Run the latch's threshold search about a centre with one step size, and return its trials
proc gunsar::offset_trials {folder centre step} {
    set handle [open [file join $folder offset_inputs.spice] w]
    puts $handle [format ".param balance=%.9g step=%.9g" $centre $step]
    close $handle
    run_deck $folder offset benches/model_offset.spice "model offset run done"
    return [read_trials [file join $folder search.log]]
}

# Find the comparator's switching input with the latch, widening the search if it never crossed
proc gunsar::offset_run {folder balance} {
    variable search_steps
    set fine [lindex $search_steps 0]
    foreach step $search_steps {
        set trials [offset_trials $folder $balance $step]
        if {![catch {search_offset $trials $step 512 $balance} offset]} {
            if {$step == $fine} {
                return $offset
            }
            puts [format "coarse search found %.3f mV, searching again finely about it" [expr {$offset * 1e3}]]
            return [search_offset [offset_trials $folder $offset $fine] $fine 512 $offset]
        }
        puts "the search with a step of $step V did not cross the switching input: $offset"
    }
    error "the comparator's switching input lies beyond every search range"
}

# Run the block simulations and return the model's parameters with a few figures beside them
proc gunsar::block_parameters {folder} {
    variable root
    spice_settings $folder

    # Capacitor DAC and sampling network
    run_deck $folder dac benches/model_dac.spice "model DAC runs done"
    set dac [read_dac [file join $folder dac.txt]]
    set parameters [dac_capacitances $dac]
    dict set parameters tracking [tracking_table $dac]

    # Top-plate switches opening in the search and at each input
    run_deck $folder injection benches/model_injection.spice "model injection runs done"
    set parameters [dict merge $parameters [read_injection [file join $folder injection.txt]]]

    # Preamplifier balance, noise and trim
    run_deck $folder comparator benches/model_comparator.spice "model comparator runs done"
    set record [read_comparator [file join $folder comparator.txt]]
    lassign [dict get $record balance 0] balance level
    set codes [read_columns [file join $folder comparator_codes.txt] 2]
    set inputs [read_columns [file join $folder comparator_input.txt] 2]
    lassign [trim_shifts $codes $inputs $balance] shifts beyond
    if {[llength $beyond] > 0} {
        puts "trim codes beyond the input sweep, held at its end: $beyond"
    }
    dict set parameters trim_offset $shifts
    dict set parameters centre_offset [expr {[lindex [dict get $record balance 1] 0] - $balance}]
    dict set parameters noise [expr {[dict get $record output_noise] / [dict get $record gain]}]

    # Comparator with its latch
    compile_logic $folder
    dict set parameters offset [offset_run $folder $balance]

    # Comparator waking from standby
    # A missing deck stops the run, since a shift of zero would pass for a measured one.
    if {![file exists [file join $root benches wake.spice]]} {
        error "benches/wake.spice is missing, so the model has no offset shift after a wake"
    }
    dict set parameters wake_offset [wake_shift [run_deck $folder wake benches/wake.spice "offset_shift_mv = "]]

    dict set parameters vref 1.2
    dict set parameters temp_c [setting SIGNOFF_TEMP]
    write_parameters [file join $folder model.params] $parameters

    set figures [dict create balance $balance gain [dict get $record gain] \
        spread [tracking_spread $dac] step [expr {-([lindex $shifts 65] - [lindex $shifts 63]) / 2.0}]]
    return [list $parameters $figures]
}

# Seed of the model's noise, the run's mismatch seed or 1 for a nominal run, which has none
proc gunsar::model_seed {} {
    global env
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        return $env(SIGNOFF_SEED)
    }
    return 1
}

# Run the model testbench and return its codes, or what the reader makes of its record
proc gunsar::model_run {folder name count arguments {reader read_codes}} {
    puts "running the model: $name"
    set start [clock milliseconds]
    set codes_path [file join $folder $name.codes]
    set status [catch {
        exec sh -c "cd '$folder' && vvp -n record_tb.vvp +parameters=model.params +seed=[model_seed] +codes=$name.codes [join $arguments " "] > $name.log 2>&1"
    } message]
    set handle [open [file join $folder $name.log] r]
    set text [read $handle]
    close $handle
    if {$status || [string first "recorded $count codes" $text] < 0} {
        error "the model run $name failed: [string trim $text] $message"
    }
    regexp {trim code (\d+)} $text -> trim
    puts [format "model run %s took %.1f s, trim code %s" $name \
        [expr {([clock milliseconds] - $start) / 1000.0}] $trim]
    return [list [$reader $codes_path $count] $trim]
}
