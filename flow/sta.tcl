# GUNSAR engine timing at one corner

foreach name {FLOW_LIBERTY FLOW_RESULTS FLOW_SDC} {
    if {![info exists ::env($name)]} {
        puts "sta.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)

# Load the routed design, one corner's Liberty and its parasitics
if {[catch {
    read_liberty $::env(FLOW_LIBERTY)
    read_verilog [file join $results 6_final.v]
    link_design gunsar_engine
    read_sdc $::env(FLOW_SDC)
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]
} message]} {
    puts "sta.tcl: $message"
    exit 1
}

# Derate cells and nets by 5 % here as well, so that no edit of the SDC can drop it
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Count loaded nets that the SPEF left without parasitics
# Unused outputs (half-adder sums, clock tree dummy loads, a spare tie) are listed too, with
# no net or a net of one pin, so they are left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation \n] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set driver [get_pins -quiet $name]
    if {$driver ne ""} {
        set net [get_nets -quiet -of_objects $driver]
    } else {
        # An input port names its own net, and OpenSTA takes no port in get_nets -of_objects.
        set net [get_nets -quiet [string map {[ \\[ ] \\]} $name]]
    }
    if {$net eq "" || $net eq "NULL"} continue
    set pins [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
    if {$pins > 1} {
        puts "unannotated: $name"
        incr unannotated
    }
}
puts "unannotated_nets = $unannotated"

# Report the constraints and the worst paths
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
