# Early clock for the control registers

# Give the registers that drive the DAC, trim and latch controls their own clock buffer, fed
# from the clock pin beside the root of the tree. The controls must be out 3 ns after the clock
# edge at the pin, and the two levels of the tree take about 1 ns of that at the slow corner.
set db [ord::get_db]
set block [ord::get_db_block]
set clock_net [$block findNet clk]
set master [$db findMaster sky130_fd_sc_hd__clkbuf_16]
if {$clock_net eq "NULL" || $master eq "NULL"} {
    utl::error FLW 1 "early_clock.tcl: no clock net or no clkbuf_16"
}
set controls [get_ports {sample track connect en centre up_p[*] up_n[*] trim[*] standby}]
set registers {}
foreach instance [get_fanin -to $controls -startpoints_only -only_cells -flat] {
    set inst [sta::sta_to_db_inst $instance]
    if {[$inst findITerm CLK] ne "NULL" || [$inst findITerm CLK_N] ne "NULL"} {
        lappend registers $inst
    }
}
if {[llength $registers] < [llength $controls]} {
    utl::error FLW 2 "early_clock.tcl: found [llength $registers] registers for [llength $controls] controls"
}

# Place the buffer at the middle of its registers and legalize it later
set x 0
set y 0
foreach inst $registers {
    lassign [$inst getLocation] inst_x inst_y
    incr x $inst_x
    incr y $inst_y
}
set buffer [odb::dbInst_create $block $master clkbuf_controls]
$buffer setLocation [expr {$x / [llength $registers]}] [expr {$y / [llength $registers]}]
$buffer setPlacementStatus PLACED
set early_net [odb::dbNet_create $block clknet_controls]
$early_net setSigType CLOCK
[$buffer findITerm A] connect $clock_net
[$buffer findITerm X] connect $early_net

# Move each register's clock pin to the new buffer
foreach inst $registers {
    foreach pin {CLK CLK_N} {
        set iterm [$inst findITerm $pin]
        if {$iterm eq "NULL"} continue
        $iterm disconnect
        $iterm connect $early_net
    }
}
puts "early_clock.tcl: [llength $registers] control registers on clkbuf_controls"
detailed_placement
check_placement -verbose
estimate_parasitics -placement
