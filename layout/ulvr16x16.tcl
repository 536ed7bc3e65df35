# ============================================================================
# ulvr16x16.tcl   macro top: bank, control blocks, channel and supplies
# ============================================================================

set pitch_x     7.00
set cols        16

# block corners in the bank's coordinates
set timing_x    -40.00
set timing_y    -88.00
set aon_x       -102.00
set aon_y       -96.00
set block_top   -46.00
set bank_bottom -26.00

# macro outline
set left        -102.00
set right       120.22
set bottom      -100.50
set top         52.00

source layout/magic_setup.tcl

# ----------------------------------------------------------------------------
# Blocks from the stock flow
# ----------------------------------------------------------------------------

# Both blocks hold the same kit cells and vias, which are read once. The
# cells stay read-only, so that every GDS written from the top copies them
# from the flow's files: Magic's own implants around the kit cells' diffusion
# leave notches under the 0.38 um nsdm spacing. The files are named by their
# full path, since sign-off writes its GDS from another folder.
set before [cellname list allcells]
gds readonly true
gds noduplicates true
gds read [file normalize build/blocks/ulvr_aon.gds]
gds read [file normalize build/blocks/ulvr_timing.gds]
set block_cells {}
foreach cell [cellname list allcells] {
    if {[lsearch -exact $before $cell] < 0} { lappend block_cells $cell }
}

open_cell ulvr16x16

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3f $x]um [format %.3f $y]um
    select clear
}

place ulvr_bank   0 0
place ulvr_timing $timing_x $timing_y
place ulvr_aon    $aon_x $aon_y

# ----------------------------------------------------------------------------
# Drawing procs
# ----------------------------------------------------------------------------

proc vm2 {x y1 y2} { rect metal2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}] }
proc hm3 {y x1 x2} { rect metal3 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}] }
proc vm4 {x1 x2 y1 y2} { rect metal4 $x1 $y1 $x2 $y2 }

# The blocks' GDS holds each pin on the pin purpose alone, and the router's
# wire stops up to 0.7 um inside the edge and up to 0.26 um off the pin's
# centre. A pad over the pin and the wire's end joins the strap to that wire.
# Each edge has its own depth, short of the wires' first jogs. Pads on the top
# edges keep to the pin's width: the timing pins stand 0.60 um apart, and a
# branch of the always-on block's AR1 wire runs 0.14 um beside its pin.
proc pin_pad {x edge side depth half} {
    set inner [expr {$edge + $side * $depth}]
    rect metal2 [expr {$x - $half}] [expr {min($edge, $inner)}] [expr {$x + $half}] [expr {max($edge, $inner)}]
}
proc aon_top_pad    {x} { global block_top; pin_pad $x $block_top -1 1.00 0.14 }
proc aon_bottom_pad {x} { global aon_y;     pin_pad $x $aon_y      1 0.80 0.21 }
proc timing_top_pad {x} { global block_top; pin_pad $x $block_top -1 1.20 0.14 }

# ----------------------------------------------------------------------------
# Pin positions
# ----------------------------------------------------------------------------

# always-on block, as in flow/ulvr_aon/pins.tcl
set aon_top_pins {PARK SLEEP ACCESS WRITE_ACCESS CLEAR_B AR3 AR2 AR1 AR0}
for {set bit 15} {$bit >= 0} {incr bit -1} { lappend aon_top_pins DR$bit }
set x [expr {$aon_x + 3.80}]
foreach name $aon_top_pins {
    set aon_pin($name) $x
    set x [expr {$x + 2.20}]
}

set aon_bottom_pins {RDY RSTN RET CLK EN WE A3 A2 A1 A0}
for {set bit 15} {$bit >= 0} {incr bit -1} { lappend aon_bottom_pins D$bit }
set x [expr {$aon_x + 2.70}]
foreach name $aon_bottom_pins {
    set aon_foot($name) $x
    set x [expr {$x + 2.20}]
}

# timing block, as in flow/ulvr_timing/pins.tcl
foreach {name x} {ACCESS 10.000 WRITE_ACCESS 12.000 CLEAR_B 14.000 WLEN 33.115
                  SAE 37.400 PARK 38.000 WREN 38.600 PREB 39.200} {
    set timing_pin($name) [expr {$timing_x + $x}]
}
set timing_clk [expr {$timing_x + 21.000}]

# bank's bottom edge
set bank_pin(AR0) -12.305
set bank_pin(AR1) -10.025
set bank_pin(AR2) -21.405
set bank_pin(AR3) -19.125
for {set col 0} {$col < $cols} {incr col} {
    set bank_pin(DR$col) [col_x $col 5.85]
    set bank_pin(Q$col)  [col_x $col 4.705]
}

# ----------------------------------------------------------------------------
# Timing outputs and PARK straight up into the bank
# ----------------------------------------------------------------------------

foreach name {WLEN SAE PARK WREN PREB} {
    vm2 $timing_pin($name) $block_top $bank_bottom
    timing_top_pad $timing_pin($name)
}

# ----------------------------------------------------------------------------
# Channel between the blocks and the bank
# ----------------------------------------------------------------------------

# Column level shifters are to sit in the band from x 0 to 112 just under the
# bank, 12 um down from y -26. SLEEP and the DR tracks take the bottom of the
# channel, and DR tracks climb as their columns move left, so only the tracks
# of DR0 to DR6 pass through the band, and only left of x 48.
set tracks {SLEEP}
for {set bit 15} {$bit >= 0} {incr bit -1} { lappend tracks DR$bit }
lappend tracks PARK ACCESS WRITE_ACCESS CLEAR_B AR3 AR2 AR1 AR0

set track_y0    -45.00
set track_pitch 0.70

# far end of each track: x and whether it rises into the bank or drops
# to the timing block
foreach name {AR0 AR1 AR2 AR3} { set far($name) [list $bank_pin($name) up] }
for {set bit 0} {$bit < 16} {incr bit} { set far(DR$bit) [list $bank_pin(DR$bit) up] }
foreach name {ACCESS WRITE_ACCESS CLEAR_B} { set far($name) [list $timing_pin($name) down] }
set far(PARK)  [list $timing_pin(PARK) strap]
set far(SLEEP) [list 120.00 metal4]

set k 0
foreach name $tracks {
    set y [expr {$track_y0 + $k * $track_pitch}]
    set near $aon_pin($name)
    lassign $far($name) x_far kind
    hm3 $y $near $x_far

    vm2 $near $block_top $y
    aon_top_pad $near
    via2 $near $y

    switch $kind {
        up     { vm2 $x_far $y $bank_bottom; via2 $x_far $y }
        down   { vm2 $x_far $block_top $y; timing_top_pad $x_far; via2 $x_far $y }
        strap  { via2 $x_far $y }
        metal4 { via3 $x_far $y; vm4 119.78 120.22 $y $bank_bottom }
    }
    incr k
}

# ----------------------------------------------------------------------------
# Outputs down to the bottom edge
# ----------------------------------------------------------------------------

for {set col 0} {$col < $cols} {incr col} {
    vm2 $bank_pin(Q$col) $bank_bottom $bottom
}

# ----------------------------------------------------------------------------
# Inputs and RDY under the always-on block
# ----------------------------------------------------------------------------

foreach name $aon_bottom_pins {
    vm2 $aon_foot($name) $aon_y $bottom
    aon_bottom_pad $aon_foot($name)
}

# CLK on to the timing block's bottom pin
set clk_y -97.00
hm3 $clk_y $aon_foot(CLK) $timing_clk
via2 $aon_foot(CLK) $clk_y
via2 $timing_clk $clk_y
vm2 $timing_clk $clk_y $timing_y
pin_pad $timing_clk $timing_y 1 0.80 0.21

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# rails on metal3 under the blocks
set vss_y1  -98.60
set vss_y2  -97.60
set vddh_y1 -100.00
set vddh_y2 -99.00
set vss_y   [expr {($vss_y1 + $vss_y2) / 2}]
set vddh_y  [expr {($vddh_y1 + $vddh_y2) / 2}]

# the bank's metal4 straps on its right, carried down to the bottom edge
set vddh_x1 117.00
set vddh_x2 117.80
set gnd_x1  118.40
set gnd_x2  119.20

vm4 $vddh_x1 $vddh_x2 $bottom $bank_bottom
vm4 $gnd_x1  $gnd_x2  $bottom $bank_bottom
rect metal3 [expr {$aon_x + 18.63 - 0.80}] $vss_y1 $gnd_x2 $vss_y2
rect metal3 [expr {$aon_x + 32.20 - 0.80}] $vddh_y1 $vddh_x2 $vddh_y2
via3 [expr {($gnd_x1 + $gnd_x2) / 2}] $vss_y
via3 [expr {($vddh_x1 + $vddh_x2) / 2}] $vddh_y

# block stripes on metal4 (x in the block, lower end) carried down onto the
# rails; the always-on block's VDD is VDDH
foreach {block_x block_y x y_end rail_y1 rail_y} [list \
        $aon_x    $aon_y    18.63 5.20 $vss_y1  $vss_y \
        $aon_x    $aon_y    45.77 5.20 $vss_y1  $vss_y \
        $aon_x    $aon_y    32.20 7.92 $vddh_y1 $vddh_y \
        $timing_x $timing_y 18.63 5.20 $vss_y1  $vss_y] {
    set x [expr {$block_x + $x}]
    vm4 [expr {$x - 0.80}] [expr {$x + 0.80}] $rail_y1 [expr {$block_y + $y_end + 0.40}]
    via3 $x $rail_y
}

# The timing block's VDD stripe climbs on metal4 to the bank's VDDP bus, so
# the periphery rail stays behind the bank's own VDDP to VDDH strap.
set x [expr {$timing_x + 32.20}]
set y -19.10
vm4 [expr {$x - 0.80}] [expr {$x + 0.80}] [expr {$timing_y + 35.20}] [expr {$y + 0.22}]
via3 $x $y

# The bank's bus to the right of column 15, x 112 to 117 above y -26, stays
# empty for the VDDP header and the two VDDM switches beside the VDDP strap.

# VDDA up from the header's metal1 bar, VRET up from the core's metal2 ring
set x 107.50
set y 48.185
via1 $x $y
via2 $x $y
rect metal3 [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
via3 $x $y
vm4 [expr {$x - 0.40}] [expr {$x + 0.40}] [expr {$y - 0.22}] $top
set vdda_x $x

set x -2.40
set y 41.71
via2 $x $y
rect metal3 [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
via3 $x $y
vm4 [expr {$x - 0.40}] [expr {$x + 0.40}] [expr {$y - 0.22}] $top
set vret_x $x

# ----------------------------------------------------------------------------
# Ports, in the order of the schematic
# ----------------------------------------------------------------------------

set index 0
proc pin {name class layer x1 y1 x2 y2} {
    global index
    port_label $name $layer $x1 $y1 $x2 $y2 [incr index]
    switch $class {
        power   { port use power; port class bidirectional }
        ground  { port use ground; port class bidirectional }
        default { port use signal; port class $class }
    }
}

proc foot {name class x} {
    global bottom
    pin $name $class metal2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] [expr {$bottom + 0.30}]
}

proc supply {name class x1 x2 y1 y2} { pin $name $class metal4 $x1 $y1 $x2 $y2 }

foreach name {CLK EN WE A0 A1 A2 A3} { foot $name input $aon_foot($name) }
for {set bit 0} {$bit < 16} {incr bit} { foot D$bit input $aon_foot(D$bit) }
for {set col 0} {$col < $cols} {incr col} { foot Q$col output $bank_pin(Q$col) }
foot RET  input  $aon_foot(RET)
foot RSTN input  $aon_foot(RSTN)
foot RDY  output $aon_foot(RDY)
supply VDDH power  $vddh_x1 $vddh_x2 $bottom [expr {$bottom + 0.50}]
supply VDDA power  [expr {$vdda_x - 0.40}] [expr {$vdda_x + 0.40}] [expr {$top - 0.50}] $top
supply VRET power  [expr {$vret_x - 0.40}] [expr {$vret_x + 0.40}] [expr {$top - 0.50}] $top
supply VSS  ground $gnd_x1 $gnd_x2 $bottom [expr {$bottom + 0.50}]

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------

property FIXED_BBOX "[um $left] [um $bottom] [um $right] [um $top]"

# The cells read from GDS go to a folder of their own, named in the top's
# use lines, so that a reader of the .mag finds the blocks' own kit cells
# ahead of the kit's library views.
file mkdir $out/blocks
foreach cell $block_cells { cellname filepath $cell $out/blocks }
writeall force {*}$block_cells

save_cell ulvr16x16

quit -noprompt
