# ============================================================================
# ulvr_switch_driver.tcl   switch driver of the header and retention switch
# ============================================================================

set width  13.0
set height 5.0

source layout/magic_setup.tcl
open_cell ulvr_switch_driver

# Column of diffusion contacts at x, centred in the diffusion from y1 to y2,
# with its local interconnect. A wired column also gets met1, and an mcon on
# every other contact to keep the mcon spacing.
proc column {kind x y1 y2 {wired 0}} {
    set count [expr {int(($y2 - $y1 - 0.08) / 0.34 + 1e-6)}]
    set low [expr {($y1 + $y2 - 0.34 * $count + 0.17) / 2.0}]
    set high [expr {$low + 0.34 * ($count - 1) + 0.17}]
    for {set j 0} {$j < $count} {incr j} {
        set y [expr {$low + 0.34 * $j}]
        rect $kind $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        if {$wired && $j % 2 == 0} {
            rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
        }
    }
    rect locali $x [expr {$low - 0.08}] [expr {$x + 0.17}] [expr {$high + 0.08}]
    if {$wired} {
        rect metal1 [expr {$x - 0.03}] [expr {$low - 0.06}] [expr {$x + 0.20}] [expr {$high + 0.06}]
    }
}

# Poly contact with its lower left corner at x y, on a pad of poly and li
proc poly_contact {x y {wired 0}} {
    rect poly [expr {$x - 0.05}] [expr {$y - 0.08}] [expr {$x + 0.22}] [expr {$y + 0.25}]
    rect polycont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect locali $x [expr {$y - 0.08}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    if {$wired} {
        rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# Via1 on a met1 landing with its lower left corner at x y
proc via {x y} {
    rect metal1 [expr {$x - 0.015}] [expr {$y - 0.03}] [expr {$x + 0.275}] [expr {$y + 0.29}]
    rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
}

# ----------------------------------------------------------------------------
# Well, taps and rails
# ----------------------------------------------------------------------------

# The well stops 0.05 inside the right edge, which the bank places 1.30 from
# the header's well on VDDA.
rect nwell 0.40 2.45 12.95 $height

rect psubdiff 0.70 0.15 12.71 0.45
rect locali   0.70 0.175 12.71 0.425
rect nsubdiff 0.70 4.52 12.71 4.82
rect locali   0.70 4.545 12.71 4.795
for {set x 0.90} {$x < 12.5} {set x [expr {$x + 0.60}]} {
    rect psubdiffcont $x 0.215 [expr {$x + 0.17}] 0.385
    rect viali        $x 0.215 [expr {$x + 0.17}] 0.385
    rect nsubdiffcont $x 4.585 [expr {$x + 0.17}] 4.755
    rect viali        $x 4.585 [expr {$x + 0.17}] 4.755
}
rect metal1 0.00 0.00 $width 0.50
rect metal1 0.00 4.50 $width $height

# ----------------------------------------------------------------------------
# nFET row, all fingers 0.42 wide
# ----------------------------------------------------------------------------

rect ndiff 0.70 0.75 3.83 1.17
rect ndiff 4.10 0.75 7.39 1.17
rect ndiff 7.66 0.75 12.71 1.17

# sources to the tap
foreach x {1.47 2.89 4.16 5.02 5.88 7.72} {
    column ndiffc $x 0.75 1.17
    rect locali $x 0.30 [expr {$x + 0.17}] 0.90
}

# drains: SLEEPB, RETN, RETONB, RETON, RETOFF, DETB, HDRG
foreach x {0.76 2.18 3.60 4.59 5.45 7.16 12.48} {
    column ndiffc $x 0.75 1.17 1
}

# ----------------------------------------------------------------------------
# pFET row, tops in line under the tap
# ----------------------------------------------------------------------------

# MP1 (hvt), MPN1 and MPN2, MP3 (hvt), MP4, MPW (hvt), MPD (hvt), MPH
rect pdiff 0.70  2.99 1.42  4.25
rect pdiff 1.69  3.41 2.84  4.25
rect pdiff 3.11  2.99 3.83  4.25
rect pdiff 4.10  3.41 5.25  4.25
rect pdiff 5.52  3.83 7.09  4.25
rect pdiff 7.36  3.25 8.51  4.25
rect pdiff 10.70 3.25 12.71 4.25

# sources to the tap
foreach {x bottom} {1.19 2.99 1.75 3.41 3.17 2.99 4.16 3.41 5.02 3.41 5.58 3.83
                    7.85 3.25 11.19 3.25 12.05 3.25} {
    column pdiffc $x $bottom 4.25
    rect locali $x 4.00 [expr {$x + 0.17}] 4.60
}

# drains: SLEEPB, RETN, RETONB, RETON, RETOFF, DETB twice, HDRG three times
foreach {x bottom} {0.76 2.99 2.61 3.41 3.60 2.99 4.59 3.41 6.86 3.83
                    7.42 3.25 8.28 3.25 10.76 3.25 11.62 3.25 12.48 3.25} {
    column pdiffc $x $bottom 4.25 1
}

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# shared by both rows: SLEEP, SLEEPB, DETB, RETN, RETONB twice
foreach x {0.985 1.975 2.405 3.395 4.385 4.815} {
    rect poly $x 0.62 [expr {$x + 0.15}] 4.38
}
foreach x {0.985 3.395} {
    rect pfethvt $x 2.99 [expr {$x + 0.15}] 4.25
}

# RETONB fingers joined under the pFETs
rect poly 4.30 1.37 4.965 1.64

# MNW on RETON, joined by a bar and run up to the MPW gate
rect poly 5.245 0.62 5.395 2.80
rect poly 5.675 0.62 5.825 3.70
rect poly 5.245 2.47 5.825 2.80
rect poly 5.805 3.55 6.805 4.38
rect poly 5.675 3.55 5.825 3.70
rect pfethvt 5.805 3.83 6.805 4.25

# MND, 1.0 long, on HDRG
rect poly 6.105 0.62 7.105 1.30
rect poly 6.25 1.17 6.52 1.34

# MPD (hvt) on HDRG, fingers joined by a bar below
rect poly 7.645 2.75 8.225 3.08
foreach x {7.645 8.075} {
    rect poly $x 2.78 [expr {$x + 0.15}] 4.38
    rect pfethvt $x 3.25 [expr {$x + 0.15}] 4.25
}

# MNH2, 4.0 long, and MPH on SLEEPB, joined in poly
rect poly 7.945 0.62 11.945 1.30
rect poly 9.15 1.17 9.42 1.34
rect poly 10.985 1.17 11.135 2.78
rect poly 10.985 2.78 12.425 3.05
foreach x {10.985 11.415 11.845 12.275} {
    rect poly $x 2.78 [expr {$x + 0.15}] 4.38
}

# MNH1 on RETOFF
rect poly 12.275 0.62 12.425 1.34

# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

poly_contact 0.975 2.40
poly_contact 1.965 1.42
poly_contact 2.395 1.98
poly_contact 3.385 2.40
poly_contact 4.38 1.42
poly_contact 5.45 2.55
poly_contact 6.30 1.42 1
poly_contact 7.85 2.83 1
poly_contact 9.20 1.42 1
poly_contact 12.265 1.42

# ----------------------------------------------------------------------------
# Local wiring
# ----------------------------------------------------------------------------

# SLEEP from the pin to its gate
rect locali 0.10 2.40 1.145 2.57
rect viali  0.13 2.40 0.30 2.57
rect metal1 0.07 2.34 0.36 2.63
via 0.085 2.355
rect metal2 0.00 2.325 0.40 2.645

# SLEEPB: both drains, MNN1 and MPN1 gate, and the track to MNH2 and MPH
rect metal1 0.73 1.075 0.96 3.165
rect locali 0.76 1.42 2.135 1.59
rect viali  0.76 1.42 0.93 1.59
via 0.715 1.70
rect metal1 9.14 1.36 9.43 1.70
via 9.155 1.70
rect metal2 0.685 1.70 9.445 1.96

# RETN: both drains and the MP3 and MN3 gate
rect metal1 2.15 1.075 2.38 2.64
rect metal1 2.58 2.36 2.81 3.545
rect metal1 2.15 2.36 3.13 2.64
rect viali  2.90 2.40 3.07 2.57
rect locali 2.90 2.40 3.635 2.57

# DETB: MPD and MND drains to the MPN2 and MNN2 gate
rect locali 2.395 1.98 3.09 2.15
rect viali  2.89 1.98 3.06 2.15
rect metal1 2.83 1.27 3.12 2.21
via 2.845 1.30
rect metal1 7.13 1.075 7.36 1.59
rect metal1 7.13 1.27 7.62 1.59
rect metal1 7.39 1.27 7.62 3.465
via 7.36 1.30
rect metal1 8.25 1.27 8.48 3.465
via 8.235 1.30
rect metal2 2.815 1.30 8.525 1.56

# RETONB: both drains to the MP4 and MN4 gates
rect metal1 3.57 1.075 3.80 3.165
rect viali  3.60 1.42 3.77 1.59
rect locali 3.60 1.42 4.63 1.59

# RETON: both drains out to the pin
rect metal1 4.56 1.075 4.79 3.545
via 4.545 3.015
rect metal2 4.515 3.00 $width 3.29

# wake detector input, on the MNW and MPW gates
rect viali  4.59 2.55 4.76 2.72
rect locali 4.59 2.55 5.70 2.72

# RETOFF: both drains to the MNH1 gate
rect metal1 5.42 1.075 5.65 2.39
via 5.405 2.10
rect metal1 6.83 2.07 7.06 3.925
via 6.815 2.10
rect locali 11.60 1.42 12.435 1.59
rect viali  11.60 1.42 11.77 1.59
rect metal1 11.57 1.36 11.80 2.39
via 11.555 2.10
rect metal2 5.375 2.10 11.845 2.36

# HDRG: MPH and MNH1 drains, out to the pin and back to the MND and MPD gates
rect metal1 10.73 3.28 $width 3.57
rect metal1 12.45 1.075 12.68 3.57
rect metal1 10.73 2.53 10.96 3.28
via 10.715 2.56
rect metal1 6.27 1.36 6.50 2.85
via 6.255 2.56
rect metal1 7.79 2.53 8.08 3.06
via 7.805 2.56
rect metal2 6.225 2.56 11.005 2.82

# ----------------------------------------------------------------------------
# Inner nets, labelled for probes
# ----------------------------------------------------------------------------

foreach {name layer x1 y1 x2 y2} {
    SLEEPB metal1 0.73  2.10 0.96  2.30
    RETN   metal1 2.40  2.40 2.60  2.60
    DETB   metal1 2.83  1.70 3.12  1.90
    RETONB metal1 3.57  2.10 3.80  2.30
    RETOFF metal1 5.42  1.50 5.65  1.70
    NN     pdiff  2.15  3.60 2.38  3.80
    NH     ndiff  11.96 0.85 12.26 1.05
} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

# With the bottom edge at y = 44.00 in the bank, HDRG lines up with the
# header's gate pad and RETON with the retention switch's gate pad.
port_label SLEEP metal2 0.00 2.325 0.40 2.645 1
port_label HDRG  metal1 [expr {$width - 0.40}] 3.28 $width 3.57 2
port_label RETON metal2 [expr {$width - 0.40}] 3.00 $width 3.29 3
port_label VDDH  metal1 0.00 4.50 $width $height 4
port_label VSS   metal1 0.00 0.00 $width 0.50 5

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values 0 0 [um $width] [um $height]
property FIXED_BBOX "0 0 [um $width] [um $height]"
save_cell ulvr_switch_driver

quit -noprompt
