#!/usr/bin/env tclsh
# GUNSAR engine through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_measure.tcl]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
set work [file join $folder orfs]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]

# Figures, each failing until it is measured
set names {drc_violations antenna_violations setup_slack_slow_ns hold_slack_slow_ns
           setup_slack_fast_ns hold_slack_fast_ns}
set figures [dict create]
foreach name $names {
    dict set figures $name -1
}
set failed 0

proc print_figures {} {
    global names figures
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
}

proc fail {message} {
    global failed
    puts stderr "flow.tcl: $message"
    set failed 1
}

proc stop {message} {
    fail $message
    print_figures
    exit 1
}

# Check the tools and the kit
foreach tool {make openroad yosys sta klayout} {
    if {[auto_execok $tool] eq ""} { stop "missing tool: $tool" }
}
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    stop "FLOW_HOME does not hold the stock flow"
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    stop "missing kit: PDK_ROOT/sky130A"
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]

# Ask the flow for its folders and corner libraries
file delete -force $work
file mkdir $work
cd $work
if {[catch {exec {*}$make print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
                print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    stop "the flow did not read its configuration: $printed"
}
if {[catch {flow::printed_values $printed {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES
                                          FAST_LIB_FILES}} values]} {
    stop $values
}

# Run the flow from synthesis to the final report
puts "running the stock flow in $work"
set log [file join $work flow.log]
set timing [file join $work time.txt]
set status [catch {exec /usr/bin/time -o $timing -f "%e %U %S" {*}$make finish >& $log} message]
if {![catch {flow::read_report $timing "time record"} times]
    && [regexp {([\d.]+) ([\d.]+) ([\d.]+)\s*$} $times -> wall user system]} {
    puts [format "flow took %.0f s of wall time and %.0f s of CPU time" $wall [expr {$user + $system}]]
}
if {$status} {
    puts [exec tail -n 20 $log]
    stop "the flow failed, see $log"
}

# Read the routing checks
set logs [dict get $values LOG_DIR]
set reports [dict get $values REPORTS_DIR]
set results [dict get $values RESULTS_DIR]
set route_log [file join $logs 5_2_route.log]
if {[catch {flow::drc_violations [file join $reports 5_route_drc.rpt] $route_log} count]} {
    fail $count
} else {
    dict set figures drc_violations $count
}
if {[catch {flow::antenna_violations $route_log} count]} {
    fail $count
} else {
    dict set figures antenna_violations $count
}

# Time the routed design at each corner on its own
foreach corner {slow fast} {
    set liberty [dict get $values [string toupper $corner]_LIB_FILES]
    set sta_log [file join $work sta_$corner.log]
    puts "timing the routed design at the $corner corner with [file tail $liberty]"
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_RESULTS) $results
    set env(FLOW_SDC) $sdc
    if {[catch {exec sta -no_splash -exit [file join $root flow sta.tcl] >& $sta_log} message]} {
        fail "the timing run at $corner failed, see $sta_log"
        continue
    }
    if {[catch {flow::slacks [flow::read_report $sta_log "timing log"]} slacks]} {
        fail "$corner: $slacks"
        continue
    }
    dict set figures setup_slack_${corner}_ns [dict get $slacks setup]
    dict set figures hold_slack_${corner}_ns [dict get $slacks hold]
}

print_figures
exit $failed
