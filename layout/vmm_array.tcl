# Floating-gate weight array
#
# Run from the project root, for example
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vmm_array.tcl
# Devices come from the kit's generators. Wiring is painted in the top cell in um.

set tile_width 16.0
set tile_height 18.0
set columns {dummy P I N dummy}
set rows 8

# Device cells from the kit's generators
proc device_cell {cell type params} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set params [dict merge [sky130::${type}_defaults] $params]
    set params [sky130::${type}_check $params]
    sky130::${type}_draw $params
    property gencell $type
    property library sky130
    property parameters $params
}

puts "vmm_array: drawing the device cells"
device_cell vmm_array_read sky130_fd_pr__pfet_g5v0d10v5 {w 8 l 1}
device_cell vmm_array_coupling sky130_fd_pr__cap_mim_m3_1 {w 8 l 8}
device_cell vmm_array_tunnel sky130_fd_pr__pfet_01v8 {w 0.7 l 0.7}

# Array cell
# The box still belongs to the last device cell after loading, which refuses the first placements.
cellname create vmm_array
load vmm_array
box values 0 0 0 0
snap internal

# Drawing helpers
proc area {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc place {cell x y} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Stacked contact from metal 1 to metal 4
proc stack {x y} {
    area metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    area via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    area metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    area via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    area metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    area via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    area metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# One tile: read pFET, coupling capacitor and tunnelling capacitor on one floating gate
proc tile {x y} {
    # read pFET centre, capacitor centre, tunnelling pFET centre
    set mx [expr {$x + 2.2}]
    set my [expr {$y + 6.2}]
    set tx [expr {$x + 8.0}]
    set ty [expr {$y + 14.6}]
    place vmm_array_read $mx $my
    place vmm_array_coupling [expr {$x + 10.2}] $my
    place vmm_array_tunnel $tx $ty

    # source and n-well to the source line
    area locali [expr {$mx - 1.40}] [expr {$my - 0.2}] [expr {$mx - 0.56}] [expr {$my + 0.2}]
    area metal1 [expr {$mx - 0.86}] [expr {$my - 4.0}] [expr {$mx - 0.43}] [expr {$my + 4.0}]
    area via1 [expr {$mx - 0.775}] [expr {$my - 3.7}] [expr {$mx - 0.515}] [expr {$my + 3.7}]

    # drain contact
    area metal1 [expr {$mx + 0.43}] [expr {$my - 4.0}] [expr {$mx + 0.86}] [expr {$my + 4.0}]
    area via1 [expr {$mx + 0.515}] [expr {$my - 3.7}] [expr {$mx + 0.775}] [expr {$my + 3.7}]
    area metal2 [expr {$mx + 0.445}] [expr {$my - 3.9}] [expr {$mx + 0.845}] [expr {$my + 3.9}]

    # floating gate from the read gate to the tunnelling gate and the top plate
    area metal1 [expr {$x + 2.0}] [expr {$my + 4.2}] [expr {$x + 2.4}] [expr {$y + 13.4}]
    area metal1 [expr {$x + 2.0}] [expr {$y + 13.0}] [expr {$tx + 0.2}] [expr {$y + 13.4}]
    area metal1 [expr {$tx - 0.2}] [expr {$y + 13.0}] [expr {$tx + 0.2}] [expr {$ty - 0.6}]
    stack [expr {$x + 4.6}] [expr {$y + 13.2}]
    area metal4 [expr {$x + 4.2}] [expr {$y + 12.8}] [expr {$x + 7.0}] [expr {$y + 13.6}]
    area metal4 [expr {$x + 6.0}] [expr {$my + 3.3}] [expr {$x + 7.0}] [expr {$y + 13.6}]

    # tunnelling source, drain and n-well to the tunnel contact
    area locali [expr {$tx - 1.15}] [expr {$ty - 0.2}] [expr {$tx + 2.2}] [expr {$ty + 0.2}]
    area locali [expr {$tx + 1.8}] [expr {$ty - 0.2}] [expr {$tx + 2.2}] [expr {$ty + 0.2}]
    area viali [expr {$tx + 1.915}] [expr {$ty - 0.085}] [expr {$tx + 2.085}] [expr {$ty + 0.085}]
    area metal1 [expr {$tx + 1.75}] [expr {$ty - 0.25}] [expr {$tx + 2.25}] [expr {$ty + 0.25}]
    area via1 [expr {$tx + 1.85}] [expr {$ty - 0.15}] [expr {$tx + 2.15}] [expr {$ty + 0.15}]
    area metal2 [expr {$tx + 1.8}] [expr {$ty - 0.3}] [expr {$tx + 2.2}] [expr {$ty + 0.3}]
}

# Dummy tile: every terminal on the source line
proc dummy_wiring {x y} {
    set mx [expr {$x + 2.2}]
    set my [expr {$y + 6.2}]
    area metal2 [expr {$mx - 0.845}] [expr {$my - 3.9}] [expr {$mx + 0.845}] [expr {$my + 3.9}]
    area metal2 [expr {$mx - 0.845}] [expr {$y + 12.9}] [expr {$x + 10.2}] [expr {$y + 13.5}]
    area metal2 [expr {$x + 9.8}] [expr {$y + 12.9}] [expr {$x + 10.2}] [expr {$y + 14.9}]
    area metal3 [expr {$x + 4.25}] [expr {$y + 10.1}] [expr {$x + 5.6}] [expr {$y + 13.55}]
}

# Place every tile
puts "vmm_array: placing [expr {[llength $columns] * ($rows + 2)}] tiles"
set top [expr {($rows + 2) * $tile_height}]
for {set k 0} {$k < [llength $columns]} {incr k} {
    set column [lindex $columns $k]
    set x [expr {$k * $tile_width}]
    for {set j 0} {$j < $rows + 2} {incr j} {
        set y [expr {$j * $tile_height}]
        tile $x $y
        set edge [expr {$column eq "dummy" || $j == 0 || $j == $rows + 1}]
        if {$edge} {
            dummy_wiring $x $y
            continue
        }
        set row [expr {$j - 1}]
        pin FG$column$row metal4 [expr {$x + 4.2}] [expr {$y + 12.8}] [expr {$x + 7.0}] [expr {$y + 13.6}]
        if {$column eq "I"} {
            pin IND$row metal2 [expr {$x + 2.645}] [expr {$y + 2.3}] [expr {$x + 3.045}] [expr {$y + 10.1}]
        }
    }

    # source line along every column
    area metal2 [expr {$x + 1.355}] -0.8 [expr {$x + 1.755}] [expr {$top + 0.8}]
    if {$column eq "dummy"} continue

    # bit line and tunnel line along the column
    if {$column ne "I"} {
        area metal2 [expr {$x + 2.645}] $tile_height [expr {$x + 3.045}] [expr {$top - $tile_height}]
        pin BL$column metal2 [expr {$x + 2.645}] $tile_height [expr {$x + 3.045}] [expr {$tile_height + 1.0}]
    }
    area metal2 [expr {$x + 9.8}] $tile_height [expr {$x + 10.2}] [expr {$top - $tile_height}]
    pin TUN$column metal2 [expr {$x + 9.8}] $tile_height [expr {$x + 10.2}] [expr {$tile_height + 1.0}]
}

# Control-gate lines along the rows
set width [expr {[llength $columns] * $tile_width}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {($row + 1) * $tile_height}]
    area metal3 $tile_width [expr {$y + 5.2}] [expr {$width - $tile_width}] [expr {$y + 7.2}]
    pin CG$row metal3 $tile_width [expr {$y + 5.2}] [expr {$tile_width + 1.0}] [expr {$y + 7.2}]
}

# Source lines joined at both ends
area metal2 1.355 -0.8 [expr {$width - $tile_width + 1.755}] -0.2
area metal2 1.355 [expr {$top + 0.2}] [expr {$width - $tile_width + 1.755}] [expr {$top + 0.8}]
pin VS metal2 1.355 -0.8 2.355 -0.2

# Substrate tap ring
set left -3.6
set bottom -4.4
set right [expr {$width + 3.0}]
set upper [expr {$top + 4.4}]
foreach {x1 y1 x2 y2} [list $left $bottom $right [expr {$bottom + 0.6}] \
        $left [expr {$upper - 0.6}] $right $upper \
        $left $bottom [expr {$left + 0.6}] $upper \
        [expr {$right - 0.6}] $bottom $right $upper] {
    area psubdiff $x1 $y1 $x2 $y2
    area locali $x1 $y1 $x2 $y2
    area psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
area viali [expr {$left + 0.215}] [expr {$bottom + 2.0}] [expr {$left + 0.385}] [expr {$bottom + 4.0}]
area metal1 [expr {$left + 0.15}] [expr {$bottom + 1.9}] [expr {$left + 0.45}] [expr {$bottom + 4.1}]
pin VSS metal1 [expr {$left + 0.15}] [expr {$bottom + 1.9}] [expr {$left + 0.45}] [expr {$bottom + 4.1}]

# Write the layout
select top cell
expand
file mkdir build/layout
gds write build/layout/vmm_array.gds
puts "vmm_array: wrote build/layout/vmm_array.gds"
quit -noprompt
