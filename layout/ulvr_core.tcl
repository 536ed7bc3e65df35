# ============================================================================
# ulvr_core.tcl   16x16 ULVR array with header and retention switch
# ============================================================================

set out    build/layout
set width  7.0
set height 2.535
set rows   16
set cols   16
set right  [expr {$cols * $width}]
set top    [expr {$rows * $height}]

file delete -force $out/ulvr_core.mag
drc off
units internal
snap internal
addpath $out
load ulvr_core -silent

proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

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

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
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
# Main header: pfet_01v8_hvt, eight fingers of 2.5/0.15, own n-well on VDDA
# ----------------------------------------------------------------------------

set hx [expr {$right - 6.00}]
set hy [expr {$top + 4.00}]
proc hrect {layer x1 y1 x2 y2} {
    global hx hy
    rect $layer [expr {$hx + $x1}] [expr {$hy + $y1}] [expr {$hx + $x2}] [expr {$hy + $y2}]
}

hrect nwell -0.30 -0.30 4.03 4.00
hrect pdiff 0.00 0.00 3.73 2.50
hrect nsubdiff 0.00 3.36 3.73 3.78

for {set finger 0} {$finger < 8} {incr finger} {
    set g [expr {0.285 + 0.43 * $finger}]
    hrect poly $g -0.13 [expr {$g + 0.15}] 3.00
    hrect pfethvt $g 0.00 [expr {$g + 0.15}] 2.50
}
hrect poly -0.80 2.73 3.445 3.00
hrect poly -0.78 2.73 -0.45 3.00
hrect polycont -0.70 2.78 -0.53 2.95
hrect locali -0.78 2.78 -0.45 2.95
hrect viali -0.70 2.78 -0.53 2.95
hrect metal1 -0.76 2.72 -0.47 3.01

for {set region 0} {$region < 9} {incr region} {
    set x [expr {0.06 + 0.43 * $region}]
    for {set j 0} {$j < 7} {incr j} {
        set y [expr {0.145 + 0.34 * $j}]
        hrect pdiffc $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        if {$j % 2 == 0} {
            hrect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    hrect locali $x 0.065 [expr {$x + 0.17}] 2.435
    if {$region % 2 == 0} {
        # source on VDDA, up across the gate bar to the tap and bus
        hrect metal1 [expr {$x - 0.03}] 0.085 [expr {$x + 0.20}] 3.80
        hrect nsubdiffcont $x 3.485 [expr {$x + 0.17}] 3.655
        hrect locali $x 3.405 [expr {$x + 0.17}] 3.735
        hrect viali $x 3.485 [expr {$x + 0.17}] 3.655
    } else {
        # drain on VVDD, down to the bus and met3
        hrect metal1 [expr {$x - 0.03}] -0.90 [expr {$x + 0.20}] 2.415
    }
}
hrect metal1 -0.03 3.45 3.76 3.80
hrect metal1 -0.03 -0.90 3.76 -0.50
foreach x {0.30 1.60 2.90} {
    hrect via1 $x -0.83 [expr {$x + 0.26}] -0.57
}
hrect metal2 0.20 -0.90 3.26 -0.50
foreach x {0.30 1.60 2.90} {
    hrect via2 [expr {$x - 0.01}] -0.84 [expr {$x + 0.27}] -0.56
}
hrect metal3 0.00 -1.60 3.73 -0.40

# ----------------------------------------------------------------------------
# Retention switch: nfet_01v8 2.0/0.15 from VRET to VVDD, tap on VSS
# ----------------------------------------------------------------------------

set rx [expr {$right + 2.20}]
set ry [expr {$top + 4.00}]
proc rrect {layer x1 y1 x2 y2} {
    global rx ry
    rect $layer [expr {$rx + $x1}] [expr {$ry + $y1}] [expr {$rx + $x2}] [expr {$ry + $y2}]
}

rrect ndiff 0.00 0.00 0.72 2.00
rrect poly 0.285 -0.13 0.435 2.50
rrect poly 0.195 2.40 0.525 2.77
rrect polycont 0.275 2.50 0.445 2.67
rrect locali 0.195 2.50 0.525 2.67
rrect viali 0.275 2.50 0.445 2.67
rrect metal1 0.215 2.44 0.505 2.73
rrect psubdiff 1.00 0.00 1.27 2.00

foreach {x kind} {0.06 ndiffc 0.49 ndiffc 1.05 psubdiffcont} {
    for {set j 0} {$j < 5} {incr j} {
        set y [expr {0.145 + 0.34 * $j}]
        rrect $kind $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        if {$j % 2 == 0} {
            rrect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    rrect locali $x 0.065 [expr {$x + 0.17}] 1.935
}

# source down to the VRET bus, drain down to the VVDD met3, tap onto the VSS strap
rrect metal1 0.03 -3.10 0.26 1.955
rrect metal1 -0.01 -3.10 0.30 -2.74
rrect via1 0.015 -3.05 0.275 -2.79
rrect metal1 0.46 -2.20 0.69 1.955
rrect metal1 0.42 -2.20 0.73 -1.84
rrect via1 0.445 -2.15 0.705 -1.89
rrect metal2 0.39 -2.23 0.76 -1.81
rrect via2 0.435 -2.16 0.715 -1.88
rrect metal1 0.99 0.045 1.28 1.955
rrect via1 1.005 1.00 1.265 1.26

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
port_label HDRG  metal1 [expr {$hx - 0.76}] [expr {$hy + 2.72}] [expr {$hx - 0.47}] [expr {$hy + 3.01}] $index
port_label RETON metal1 [expr {$rx + 0.215}] [expr {$ry + 2.44}] [expr {$rx + 0.505}] [expr {$ry + 2.73}] [incr index]
port_label VDDA  metal1 [expr {$hx + 1.00}] [expr {$hy + 3.45}] [expr {$hx + 2.00}] [expr {$hy + 3.80}] [incr index]
port_label VRET  metal2 -2.60 [expr {$top + 0.90}] -1.60 [expr {$top + 1.40}] [incr index]
port_label VVDD  metal3 10.0 [expr {$top + 0.50}] 12.0 [expr {$top + 2.50}] [incr index]
port_label VSS   metal2 -3.60 10.0 -3.20 12.0 [incr index]

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

gds write $out/ulvr_core.gds
save $out/ulvr_core

quit -noprompt
