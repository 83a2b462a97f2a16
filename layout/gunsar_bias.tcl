# GUNSAR bias layout

# Run from the project root with Magic, headless, on the kit's rc file
source layout/gunsar_layout.tcl
file mkdir build/gds build/mag/gunsar_bias
cd build/mag/gunsar_bias

# Start from empty cells, since Magic would paint over a saved one
file delete {*}[glob -nocomplain *.mag]

# Block width and vertical levels, in um
set width 112.0
set avdd_y 1.0
set vss_y 2.5
set diff_bottom 4.5
set diff_top [expr {$diff_bottom + 8.0}]
set trim_bus_y [expr {$diff_top + 1.4}]
set tail_bus_y [expr {$diff_top + 2.4}]
set mirror_centre 30.0
set finger_pitch 4.29
set resistor_x {62.0 64.0 66.0 68.0}
set resistor_centre_y [expr {$diff_bottom + 12.08}]
set array_left 2.0
set array_bottom 31.0
set strap_x 110.6

# Geometry of the generator's 6 x 4 MIM array: half sizes, column pitch, and
# the met4 columns that reach the top plates and the bottom plates, as offsets
# from each column's centre
set array_half_width 53.58
set array_half_height 33.2
set column_pitch 18.06
set top_plate_offset -0.73
set bottom_plate_offset 8.17

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name center $layer
}

proc place {cell x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Draw the device cells from the kit's generators
proc generate {cell script} {
    load $cell
    box values 0 0 0 0
    eval $script
    save $cell
}
generate gunsar_bias_mirror {
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 8 l 4 nf 10 guard 0 botc 0}]
}
generate gunsar_bias_dummy {
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 8 l 4 nf 1 guard 0 botc 0}]
}
generate gunsar_bias_resistor {
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 20 guard 0}]
}
generate gunsar_bias_decouple {
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 15 l 15 nx 6 ny 4}]
}
load gunsar_bias
box values 0 0 0 0

# Rails across the block
rect m1 0 [expr {$avdd_y - 0.5}] $width [expr {$avdd_y + 0.5}]
rect m1 0 [expr {$vss_y - 0.5}] $width [expr {$vss_y + 0.5}]
tag AVDD m1 0 [expr {$avdd_y - 0.5}] 1.0 [expr {$avdd_y + 0.5}]
tag VSS m1 0 [expr {$vss_y - 0.5}] 1.0 [expr {$vss_y + 0.5}]

# Place the mirror row and its two end dummies
# The generator's origin sits 0.155 um above the diffusion centre. Each dummy
# shares its inner strip with the end source strip of the row, so the gate
# pitch runs on unbroken through both ends.
set origin_y [expr {$diff_bottom + 4.155}]
place gunsar_bias_mirror $mirror_centre $origin_y
set dummy_offset [expr {5 * $finger_pitch + 2.145}]
foreach side {-1 1} {
    place gunsar_bias_dummy [expr {$mirror_centre + $side * $dummy_offset}] $origin_y
}

# Tap the substrate under the ground rail
set tap_left [expr {$mirror_centre - $dummy_offset - 2.0}]
set tap_right [expr {$mirror_centre + $dummy_offset + 2.0}]
rect psubdiff $tap_left [expr {$vss_y - 0.205}] $tap_right [expr {$vss_y + 0.205}]
rect psubdiffcont [expr {$tap_left + 0.1}] [expr {$vss_y - 0.085}] [expr {$tap_right - 0.1}] [expr {$vss_y + 0.085}]
rect locali $tap_left [expr {$vss_y - 0.085}] $tap_right [expr {$vss_y + 0.085}]
rect viali [expr {$tap_left + 0.1}] [expr {$vss_y - 0.085}] [expr {$tap_right - 0.1}] [expr {$vss_y + 0.085}]

# Tie each dummy's gate to its outer strip
foreach side {-1 1} {
    set centre [expr {$mirror_centre + $side * $dummy_offset}]
    set outer [expr {$centre + $side * 2.145}]
    set gate_edge [expr {$centre + $side * 1.9}]
    rect m1 [expr {min($outer, $gate_edge) - 0.115}] [expr {$diff_top - 0.3}] [expr {max($outer, $gate_edge) + 0.115}] [expr {$diff_top + 0.39}]
    rect m1 [expr {$outer - 0.115}] [expr {$vss_y}] [expr {$outer + 0.115}] [expr {$diff_bottom + 0.2}]
}

# Gate bar over the ten mirror gates
set first_gate [expr {$mirror_centre - 4.5 * $finger_pitch}]
set last_gate [expr {$mirror_centre + 4.5 * $finger_pitch}]
rect m1 [expr {$first_gate - 1.98}] [expr {$diff_top + 0.16}] [expr {$last_gate + 1.98}] [expr {$diff_top + 0.39}]

# Strips: sources to the rail, drains in the order ref, tail, trim, tail, ref
# so that every mirror is centred on the row
set drains {IREF ITAIL ITRIM ITAIL IREF}
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$mirror_centre + ($k - 5) * $finger_pitch}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] [expr {$diff_bottom + 0.2}]
        continue
    }
    set net [lindex $drains [expr {$k / 2}]]
    foreach y {1.0 4.0 7.0} {via1 $x [expr {$diff_bottom + $y}]}
    switch $net {
        IREF {
            rect m1 [expr {$x - 0.115}] [expr {$diff_top - 0.2}] [expr {$x + 0.115}] [expr {$diff_top + 0.39}]
        }
        ITAIL {
            rect m2 [expr {$x - 0.13}] [expr {$diff_bottom + 1.0}] [expr {$x + 0.13}] $tail_bus_y
            via2 $x $tail_bus_y
        }
        ITRIM {
            rect m2 [expr {$x - 0.13}] [expr {$diff_bottom + 1.0}] [expr {$x + 0.13}] $trim_bus_y
            via2 $x $trim_bus_y
        }
    }
}

# Output buses to the left edge, tail above trim
set tail_end [expr {$mirror_centre + 2 * $finger_pitch + 0.3}]
set trim_end [expr {$mirror_centre + 0.3}]
rect m3 0 [expr {$tail_bus_y - 0.25}] $tail_end [expr {$tail_bus_y + 0.25}]
rect m3 0 [expr {$trim_bus_y - 0.25}] $trim_end [expr {$trim_bus_y + 0.25}]
tag ITAIL m3 0 [expr {$tail_bus_y - 0.25}] 0.5 [expr {$tail_bus_y + 0.25}]
tag ITRIM m3 0 [expr {$trim_bus_y - 0.25}] 0.5 [expr {$trim_bus_y + 0.25}]

# Reference input from the first ref drain down to the lower edge
set iref_x [expr {$mirror_centre - 4 * $finger_pitch}]
rect m2 [expr {$iref_x - 0.13}] 0 [expr {$iref_x + 0.13}] [expr {$diff_bottom + 1.0}]
tag IREF m2 [expr {$iref_x - 0.13}] 0 [expr {$iref_x + 0.13}] 0.5

# Divider resistors side by side, chained VREF, top_mid, VCM, bottom_mid, VSS
foreach x $resistor_x {place gunsar_bias_resistor $x $resistor_centre_y}
set pad_top [expr {$resistor_centre_y + 12.05}]
set pad_bottom [expr {$resistor_centre_y - 12.05}]
lassign $resistor_x r1 r2 r3 r4
rect m1 [expr {$r1 - 0.125}] [expr {$pad_top - 0.5}] [expr {$r2 + 0.125}] $pad_top
rect m1 [expr {$r3 - 0.125}] [expr {$pad_top - 0.5}] [expr {$r4 + 0.125}] $pad_top
rect m1 [expr {$r2 - 0.125}] $pad_bottom [expr {$r3 + 0.125}] [expr {$pad_bottom + 0.5}]
rect m1 [expr {$r4 - 0.125}] $vss_y [expr {$r4 + 0.125}] [expr {$pad_bottom + 0.5}]
via1 $r1 [expr {$pad_bottom + 0.3}]
rect m2 [expr {$r1 - 0.13}] 0 [expr {$r1 + 0.13}] [expr {$pad_bottom + 0.3}]
tag VREF m2 [expr {$r1 - 0.13}] 0 [expr {$r1 + 0.13}] 0.5

# Decoupling array, bottom plates on VCM and top plates on VSS
set array_centre_x [expr {$array_left + $array_half_width}]
set array_centre_y [expr {$array_bottom + $array_half_height}]
set array_top [expr {$array_bottom + 2 * $array_half_height}]
place gunsar_bias_decouple $array_centre_x $array_centre_y

# Join the top-plate columns below the array and the bottom-plate columns above it
set block_top [expr {$array_top + 1.4}]
rect m4 $array_left [expr {$array_bottom - 1.6}] [expr {$strap_x + 0.25}] [expr {$array_bottom - 0.6}]
rect m4 $array_left [expr {$array_top + 0.4}] [expr {$array_left + 2 * $array_half_width}] $block_top
for {set c 0} {$c < 6} {incr c} {
    set column [expr {$array_centre_x + ($c - 2.5) * $column_pitch}]
    set top_plate [expr {$column + $top_plate_offset}]
    set bottom_plate [expr {$column + $bottom_plate_offset}]
    rect m4 [expr {$top_plate - 0.26}] [expr {$array_bottom - 1.6}] [expr {$top_plate + 0.26}] [expr {$array_bottom + 0.5}]
    rect m4 [expr {$bottom_plate - 0.26}] [expr {$array_top - 0.5}] [expr {$bottom_plate + 0.26}] $block_top
}
tag VCM m4 $array_left [expr {$block_top - 0.5}] [expr {$array_left + 1.0}] $block_top

# Ground strap from the top-plate bar down to the rail
set strap_y [expr {$array_bottom - 1.1}]
via3 $strap_x $strap_y
via2 $strap_x $strap_y
rect m2 [expr {$strap_x - 0.14}] $vss_y [expr {$strap_x + 0.14}] $strap_y
via1 $strap_x $vss_y

# Common-mode node up into the lowest bottom plate
set vcm_x [expr {($r2 + $r3) / 2.0}]
set riser_top [expr {$array_bottom + 0.3}]
via1 $vcm_x [expr {$pad_bottom + 0.25}]
rect m2 [expr {$vcm_x - 0.13}] [expr {$pad_bottom + 0.25}] [expr {$vcm_x + 0.13}] $riser_top
via2 $vcm_x $riser_top
rect m3 [expr {$vcm_x - 0.3}] [expr {$riser_top - 0.165}] [expr {$vcm_x + 0.3}] [expr {$array_bottom + 1.2}]

# Write the layout
select top cell
puts "block bounding box: [box size]"
save gunsar_bias
gds write ../../gds/gunsar_bias.gds
puts "wrote build/gds/gunsar_bias.gds"
quit -noprompt
