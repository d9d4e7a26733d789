# 6T cell drawing

# Cell pitch, um
set cell_width 5.40
set cell_height 2.82

# The cell is drawn 0.22 um above its rail edge, so that the n-wells of rows
# that share a ground rail keep their 1.27 um spacing
set lift 0

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[to_internal $x1 [expr {$y1 + $::lift}] $x2 [expr {$y2 + $::lift}]]
    paint $layer
}

# Give each value in um, since bare numbers are lambda (10 nm)
proc to_internal {args} {
    lmap value $args {format %.3fum $value}
}

# Open an empty cell in build/layout
proc start_cell {name} {
    file mkdir build/layout
    cd build/layout
    file delete -force $name.mag
    drc off
    load $name -silent
}

# Paint a rectangle and its mirror image about the cell's vertical axis
proc pair {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

# Place a port label on the rectangle given
proc port_label {name layer x1 y1 x2 y2 index {use signal}} {
    box values {*}[to_internal $x1 [expr {$y1 + $::lift}] $x2 [expr {$y2 + $::lift}]]
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# Place a plain label for a probed inner net
proc net_label {name layer x1 y1 x2 y2} {
    box values {*}[to_internal $x1 [expr {$y1 + $::lift}] $x2 [expr {$y2 + $::lift}]]
    label $name c $layer
}

# Draw the data cell, or with replica set the replica cell
proc draw_6t {replica} {
    global cell_width cell_height lift
    set lift 0.22
    set w $cell_width
    set h [expr {$cell_height - $lift}]
    set bottom [expr {-$lift}]
    set c [expr {$w / 2.0}]

    # Diffusion: pull-down and access strip, pull-up strip, taps
    pair ndiff 0.30 0.14 1.30 0.89
    pair ndiff 0.30 0.89 0.72 2.10
    pair pdiff 1.82 0.60 2.24 2.16
    rect psd [expr {$c - 0.205}] 0.00 [expr {$c + 0.205}] 0.29
    rect nsd 2.51 1.83 [expr {$w - 2.51}] 2.24
    rect nwell 1.64 0.42 [expr {$w - 1.64}] $h

    # Gates: pull-down, bus, pull-up, wordline
    pair poly 0.17 0.45 1.64 0.60
    pair poly 1.49 0.45 1.64 1.69
    pair poly 1.49 0.89 2.37 1.69
    pair poly -0.135 0.97 0.85 1.77

    # Cross-coupling: q reaches the right gate below, qb the left gate above
    rect poly 2.37 1.40 2.73 1.69
    rect poly 2.58 0.89 [expr {$w - 2.37}] 1.19
    rect polycont 2.475 1.46 2.645 1.63
    rect polycont 2.66 0.95 2.83 1.12

    # Diffusion contacts
    foreach x {0.36 0.715 1.07} {
        pair ndiffc $x 0.22 [expr {$x + 0.17}] 0.39
        pair ndiffc $x 0.66 [expr {$x + 0.17}] 0.83
    }
    pair ndiffc 0.425 1.89 0.595 2.06
    pair pdiffc 1.945 0.66 2.115 0.83
    pair pdiffc 1.945 1.93 2.115 2.10
    rect psc [expr {$c - 0.085}] 0.075 [expr {$c + 0.085}] 0.245
    rect nsc [expr {$c - 0.085}] 1.95 [expr {$c + 0.085}] 2.12
    pair polycont -0.085 1.05 0.085 1.22

    # Local interconnect: storage nodes
    pair li 0.28 0.66 2.24 0.83
    rect li 2.24 0.66 2.91 1.20
    rect li [expr {$w - 2.24}] 0.83 [expr {$w - 1.82}] 1.63
    rect li 2.35 1.46 [expr {$w - 1.82}] 1.63

    # Tie qb to the vdd pad in the replica
    if {$replica} {
        rect li [expr {$w - 2.24}] 1.63 [expr {$w - 1.82}] 1.93
    }

    # Local interconnect: supplies, bitline and wordline pads
    pair li 0.28 0.00 1.32 0.39
    rect li [expr {$c - 0.30}] 0.00 [expr {$c + 0.30}] 0.29
    rect li 1.82 1.93 [expr {$w - 1.82}] $h
    pair li 0.34 1.68 0.68 2.06
    pair li -0.085 0.97 0.085 1.53

    # Ground the blb access gate in the replica, from the vss pad up the edge
    if {$replica} {
        rect li [expr {$w - 0.28}] 0.00 [expr {$w + 0.085}] 0.39
        rect li [expr {$w - 0.085}] 0.39 [expr {$w + 0.085}] 0.97
    }

    # Metal 1 contacts and rails
    foreach x {0.30 0.70 1.10} {
        pair mcon $x 0.04 [expr {$x + 0.17}] 0.21
    }
    pair mcon [expr {$c - 0.30}] 0.04 [expr {$c - 0.13}] 0.21
    foreach x [list 1.95 [expr {$c - 0.085}]] {
        pair mcon $x 2.32 [expr {$x + 0.17}] 2.49
    }
    pair mcon 0.425 1.68 0.595 1.85
    if {$replica} {
        rect mcon -0.085 1.31 0.085 1.48
    } else {
        pair mcon -0.085 1.31 0.085 1.48
    }
    rect metal1 0.00 $bottom $w 0.31
    rect metal1 0.00 2.29 $w $h
    rect metal1 -0.15 1.22 [expr {$w + 0.15}] 1.51
    pair metal1 0.35 1.65 0.67 2.13

    # Bitlines on metal 2
    pair via1 0.38 1.87 0.64 2.13
    pair metal2 0.35 $bottom 0.67 $h

    # Ports and probed nets
    port_label bl metal2 0.35 $bottom 0.67 $h 1
    port_label blb metal2 [expr {$w - 0.67}] $bottom [expr {$w - 0.35}] $h 2
    port_label wl metal1 0.00 1.22 $w 1.51 3
    port_label vdd metal1 0.00 2.29 $w $h 4 power
    port_label vss metal1 0.00 $bottom $w 0.31 5 ground
    net_label q li 0.28 0.66 1.30 0.83
    if {!$replica} {
        net_label qb li [expr {$w - 1.30}] 0.66 [expr {$w - 0.28}] 0.83
    }

    # Abutment box
    set lift 0
    property FIXED_BBOX [lmap value [list 0 0 $w $cell_height] {expr {round($value * 100)}}]
}
