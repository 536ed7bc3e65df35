# ============================================================================
# ulvr_column_slice.tcl   column periphery at the 7.00 um array pitch
# ============================================================================

set width  7.0
set height 23.55

source layout/magic_setup.tcl
open_cell ulvr_column_slice

# ----------------------------------------------------------------------------
# Drawing procs
# ----------------------------------------------------------------------------

# Diffusion strip with vertical gates, lower edge at y. Items are "c" for a
# contact column, a number for a gate of that width, or "+N" for N um of
# extra gap before the next item. Neighbouring gates share an uncontacted
# diffusion. Returns the centre of every contact and gate.
#
# The gaps are the minimum unless widened. +0.12 on both sides of a gate
# lets an li riser pass beside its gate contact, and +0.04 keeps a narrow
# gate's end cap clear of a wider device's diffusion at a shared contact.
proc strip {diff x y items {hvt 0}} {
    set contact [dict get {ndiff ndiffc pdiff pdiffc} $diff]
    set kinds {}
    set extra 0.0
    foreach item $items {
        if {[string index $item 0] eq "+"} {
            set extra [string range $item 1 end]
            continue
        }
        lappend kinds [list $item $extra]
        set extra 0.0
    }

    # centres
    set centres {}
    set edge [expr {$x + 0.06}]
    set last ""
    foreach pair $kinds {
        lassign $pair item extra
        set size [expr {$item eq "c" ? 0.17 : 0.15}]
        if {$last ne ""} {
            set gap [expr {($last ne "c" && $item ne "c") ? 0.33 : 0.08}]
            set edge [expr {$edge + $gap + $extra}]
        }
        lappend centres [expr {$edge + $size / 2.0}]
        set edge [expr {$edge + $size}]
        set last $item
    }

    # diffusion and contacts; a contact column is as wide as its wider
    # neighbour, and its li covers every cut by 0.08 along the column
    set count [llength $kinds]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $kinds $i 0]
        set xc [lindex $centres $i]
        if {$item eq "c"} {
            set wide 0.0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j >= 0 && $j < $count} {
                    set wide [expr {max($wide, [lindex $kinds $j 0])}]
                }
            }
            set left  [expr {$i == 0 ? $xc - 0.145 : $xc - 0.125}]
            set right [expr {$i == $count - 1 ? $xc + 0.145 : $xc + 0.125}]
            rect $diff $left $y $right [expr {$y + $wide}]
            set cuts [expr {int(($wide + 0.09) / 0.34 + 1e-6)}]
            set base [expr {$y + round(($wide - 0.34 * $cuts + 0.17) * 100.0) / 200.0}]
            for {set k 0} {$k < $cuts} {incr k} {
                set yc [expr {$base + 0.34 * $k}]
                rect $contact [expr {$xc - 0.085}] $yc [expr {$xc + 0.085}] [expr {$yc + 0.17}]
            }
            set low  [expr {min($y, $base - 0.08)}]
            set high [expr {max($y + $wide, $base + 0.34 * $cuts - 0.09)}]
            rect locali [expr {$xc - 0.085}] $low [expr {$xc + 0.085}] $high
        } else {
            set before [lindex $centres [expr {$i - 1}]]
            set after  [lindex $centres [expr {$i + 1}]]
            rect $diff $before $y $after [expr {$y + $item}]
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $kinds $i 0]
        if {$item eq "c"} { continue }
        set xc [lindex $centres $i]
        rect poly [expr {$xc - 0.075}] [expr {$y - 0.13}] [expr {$xc + 0.075}] [expr {$y + $item + 0.13}]
        if {$hvt} {
            rect pfethvt [expr {$xc - 0.075}] $y [expr {$xc + 0.075}] [expr {$y + $item}]
        }
    }
    return $centres
}

# poly run of a gate column between two heights
proc column {x y1 y2} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

# gate contact with its poly and li pads, the li pad upright or flat
proc gate_pad {x y {flat 0}} {
    rect poly     [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$flat} {
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# li to metal1
proc mcon {x y} {
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# li to metal2
proc stack {x y} {
    mcon $x $y
    via1 $x $y
}

# li, metal1 and metal2 runs about a centre line
proc hli {x1 x2 y} { rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
proc vli {x y1 y2} { rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
proc hm1 {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}] }
proc vm1 {x y1 y2} { rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2 }
proc vm2 {x y1 y2} { rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 }
proc hm2 {x1 x2 y} { rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }

# Supply rail edge to edge on metal1 over a tap row. The tap stays clear of
# the side edges, so that mirrored neighbours keep their implant spacing.
proc rail {kind yc} {
    global width
    set tap  [dict get {n nsubdiff p psubdiff} $kind]
    set cont [dict get {n nsubdiffcont p psubdiffcont} $kind]
    rect metal1 0 [expr {$yc - 0.24}] $width [expr {$yc + 0.24}]
    rect $tap 0.60 [expr {$yc - 0.205}] [expr {$width - 0.60}] [expr {$yc + 0.205}]
    hli 0.64 [expr {$width - 0.63}] $yc
    for {set x 0.805} {$x < $width - 0.7} {set x [expr {$x + 0.36}]} {
        rect $cont [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        mcon $x $yc
    }
}

# control line edge to edge on metal1
proc line {yc} {
    global width
    rect metal1 0 [expr {$yc - 0.145}] $width [expr {$yc + 0.145}]
}

# ----------------------------------------------------------------------------
# Wells and supply rails
# ----------------------------------------------------------------------------

# full-width wells and rails, continuous with the mirrored neighbours
rect nwell 0  2.60 $width  7.50
rect nwell 0 18.20 $width 22.90

rail p  0.54
rail n  4.99
rail p 15.09
rail n 20.195

# VSS and VDD rails joined inside the slice
vm2 3.36 0.38 15.25
via1 3.36  0.54
via1 3.36 15.09
vm2 4.70 4.83 20.355
via1 4.70  4.99
via1 4.70 20.195

line  5.545
line 16.385
line 17.965
line 22.735

# ----------------------------------------------------------------------------
# SR latch and output buffer
# ----------------------------------------------------------------------------

# NAND inputs and cross coupling share gate columns between the n strips
# (SN and RN at the bottom of their stacks) and the hvt p strips.
lassign [strip ndiff 1.60 1.15 {c 0.84 0.84 c}] - gsn gqlb1 nql
lassign [strip ndiff 3.12 1.15 {c 0.84 0.84 c 0.84 c}] nqlb gql grn - gqlb2 nq
strip pdiff 1.60 3.29 {c 0.84 c 0.84 c} 1
lassign [strip pdiff 3.12 3.29 {c 0.84 c 0.84 c 0.84 c 0.84 c} 1] - - pqlb - - - pq gqlb3
foreach x [list $gsn $gqlb1 $gql $grn $gqlb2] {
    column $x 2.12 3.16
}
rect poly 4.39 4.26 5.02 4.45

# supplies to the rails
foreach x {1.745 4.225} { vli $x 0.455 1.15 }
foreach x {1.745 2.705 3.265 4.225 5.185} { vli $x 4.13 5.075 }

# QL: lower row, from both drains to the QL gate
gate_pad $gql 2.355
hli 2.14 3.59 2.355
vli $nql 1.99 2.44
mcon 2.225 3.54
mcon 2.225 2.355
vm1 2.225 2.21 3.685

# QLB: upper row, from both drains to the QLB gates
gate_pad $gqlb1 2.855
gate_pad $gqlb2 2.855
hli 2.38 4.55 2.855
vli $pqlb 2.77 3.29
mcon $nqlb 1.74
mcon $nqlb 2.855
vm1 $nqlb 1.595 3.00

# SN and RN arrive on metal2
gate_pad $gsn 2.855
hli 1.155 2.07 2.855
stack 1.24 2.855
gate_pad $grn 2.355
stack $grn 2.355

# Q down to its pin
mcon $pq 3.54
vm1 $nq 1.24 3.685
stack $nq 1.40
vm2 $nq 0 1.56

# ----------------------------------------------------------------------------
# StrongARM latch: resets and latch pFETs
# ----------------------------------------------------------------------------

# SAE resets on XL, SN, RN and XR with the cross-coupled pFETs between them
lassign [strip pdiff 1.595 6.05 {c 0.42 c 0.42 +0.04 c 1.0 c}] pxl - - - psn grn2 -
lassign [strip pdiff 3.635 6.05 {c 1.0 c +0.04 0.42 c 0.42 c}] - gsn2 prn - - - pxr

# SAE bar on the reset gates, contacted on the SAE line
rect poly 1.905 5.38 5.095 5.71
foreach x {1.98 2.46 4.54 5.02} { column $x 5.71 5.92 }
foreach x {2.74 4.26} {
    gate_pad $x 5.545
    mcon $x 5.545
}
foreach x {2.22 3.22 3.78 4.78} { vli $x 5.075 6.05 }

# XL and XR up on metal2
stack $pxl 6.26
vm2 $pxl 6.10 9.71
stack $pxr 6.26
vm2 $pxr 6.10 10.16

# ----------------------------------------------------------------------------
# StrongARM latch: latch nFETs and cross coupling
# ----------------------------------------------------------------------------

lassign [strip ndiff 2.595 8.15 {c 1.0 c}] nsn - nxl
lassign [strip ndiff 3.635 8.15 {c 1.0 c}] nxr - nrn
column $grn2 7.18 8.02
column $gsn2 7.18 8.02

# SN and RN: drains joined on metal1, gates reached along li
mcon $psn 6.89
mcon $nsn 8.31
vm1 $psn 6.745 8.455
mcon $prn 6.89
mcon $nrn 8.31
vm1 $prn 6.745 8.455

gate_pad $gsn2 7.37 1
hli 1.155 4.105 7.37
mcon $psn 7.37
stack 1.24 7.37
vm2 1.24 2.695 7.53

gate_pad $grn2 7.87 1
hli 2.895 4.345 7.87
stack 3.985 7.87
vm2 3.985 2.195 8.03

# ----------------------------------------------------------------------------
# StrongARM latch: input pair and tail
# ----------------------------------------------------------------------------

# Input pair as A B B A in two mirrored diffusions, A on BL and B on BLB.
# Every finger lies between an end contact and the shared TAIL contact, so
# all four see the same surroundings, and each device has one finger in
# each current direction. Floating dummy poly stands beside every diffusion
# end. Dummy gates on the diffusion would have to sit on XL or XR, which
# the bars leave no room to contact.
lassign [strip ndiff 2.10 10.95 {c 1.0 c 1.0 c}] axl ga1 at1 gb1 axr
lassign [strip ndiff 3.65 10.95 {c 1.0 c 1.0 c}] axr2 gb2 at2 ga2 axl2
foreach x {1.95 3.50 5.05} { column $x 10.82 12.08 }

# XL, XR and BL rows between the latch and the pair
hm1 1.595 4.90 9.55
foreach x [list $axl $axl2] {
    vli $x 9.465 10.95
    mcon $x 9.55
}
vli $nxl 9.15 9.635
mcon $nxl 9.55
via1 $pxl 9.55

hm1 3.355 5.42 10.00
foreach x [list $axr $axr2] { vli $x 9.915 10.95 }
vli $nxr 9.15 10.085
hli 3.12 3.88 10.00
mcon 3.50 10.00
via1 $pxr 10.00

# BL on the outer fingers through a bar below, BLB on the inner ones above
rect poly 2.41 10.28 4.59 10.61
foreach x [list $ga1 $ga2] { column $x 10.61 10.82 }
foreach x [list $at1 $at2] {
    gate_pad $x 10.445
    mcon $x 10.445
}
hm1 0.415 4.42 10.445
via1 0.56 10.445

rect poly 2.89 12.29 4.11 12.62
foreach x [list $gb1 $gb2] { column $x 12.08 12.29 }
gate_pad 3.50 12.455
mcon 3.50 12.455
hm1 3.355 6.585 12.455
via1 6.44 12.455

# tail, one finger above each half of the pair
lassign [strip ndiff 2.10 12.96 {c 1.0 c}] tvss1 gt1 -
lassign [strip ndiff 4.13 12.96 {c 1.0 c}] - gt2 tvss2
foreach x [list $at1 $at2] {
    vli $x 11.95 12.96
    mcon $x 13.12
}
hm1 2.58 4.42 13.12
rect poly 2.41 14.30 4.59 14.63
foreach x [list $gt1 $gt2] { column $x 14.09 14.30 }
gate_pad 3.50 14.465
mcon 3.50 14.465
hm1 2.58 3.645 14.465
foreach x [list $tvss1 $tvss2] { vli $x 13.96 15.175 }

# SAE strap from the SAE line to the tail
via1 2.74 14.465
via1 2.74 5.545
vm2 2.74 5.385 14.625

# ----------------------------------------------------------------------------
# Write pull-downs, park devices and data inverters
# ----------------------------------------------------------------------------

# BL pull-down stack and BL park share the VSS contact. The park gate sits
# clear of the wide diffusion so that its gate contact can go above.
lassign [strip ndiff 0.415 15.60 {c 2.0 2.0 c +0.16 0.42 c}] - gdb gwl vssl gpkl
lassign [strip ndiff 4.695 15.60 {c 0.42 +0.16 c 2.0 2.0 c}] - gpkr vssr gwr gd -

# data and enable inverters, gate columns shared with their pFETs above
lassign [strip ndiff 2.635 15.60 {c +0.12 0.42 +0.12 c +0.12 0.42 +0.12 c}] ndb gid - giw nwb
foreach x [list $vssl $vssr 3.50] { vli $x 15.175 15.60 }

# bitline drains up to the spines
hm1 0.415 2.305 15.81
foreach x {0.56 2.16} { mcon $x 15.81 }
hm1 4.695 6.585 15.81
foreach x {4.84 6.44} { mcon $x 15.81 }
foreach x {0.56 6.44} {
    via1 $x 15.81
    stack $x 16.98
}

# PARK
foreach x [list $gpkl $gpkr] {
    column $x 16.15 16.22
    gate_pad $x 16.385
    mcon $x 16.385
}

# WREN
foreach x [list $gwl $gwr] { column $x 17.73 17.80 }
column $giw 16.15 18.67
foreach x [list $gwl $gwr $giw] {
    gate_pad $x 17.965
    mcon $x 17.965
}

# DB to the BL pull-down, D to the BLB pull-down and the inverter
column $gdb 17.73 18.285
gate_pad $gdb 18.45
hli 0.715 2.865 18.45
column $gid 16.15 18.67
gate_pad $gid 18.45
mcon $gid 18.45
column $gd 17.73 18.285
gate_pad $gd 18.45
mcon $gd 18.45
hm1 3.00 6.345 18.45
via1 5.85 18.45
vm2 5.85 0 18.61

# inverter pFETs
strip pdiff 2.635 18.80 {c +0.12 0.84 +0.12 c +0.12 0.84 +0.12 c}
vli $ndb 16.02 18.80
vli $nwb 16.02 18.80
vli 3.50 19.64 20.28

# ----------------------------------------------------------------------------
# Restore pair, enable feed, precharge and equalise
# ----------------------------------------------------------------------------

# restore pair on the left; enable feed, precharge and equalise in hvt
lassign [strip pdiff 0.415 21.10 {c +0.12 0.84 +0.12 c +0.12 0.84 +0.12 c}] \
    rbl gxl rpx gxr rblb
lassign [strip pdiff 2.50 21.10 {c 1.0 +0.12 c 1.0 c 1.0 c 1.0 c} 1] \
    epx gen - gp1 pbl gp2 pblb gp3 -
foreach x {3.245 4.685} { vli $x 20.28 21.10 }

# WRENB from the inverters to the enable feed on metal2
stack $nwb 19.39
vm2 $nwb 19.23 20.895
hm2 2.725 4.35 20.735
column $gen 20.90 20.97
gate_pad $gen 20.735
stack $gen 20.735

# BL and BLB tracks from the bitlines over both strips
hm1 0.415 3.87 21.85
mcon $rbl 21.85
via1 $rbl 21.85
mcon $pbl 21.85
hm1 4.06 6.585 21.85
mcon $pblb 21.85
via1 6.44 21.85
hm1 1.855 6.585 21.26
mcon $rblb 21.26
mcon $pblb 21.26
via1 6.44 21.26

# restore gates: BLB from below, BL from above
column $gxl 20.90 20.97
gate_pad $gxl 20.735
vli $rblb 20.65 21.10
hli 0.835 2.085 20.735
column $gxr 22.07 22.14
gate_pad $gxr 22.305
mcon $gxr 22.305
rect metal1 [expr {$gxr - 0.145}] 21.705 [expr {$gxr + 0.145}] 22.45

# PX between the restore pair and the enable feed
vli $rpx 21.94 22.81
vli $epx 22.10 22.81
hli 1.195 2.73 22.725

# PREB bar on the three precharge gates
rect poly 3.41 22.57 4.82 22.90
foreach x [list $gp1 $gp2 $gp3] { column $x 22.23 22.57 }
gate_pad 4.685 22.735
mcon 4.685 22.735

# bitlines up to the core
vm2 0.56 10.285 $height
vm2 6.44 12.295 $height

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

port_label PREB metal1 0.00 22.59 0.30 22.88  1
port_label PARK metal1 0.00 16.24 0.30 16.53  2
port_label WREN metal1 0.00 17.82 0.30 18.11  3
port_label SAE  metal1 0.00  5.40 0.30  5.69  4
port_label D    metal2 5.72  0.00 5.98  0.20  5
port_label Q    metal2 4.575 0.00 4.835 0.20  6
port_label BL   metal2 0.43 [expr {$height - 0.20}] 0.69 $height 7
port_label BLB  metal2 6.31 [expr {$height - 0.20}] 6.57 $height 8
port_label VDD  metal1 0.00  4.75 0.30  5.23  9
port_label VSS  metal1 0.00  0.30 0.30  0.78 10

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

box values [um 0] [um 0] [um $width] [um $height]
property FIXED_BBOX "[um 0] [um 0] [um $width] [um $height]"
save_cell ulvr_column_slice

quit -noprompt
