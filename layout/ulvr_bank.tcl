# ============================================================================
# ulvr_bank.tcl   core with its row and column periphery
# ============================================================================

set rows    16
set cols    16
set pitch_y 2.535
set pitch_x 7.00
set top     [expr {$rows * $pitch_y}]
set right   [expr {$cols * $pitch_x}]

# row slices end at the core's wordline pins
set row_w   12.80
set row_x   [expr {-4.00 - $row_w}]

# column slices hang from the core's bitline pins
set col_h   23.55
set col_y   [expr {-1.20 - $col_h}]

# predecoders side by side under the row slices, high one on the left
set pre_w   9.10
set pre_h   8.66
set pre_top -5.60
set pre_y   [expr {$pre_top - $pre_h}]
set low_x   -13.70
set high_x  [expr {$low_x - $pre_w}]

# switch driver to the left of the header, its pins level with the gate pads
set drv_x   91.40
set drv_y   44.00

set bottom  -26.00

source layout/magic_setup.tcl
open_cell ulvr_bank

proc place {cell x y {turn ""}} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    if {$turn eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $turn child 0 0 parent ${x}um ${y}um
    }
    select clear
}

proc vm2 {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }

# y of a local height in a row that may be flipped
proc row_y {row y} {
    global pitch_y
    if {$row % 2} {
        return [expr {($row + 1) * $pitch_y - $y}]
    }
    return [expr {$row * $pitch_y + $y}]
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

place ulvr_core 0 0

for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        place ulvr_row_slice $row_x [expr {($row + 1) * $pitch_y}] v
    } else {
        place ulvr_row_slice $row_x [expr {$row * $pitch_y}]
    }
}

for {set col 0} {$col < $cols} {incr col} {
    if {$col % 2} {
        place ulvr_column_slice [expr {($col + 1) * $pitch_x}] $col_y h
    } else {
        place ulvr_column_slice [expr {$col * $pitch_x}] $col_y
    }
}

place ulvr_predecoder $low_x $pre_y
place ulvr_predecoder $high_x $pre_y
place ulvr_switch_driver $drv_x $drv_y

# ----------------------------------------------------------------------------
# Predecoded lines
# ----------------------------------------------------------------------------

# Eight metal2 tracks over the row slices, PL0-PL3 then PH0-PH3. Each row
# takes its low line on stub A and its high line on stub B.
set stub_a  1.56
set stub_b  0.71
proc track_x {k} {
    global row_x
    return [expr {$row_x + 0.35 + 0.48 * $k}]
}

for {set row 0} {$row < $rows} {incr row} {
    via1 [track_x [expr {$row % 4}]] [row_y $row $stub_a]
    via1 [track_x [expr {4 + $row / 4}]] [row_y $row $stub_b]
}

# Outputs of the predecoders jog to their tracks on metal1 lines in the
# channel under row 0. PH3's output passes beside the PL3 and PH0 tracks,
# so its jog is the lowest and those tracks end above it.
set low_out  {2.385 4.965 5.525 8.105}
set jogs     {0 1 2 3 4 5 6 7}
for {set k 0} {$k < 8} {incr k} {
    if {$k < 4} {
        set out_x [expr {$low_x + [lindex $low_out $k]}]
    } else {
        set out_x [expr {$high_x + [lindex $low_out [expr {$k - 4}]]}]
    }
    set jog_y [expr {-1.00 - 0.60 * [lindex $jogs $k]}]
    set x [track_x $k]
    vm2 $x $jog_y [expr {$top - 0.40}]
    vm2 $out_x $pre_top $jog_y
    via1 $x $jog_y
    via1 $out_x $jog_y
    set x1 [expr {min($x, $out_x) - 0.16}]
    set x2 [expr {max($x, $out_x) + 0.16}]
    rect metal1 $x1 [expr {$jog_y - 0.16}] $x2 [expr {$jog_y + 0.16}]
}

# the high predecoder is always enabled
via1 [expr {$high_x + 6.815}] [expr {$pre_y + 1.03}]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# left straps on metal3 for the row slices and predecoders
set vddp_x1 -24.40
set vddp_x2 -23.60
set vss_x1  -25.60
set vss_x2  -24.80

# column rails carry metal3 buses, tied down in every slice
set vddp_bus_y1 [expr {$col_y + 5.00}]
set vddp_bus_y2 [expr {$col_y + 6.30}]
set vss_bus_y1  [expr {$col_y + 0.20}]
set vss_bus_y2  [expr {$col_y + 1.50}]

rect metal3 $vddp_x1 $vddp_bus_y1 $vddp_x2 [expr {$top + 0.24}]
rect metal3 $vss_x1  $vss_bus_y1  $vss_x2  [expr {$top - $pitch_y + 0.24}]

proc rail_to {x_end x_strap y} {
    global row_x
    rect metal1 $x_end [expr {$y - 0.24}] $row_x [expr {$y + 0.24}]
    via1 $x_strap $y
    via2 $x_strap $y
}

# row slice rails: VDDP on even boundaries, VSS on odd ones, which also
# join the core's VSS rows
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    if {$row % 2} {
        rail_to $vss_x1 [expr {($vss_x1 + $vss_x2) / 2}] $y
        rect metal1 -4.10 [expr {$y - 0.24}] -3.50 [expr {$y + 0.24}]
    } else {
        rail_to $vddp_x1 [expr {($vddp_x1 + $vddp_x2) / 2}] $y
    }
}

# predecoder rails
set pre_vdd [expr {$pre_y + 1.03}]
set pre_vss [expr {$pre_y + 8.15}]
rect metal1 $vddp_x1 [expr {$pre_vdd - 0.24}] $high_x [expr {$pre_vdd + 0.24}]
via1 [expr {($vddp_x1 + $vddp_x2) / 2}] $pre_vdd
via2 [expr {($vddp_x1 + $vddp_x2) / 2}] $pre_vdd
rect metal1 $vss_x1 [expr {$pre_vss - 0.24}] $high_x [expr {$pre_vss + 0.24}]
via1 [expr {($vss_x1 + $vss_x2) / 2}] $pre_vss
via2 [expr {($vss_x1 + $vss_x2) / 2}] $pre_vss

# column buses, from the left straps to the VDDH strap
set vddh_x1  117.00
set vddh_x2  117.80
set gnd_x1   118.40
set gnd_x2   119.20
set sleep_x1 119.80
set sleep_x2 120.20

rect metal3 $vddp_x1 $vddp_bus_y1 114.00 $vddp_bus_y2
rect metal3 $vss_x1  $vss_bus_y1  $gnd_x2 $vss_bus_y2
for {set col 0} {$col < $cols} {incr col} {
    via2 [col_x $col 4.70] [expr {$col_y + 5.70}]
    via2 [col_x $col 3.36] [expr {$col_y + 1.20}]
}

# VDDP joins VDDH through one metal3 strap
rect rmetal3 114.00 $vddp_bus_y1 116.00 $vddp_bus_y2
rect metal3  116.00 $vddp_bus_y1 $vddh_x2 $vddp_bus_y2
via3 [expr {($vddh_x1 + $vddh_x2) / 2}] [expr {($vddp_bus_y1 + $vddp_bus_y2) / 2}]
via3 [expr {($gnd_x1 + $gnd_x2) / 2}] [expr {($vss_bus_y1 + $vss_bus_y2) / 2}]

# ----------------------------------------------------------------------------
# Switch driver
# ----------------------------------------------------------------------------

# straps on metal4 up the right side, lines on metal3 over the header
set line_top 52.00
rect metal4 $vddh_x1  $bottom $vddh_x2  $line_top
rect metal4 $gnd_x1   $bottom $gnd_x2   $line_top
rect metal4 $sleep_x1 $bottom $sleep_x2 $line_top

set vddh_line  49.65
set gnd_line   50.55
set sleep_line 51.45
foreach {line x1 x2} [list $vddh_line $vddh_x1 $vddh_x2 $gnd_line $gnd_x1 $gnd_x2 \
                          $sleep_line $sleep_x1 $sleep_x2] {
    rect metal3 89.40 [expr {$line - 0.25}] $x2 [expr {$line + 0.25}]
    via3 [expr {($x1 + $x2) / 2}] $line
}

# VDDH down onto the driver's top rail
set x [expr {$drv_x + 3.60}]
rect metal2 [expr {$x - 0.19}] [expr {$drv_y + 4.60}] [expr {$x + 0.19}] $vddh_line
via1 $x [expr {$drv_y + 4.75}]
via2 $x $vddh_line

# VSS down the left side and under the driver's bottom rail
set x 89.75
rect metal2 [expr {$x - 0.19}] [expr {$drv_y + 0.06}] [expr {$x + 0.19}] $gnd_line
via2 $x $gnd_line
via1 $x [expr {$drv_y + 0.25}]
rect metal1 [expr {$x - 0.16}] $drv_y [expr {$drv_x + 0.40}] [expr {$drv_y + 0.50}]

# SLEEP down to the driver's left pin
set x 90.75
rect metal2 [expr {$x - 0.19}] [expr {$drv_y + 2.325}] [expr {$x + 0.19}] $sleep_line
via2 $x $sleep_line
rect metal2 $x [expr {$drv_y + 2.325}] [expr {$drv_x + 0.40}] [expr {$drv_y + 2.645}]

# header gate and retention switch gate
rect metal1 [expr {$drv_x + 12.60}] 47.28 105.53 47.57
rect metal2 [expr {$drv_x + 12.60}] 47.00 114.705 47.29
rect metal1 114.40 46.985 114.72 47.305
rect metal2 114.40 46.985 114.72 47.305
rect via1   114.43 47.015 114.69 47.275

# ----------------------------------------------------------------------------
# Control lines of the column slices
# ----------------------------------------------------------------------------

# from the left end of column 0 down a channel to the bottom edge
set controls {PREB 22.735 -0.80 WREN 17.965 -1.40 PARK 16.385 -2.00 SAE 5.545 -2.60}
foreach {name y_local x} $controls {
    set y [expr {$col_y + $y_local}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] 0.30 [expr {$y + 0.145}]
    via1 $x $y
    vm2 $x $bottom $y
}

# ----------------------------------------------------------------------------
# Inputs and outputs down to the bottom edge
# ----------------------------------------------------------------------------

foreach {name x} [list AR0 [expr {$low_x + 1.395}] AR1 [expr {$low_x + 3.675}] \
                      WLEN [expr {$low_x + 6.815}] AR2 [expr {$high_x + 1.395}] \
                      AR3 [expr {$high_x + 3.675}]] {
    vm2 $x $bottom $pre_y
}

for {set col 0} {$col < $cols} {incr col} {
    vm2 [col_x $col 5.85] $bottom $col_y
    vm2 [col_x $col 4.705] $bottom $col_y
}

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

# the next port in schematic order
set index 0
proc pin {name layer x1 y1 x2 y2} {
    global index
    port_label $name $layer $x1 $y1 $x2 $y2 [incr index]
}

# metal2 pin on the bottom edge
proc pin2 {name x} {
    global bottom
    pin $name metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.30}]
}

pin2 AR0  [expr {$low_x + 1.395}]
pin2 AR1  [expr {$low_x + 3.675}]
pin2 AR2  [expr {$high_x + 1.395}]
pin2 AR3  [expr {$high_x + 3.675}]
pin2 WLEN [expr {$low_x + 6.815}]
foreach {name y_local x} $controls { set strap($name) $x }
foreach name {PREB PARK WREN SAE} { pin2 $name $strap($name) }
pin SLEEP metal4 $sleep_x1 $bottom $sleep_x2 [expr {$bottom + 0.50}]
for {set col 0} {$col < $cols} {incr col} { pin2 DR$col [col_x $col 5.85] }
for {set col 0} {$col < $cols} {incr col} { pin2 Q$col [col_x $col 4.705] }
pin VDDH metal4 $vddh_x1 $bottom $vddh_x2 [expr {$bottom + 0.50}]
pin VDDP metal3 $vddp_x1 $vddp_bus_y1 $vddp_x2 $vddp_bus_y2
rect metal1 107.00 48.01 108.00 48.36
pin VDDA metal1 107.00 48.01 108.00 48.36
rect metal2 -2.60 41.46 -1.60 41.96
pin VRET metal2 -2.60 41.46 -1.60 41.96
pin VSS   metal3 $vss_x1 $vss_bus_y1 $vss_x2 $vss_bus_y2

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

save_cell ulvr_bank

quit -noprompt
