# ============================================================================
# ulvr_core.tcl   16x16 ULVR array with header and retention switch
# ============================================================================

set width  7.0
set height 2.535
set rows   16
set cols   16
set right  [expr {$cols * $width}]
set top    [expr {$rows * $height}]

source layout/magic_setup.tcl
open_cell ulvr_core

# Global y range of a band of the cell, in a row that may be flipped
proc band {row y1 y2} {
    global height
    if {$row % 2} {
        set base [expr {($row + 1) * $height}]
        return [list [expr {$base - $y2}] [expr {$base - $y1}]]
    }
    set base [expr {$row * $height}]
    return [list [expr {$base + $y1}] [expr {$base + $y2}]]
}

# A port over a subcell's metal gets a pad of the same metal in this cell,
# so that its label lies on paint of the top cell.
proc pad_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2 $index
}

# ----------------------------------------------------------------------------
# Array: rows flipped in turn share VSS and bitline contacts, columns share wells
# ----------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set x [format %.3f [expr {($col % 2) ? ($col + 1) * $width : $col * $width}]]
        set y [format %.3f [expr {($row % 2) ? ($row + 1) * $height : $row * $height}]]
        set turn [lindex {0 h v 180} [expr {($row % 2) * 2 + ($col % 2)}]]
        if {$turn eq "0"} {
            getcell ulvr_cell child 0 0 parent ${x}um ${y}um
        } else {
            getcell ulvr_cell $turn child 0 0 parent ${x}um ${y}um
        }
        select clear
    }
}

# ----------------------------------------------------------------------------
# Dummy poly around the array
# ----------------------------------------------------------------------------

rect poly -1.30 -0.60 [expr {$right + 1.30}] -0.45
rect poly -1.30 -1.00 [expr {$right + 1.30}] -0.85
rect poly -1.30 [expr {$top + 0.45}] [expr {$right + 1.30}] [expr {$top + 0.60}]
rect poly -1.30 [expr {$top + 0.85}] [expr {$right + 1.30}] [expr {$top + 1.00}]
for {set row 0} {$row < $rows} {incr row} {
    foreach {low high} {0.14 0.49 0.825 1.125 1.405 1.905} {
        lassign [band $row $low $high] y1 y2
        rect poly -1.30 $y1 -0.40 $y2
        rect poly [expr {$right + 0.40}] $y1 [expr {$right + 1.30}] $y2
    }
}

# ----------------------------------------------------------------------------
# Rails: VVDD stacks to met3, VRET and VSS straps in met2 on both sides
# ----------------------------------------------------------------------------

# x range at the given distances outside the left or right array edge
proc beside {side a b} {
    global right
    if {$side eq "left"} {
        return [list [expr {-$b}] [expr {-$a}]]
    }
    return [list [expr {$right + $a}] [expr {$right + $b}]]
}

foreach side {left right} {
    for {set row 0} {$row < $rows} {incr row} {
        # VVDD row to a via stack, widened away from the wordline
        lassign [beside $side 0.14 1.50] x1 x2
        lassign [band $row 0.570 0.800] y1 y2
        rect metal1 $x1 $y1 $x2 $y2
        lassign [beside $side 1.15 1.50] x1 x2
        lassign [band $row 0.480 0.800] y1 y2
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 [expr {$x1 - 0.01}] $y1 [expr {$x2 + 0.01}] $y2
        lassign [band $row 0.510 0.770] v1 v2
        rect via1 [expr {$x1 + 0.045}] $v1 [expr {$x2 - 0.045}] $v2
        lassign [band $row 0.500 0.780] v1 v2
        rect via2 [expr {$x1 + 0.035}] $v1 [expr {$x2 - 0.035}] $v2

        # VRET row to its strap
        lassign [beside $side 0.14 2.75] x1 x2
        lassign [band $row 1.575 1.805] y1 y2
        rect metal1 $x1 $y1 $x2 $y2
        lassign [beside $side 2.25 2.75] x1 x2
        lassign [band $row 1.530 1.850] y1 y2
        rect metal1 $x1 $y1 $x2 $y2
        lassign [beside $side 2.37 2.63] x1 x2
        lassign [band $row 1.560 1.820] y1 y2
        rect via1 $x1 $y1 $x2 $y2
    }

    # shared VSS rows
    for {set row 1} {$row < $rows} {incr row 2} {
        set y [expr {$row * $height}]
        lassign [beside $side 0.14 3.65] x1 x2
        rect metal1 $x1 [expr {$y - 0.30}] $x2 [expr {$y + 0.30}]
        lassign [beside $side 3.27 3.53] x1 x2
        rect via1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }

    lassign [beside $side 2.30 2.70] x1 x2
    rect metal2 $x1 0.80 $x2 [expr {$top + 1.40}]
    lassign [beside $side 0.90 1.75] x1 x2
    rect metal3 $x1 0.30 $x2 [expr {$top + 2.50}]
}

# left VSS strap, and the right one up to the retention switch
rect metal2 -3.60 [expr {$height - 0.30}] -3.20 [expr {$top - $height + 0.30}]
rect metal2 [expr {$right + 3.20}] [expr {$height - 0.30}] [expr {$right + 3.60}] [expr {$top + 6.00}]

# top buses: VRET in met2, VVDD in met3
rect metal2 -2.70 [expr {$top + 0.90}] [expr {$right + 2.70}] [expr {$top + 1.40}]
rect metal3 -1.75 [expr {$top + 0.50}] [expr {$right + 3.10}] [expr {$top + 2.50}]

# wordlines out to the left edge
for {set row 0} {$row < $rows} {incr row} {
    lassign [band $row 0.940 1.170] y1 y2
    rect metal1 -4.00 $y1 -0.14 $y2
}

# ----------------------------------------------------------------------------
# Main header and retention switch, each a cell of its own
# ----------------------------------------------------------------------------

set hx [expr {$right - 6.00}]
set hy [expr {$top + 4.00}]
getcell ulvr_header child 0 0 parent [format %.3f $hx]um [format %.3f $hy]um
select clear

set rx [expr {$right + 2.20}]
set ry [expr {$top + 4.00}]
getcell ulvr_retsw child 0 0 parent [format %.3f $rx]um [format %.3f $ry]um
select clear

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

set index 1
for {set row 0} {$row < $rows} {incr row} {
    lassign [band $row 0.940 1.170] y1 y2
    port_label WL$row metal1 -4.00 $y1 -3.80 $y2 $index
    incr index
}
foreach name {BL BLB} {
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {($name eq "BL") == ($col % 2 == 0) ? 0.56 : $width - 0.56}]
        set x [expr {$col * $width + $x}]
        rect metal2 [expr {$x - 0.13}] -1.20 [expr {$x + 0.13}] 0.00
        port_label $name$col metal2 [expr {$x - 0.13}] -1.20 [expr {$x + 0.13}] -1.00 $index
        incr index
    }
}

pad_label HDRG  metal1 [expr {$hx - 0.76}] [expr {$hy + 2.72}] [expr {$hx - 0.47}] [expr {$hy + 3.01}] $index
pad_label RETON metal1 [expr {$rx + 0.215}] [expr {$ry + 2.44}] [expr {$rx + 0.505}] [expr {$ry + 2.73}] [incr index]
pad_label VDDA  metal1 [expr {$hx + 1.00}] [expr {$hy + 3.45}] [expr {$hx + 2.00}] [expr {$hy + 3.80}] [incr index]
port_label VRET  metal2 -2.60 [expr {$top + 0.90}] -1.60 [expr {$top + 1.40}] [incr index]
port_label VVDD  metal3 10.0 [expr {$top + 0.50}] 12.0 [expr {$top + 2.50}] [incr index]
port_label VSS   metal2 -3.60 10.0 -3.20 12.0 [incr index]

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

save_cell ulvr_core

quit -noprompt
