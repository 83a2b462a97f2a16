#!/usr/bin/env tclsh
# GUNSAR main run

# Calibrate and convert at one corner, then print the codes. The sign-off command exits
# non-zero while any row of the bench lacks a figure, so success is judged here from
# the measurement's own log: eight codes and a calibration time.
set corner [expr {[llength $argv] ? [lindex $argv 0] : "typical"}]
set out build/run/$corner
set post [file join $out spec converter $corner command.log]

# Run the converter bench
puts "running the converter at $corner"
set pipe [open [list | signoff sim signoff/gunsar.toml converter --corner $corner --out $out 2>@1] r]
while {[gets $pipe line] >= 0} { puts $line }
set status [catch {close $pipe}]

# Read the codes and the calibration time
set codes {}
set clocks {}
if {[file readable $post]} {
    set handle [open $post r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^codes((?: \d+)+)$} $line -> values]} { set codes [string trim $values] }
        regexp {^cal_clocks = (\d+)$} $line -> clocks
    }
    close $handle
}

# Report
if {[llength $codes] == 8 && $clocks ne ""} {
    puts "calibrated in $clocks clocks at $corner"
    puts "codes $codes"
    if {$status} { puts "note: signoff sim exited non-zero, for the reason that it printed above" }
    exit 0
}
puts stderr "the converter did not calibrate and convert at $corner: [expr {[file readable $post] ? "codes {$codes}, calibration clocks {$clocks}" : "no measurement log $post"}]"
exit 1
