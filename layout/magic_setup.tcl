# ============================================================================
# magic_setup.tcl   grid and drawing procs of the layout scripts
# ============================================================================

set out build/layout
file mkdir $out

proc um {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# metal1 to metal2 at a point, with its landing pads
proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 to metal3 at a point
proc via2 {x y} {
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.20}] [expr {$y - 0.20}] [expr {$x + 0.20}] [expr {$y + 0.20}]
}

# metal3 to metal4 at a point
proc via3 {x y} {
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

# x of a local position in a column that may be mirrored (pitch_x of the
# calling script)
proc col_x {col x} {
    global pitch_x
    if {$col % 2} {
        return [expr {($col + 1) * $pitch_x - $x}]
    }
    return [expr {$col * $pitch_x + $x}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make $index
}

# The kit's magicrc snaps to lambda, which would double every box value, so
# each cell is drawn on the internal 5 nm grid.
proc open_cell {name} {
    global out
    file delete -force $out/$name.mag
    drc off
    units internal
    snap internal
    addpath $out
    load $name -silent
}

proc save_cell {name} {
    global out
    gds write $out/$name.gds
    save $out/$name
}
