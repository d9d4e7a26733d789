# Drawing helpers

# Open a fresh cell in build/layout
# The search path is cut to the working folder because the kit's libraries
# hold cells of the same names (sense_amp among its SRAM macros).
proc start {cell} {
    file mkdir build/layout
    cd build/layout
    path search .
    drc off
    file delete -force $cell.mag
    load $cell -silent
}

# Give each value in um
proc to_internal {args} {
    lmap value $args {format %.3fum $value}
}

# Paint one rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values {*}[to_internal $x1 $y1 $x2 $y2]
    paint $layer
}

# Paint a 0.17 um diffusion, tap or poly contact with its local interconnect pad
# The pad runs 0.08 um past the cut along y, as li.5 asks on one side pair.
proc cut {type x y} {
    rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Paint a poly contact with its poly pad, 0.08 um of poly along y
proc poly_cut {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
}

# Paint a local interconnect to metal 1 contact with its metal 1 pad
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.185}] [expr {$x + 0.115}] [expr {$y + 0.185}]
}

# Paint a metal 1 to metal 2 via, metal 1 running along x and metal 2 along y
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Label a port on the rectangle given
proc port_label {name layer x1 y1 x2 y2 index} {
    box values {*}[to_internal $x1 $y1 $x2 $y2]
    label $name c $layer
    port make $index
    port class inout
    if {$name in {vss vdd vdd_array}} {
        port use [expr {$name eq "vss" ? "ground" : "power"}]
    } else {
        port use signal
    }
}

# Label an inner net
proc net_label {name layer x y} {
    box values {*}[to_internal $x $y $x $y]
    label $name c $layer
}

# Set the boundary, check the edit cell and write it as build/layout/CELL.gds
# FIXED_BBOX is read in lambda, half the internal units that box values gives.
proc finish {cell x1 y1 x2 y2} {
    box values {*}[to_internal $x1 $y1 $x2 $y2]
    property FIXED_BBOX [lmap value [box values] {expr {$value / 2}}]
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc listall count total]
    puts "$cell: $count DRC errors in Magic's full rules"
    if {$count > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "$cell: [llength $boxes] x $rule, first at [lindex $boxes 0]"
        }
    }
    save $cell
    gds write $cell
    puts "$cell: wrote build/layout/$cell.gds"
}
