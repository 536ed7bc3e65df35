# ============================================================================
# ulvr_predecoder.tcl   2-to-4 NAND3 predecoder in one row
# ============================================================================

set width  9.10
set height 8.66
set pitch  0.43

source layout/magic_setup.tcl
open_cell ulvr_predecoder

# Rows of the block, bottom to top: VDD rail, pFET strip, gate buses,
# nFET strip, VSS rail
set vdd_y   1.03
set vss_y   8.15
set p_bot   1.51
set p_top   3.61
set n_bot   6.41
set n_top   7.67
set bus_y   [dict create A0 3.93 A0B 4.47 A1 5.01 A1B 5.55 EN 6.09]

# Contact column up to met1, and on to a met2 line, at height y
proc landing {x y} {
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc drop {x y} {
    landing $x $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Gate column, centred on x, contacted onto a bus
proc gate {x y1 y2 bus} {
    global bus_y
    set y [dict get $bus_y $bus]
    rect poly     [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
    rect poly     [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect viali    [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Diffusion contacts of one column; the li runs to a rail where asked
proc pcontact {x top {rail 0}} {
    global p_bot vdd_y
    set y1 [expr {$p_bot + 0.06}]
    set y2 [expr {$top - 0.15}]
    rect pdiffc $x $y1 [expr {$x + 0.17}] $y2
    set y3 [expr {$rail ? $vdd_y - 0.085 : $y1 - 0.08}]
    rect locali $x $y3 [expr {$x + 0.17}] [expr {$y2 + 0.08}]
}
proc ncontact {x y1 y2 {rail 0}} {
    global vss_y
    rect ndiffc $x $y1 [expr {$x + 0.17}] $y2
    set y3 [expr {$rail ? $vss_y + 0.085 : $y2 + 0.08}]
    rect locali $x [expr {$y1 - 0.08}] [expr {$x + 0.17}] $y3
}

# Met2 line with a via onto a bus
proc bus_via {x bus} {
    global bus_y
    set y [dict get $bus_y $bus]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ----------------------------------------------------------------------------
# Rails, well and taps
# ----------------------------------------------------------------------------

rect metal1 0 [expr {$vdd_y - 0.24}] $width [expr {$vdd_y + 0.24}]
rect metal1 0 [expr {$vss_y - 0.24}] $width [expr {$vss_y + 0.24}]

# The well keeps 0.64 um, half the n-well spacing, inside every edge.
rect nwell 0.64 0.64 8.43 [expr {$p_top + 0.18}]

rect nsubdiff     0.820 0.820 8.250 1.240
rect nsubdiffcont 0.945 0.945 8.125 1.115
rect locali       0.865 0.945 8.205 1.115
rect viali        0.945 0.945 8.125 1.115

rect psubdiff     0.820 7.940 8.250 8.360
rect psubdiffcont 0.945 8.065 8.125 8.235
rect locali       0.865 8.065 8.205 8.235
rect viali        0.945 8.065 8.125 8.235

# ----------------------------------------------------------------------------
# Address inverters, sharing their source column
# ----------------------------------------------------------------------------

rect pdiff 0.82 $p_bot 1.97 3.19
rect ndiff 0.82 $n_bot 1.97 7.25
gate 1.18 1.38 7.38 A0
gate 1.61 1.38 7.38 A1

pcontact 0.88 3.19
pcontact 1.31 3.19 1
pcontact 1.74 3.19
ncontact 0.88 6.56 7.19
ncontact 1.31 6.56 7.19 1
ncontact 1.74 6.56 7.19

# outputs up to their buses in met2
foreach {x bus} {0.965 A0B 1.825 A1B} {
    drop $x 1.93
    drop $x 6.87
    rect metal2 [expr {$x - 0.13}] 1.77 [expr {$x + 0.13}] 7.03
    bus_via $x $bus
}

# ----------------------------------------------------------------------------
# NAND3 pairs: EN, A1 and A0 gates mirrored about a shared source column
# ----------------------------------------------------------------------------

# n stack from the output: EN, then A1, then A0 next to VSS
foreach {left high0 low0 high1 low1 out0 out1} {
    2.30 A1B A0B A1B A0 PB0 PB1
    5.44 A1  A0B A1  A0 PB2 PB3
} {
    set right [expr {$left + 6 * $pitch}]
    rect pdiff [expr {$left - 0.06}] $p_bot [expr {$right + 0.23}] $p_top
    rect ndiff [expr {$left - 0.06}] $n_bot [expr {$right + 0.23}] $n_top

    set column 0
    foreach bus [list EN $high0 $low0 $low1 $high1 EN] {
        set x [expr {$left + $column * $pitch + 0.30}]
        gate $x 1.38 7.80 $bus
        rect pfethvt [expr {$x - 0.075}] $p_bot [expr {$x + 0.075}] $p_top
        incr column
    }

    for {set column 0} {$column <= 6} {incr column} {
        set x [expr {$left + $column * $pitch}]
        pcontact $x $p_top [expr {$column % 2}]
    }
    ncontact $left 6.56 7.61
    ncontact [expr {$left + 3 * $pitch}] 6.56 7.61 1
    ncontact $right 6.56 7.61

    # each output: its two pFET drains in met1, its nFET drain, met2 to the top
    foreach first [list $left [expr {$left + 4 * $pitch}]] line [list $out0 $out1] \
            side [list $left $right] {
        set x1 [expr {$first + 0.085}]
        set x2 [expr {$first + 2 * $pitch + 0.085}]
        landing $x1 1.93
        landing $x2 1.93
        rect metal1 [expr {$x1 - 0.16}] 1.80 [expr {$x2 + 0.16}] 2.06
        set xs [expr {$side + 0.085}]
        drop $xs 1.93
        drop $xs 7.06
        rect metal2 [expr {$xs - 0.13}] 1.77 [expr {$xs + 0.13}] $height
        set outx($line) $xs
    }
}

# ----------------------------------------------------------------------------
# Gate buses and inputs
# ----------------------------------------------------------------------------

dict for {bus y} $bus_y {
    rect metal1 0.70 [expr {$y - 0.13}] 8.40 [expr {$y + 0.13}]
}

# inputs up from the bottom edge, over free source columns
set inx(A0) 1.395
set inx(A1) [expr {2.30 + 3 * $pitch + 0.085}]
set inx(EN) [expr {5.44 + 3 * $pitch + 0.085}]
foreach name {A0 A1 EN} {
    set x $inx($name)
    set y [dict get $bus_y $name]
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y + 0.16}]
    bus_via $x $name
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach name {A0 A1 EN} {
    set x $inx($name)
    port_label $name metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.40 $index
    incr index
}
foreach name {PB0 PB1 PB2 PB3} {
    set x $outx($name)
    port_label $name metal2 [expr {$x - 0.13}] [expr {$height - 0.40}] [expr {$x + 0.13}] $height $index
    incr index
}
port_label VDD metal1 0.10 [expr {$vdd_y - 0.24}] 0.50 [expr {$vdd_y + 0.24}] $index
port_label VSS metal1 0.10 [expr {$vss_y - 0.24}] 0.50 [expr {$vss_y + 0.24}] [incr index]

foreach {name x} {A0B 0.965 A1B 1.825} {
    box values [um $x] [um 5.01] [um $x] [um 5.01]
    label $name center metal2
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values [um 0] [um 0] [um $width] [um $height]
property FIXED_BBOX "[um 0] [um 0] [um $width] [um $height]"
save_cell ulvr_predecoder

quit -noprompt
