# Array layout
source layout/include/sram6t.tcl

# Floor plan, um
set rows 16
set columns 16
set spacer_width 1.40
set shield_width 1.40
set w $cell_width
set h $cell_height
set shield_x [expr {$columns * $w}]
set replica_x [expr {$shield_x + $shield_width}]
set spacer_x [expr {$replica_x + $w}]
set load_x [expr {$spacer_x + $spacer_width}]
set top [expr {$rows * $h}]

# Place one cell of a row at x; odd rows are flipped to share rails
proc place {cell name row x} {
    global h
    box values 0 0 0 0
    if {$row % 2} {
        getcell $cell v child 0um 0um parent [format %.3fum $x] [format %.3fum [expr {($row + 1) * $h}]]
    } else {
        getcell $cell child 0um 0um parent [format %.3fum $x] [format %.3fum [expr {$row * $h}]]
    }
    identify $name
}

# Give the y range of a feature drawn at y1..y2 in a cell of this row
proc row_span {row y1 y2} {
    global h
    set base [expr {$row * $h}]
    if {$row % 2} {
        return [list [expr {$base + $h - $y2}] [expr {$base + $h - $y1}]]
    }
    return [list [expr {$base + $y1}] [expr {$base + $y2}]]
}

puts "array: drawing"
start_cell array

# Place data cells, replica column and two load columns
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        place bitcell xc${row}_$column $row [expr {$column * $w}]
    }
    place replica_cell xr$row $row $replica_x
    place replica_cell xla$row $row $load_x
    place replica_cell xlb$row $row [expr {$load_x + $w}]
}

# Shield rbl from blb15: a grounded metal 2 line in a gap between the last
# data column and the replica column, 0.34 um from each, so that the replica
# bitline takes no kick from the data that row 0 holds. The gap carries the
# rails and the wordline across to the replica cell.
set shield_line [expr {$shield_x + 0.34}]
for {set row 0} {$row < $rows} {incr row} {
    foreach {y1 y2} [list 0.00 0.53 [expr {$h - 0.31}] $h 1.44 1.73] {
        lassign [row_span $row $y1 $y2] from to
        rect metal1 $shield_x $from $replica_x $to
    }
}
rect metal2 $shield_line 0 [expr {$shield_line + 0.72}] $top

# Carry the rails across the spacer and tie the load wordlines to vss there
for {set row 0} {$row < $rows} {incr row} {
    lassign [row_span $row 0.00 0.53] y1 y2
    rect metal1 $spacer_x $y1 $load_x $y2
    lassign [row_span $row [expr {$h - 0.31}] $h] y1 y2
    rect metal1 $spacer_x $y1 $load_x $y2
    lassign [row_span $row 0.00 1.73] y1 y2
    rect metal1 [expr {$load_x - 0.30}] $y1 $load_x $y2
}

# Join the rails on two metal 2 straps in the spacer
set vss_x [expr {$spacer_x + 0.25}]
set vdd_x [expr {$spacer_x + 0.75}]
set edge_x [expr {$load_x + 2 * $w}]
rect metal2 $vss_x 0 [expr {$vss_x + 0.32}] $top
rect metal2 $vdd_x 0 [expr {$vdd_x + 0.32}] $top
for {set row 0} {$row <= $rows} {incr row} {
    set rail [expr {$row * $h}]
    set y1 [expr {max($rail - 0.155, 0.025)}]
    set y2 [expr {min($rail + 0.155, $top - 0.025)}]
    if {$y2 - $y1 < 0.26} {
        if {$rail == 0} {set y2 [expr {$y1 + 0.26}]} else {set y1 [expr {$y2 - 0.26}]}
    }
    if {$row % 2} {
        rect via1 [expr {$vdd_x + 0.03}] $y1 [expr {$vdd_x + 0.29}] $y2
    } else {
        rect via1 [expr {$vss_x + 0.03}] $y1 [expr {$vss_x + 0.29}] $y2
        rect via1 [expr {$shield_line + 0.03}] $y1 [expr {$shield_line + 0.29}] $y2
        rect metal1 $edge_x [expr {max($rail - 0.53, 0)}] [expr {$edge_x + 0.67}] [expr {min($rail + 0.53, $top)}]
        rect via1 [expr {$edge_x + 0.38}] $y1 [expr {$edge_x + 0.64}] $y2
    }
}

# Give the outer rblb line a grounded neighbour, as the shield is for rbl,
# with a third strap at the far edge
rect metal2 [expr {$edge_x + 0.35}] 0 [expr {$edge_x + 0.67}] $top

# Strap the load bitlines to rbl and rblb above the top row
# Every replica-column line runs up through both straps, so rbl and rblb
# each cross two lines of the other and carry the same wire.
set rbl_lines [list [expr {$replica_x + 0.35}] [expr {$load_x + 0.35}] [expr {$load_x + $w + 0.35}]]
set rblb_lines [list [expr {$replica_x + $w - 0.67}] [expr {$load_x + $w - 0.67}] [expr {$load_x + 2 * $w - 0.67}]]
set rbl_strap [expr {$top + 0.30}]
set rblb_strap [expr {$top + 0.90}]
foreach x [concat $rbl_lines $rblb_lines] {
    rect metal2 $x $top [expr {$x + 0.32}] [expr {$top + 1.30}]
}
foreach x $rbl_lines {
    rect via1 [expr {$x + 0.03}] [expr {$rbl_strap + 0.02}] [expr {$x + 0.29}] [expr {$rbl_strap + 0.28}]
}
foreach x $rblb_lines {
    rect via1 [expr {$x + 0.03}] [expr {$rblb_strap + 0.02}] [expr {$x + 0.29}] [expr {$rblb_strap + 0.28}]
}
rect metal1 [lindex $rbl_lines 0] $rbl_strap [expr {[lindex $rbl_lines 2] + 0.32}] [expr {$rbl_strap + 0.30}]
rect metal1 [lindex $rblb_lines 0] $rblb_strap [expr {[lindex $rblb_lines 2] + 0.32}] [expr {$rblb_strap + 0.30}]

# Label the ports: wordlines on the left, bitlines at the bottom
set index 1
for {set row 0} {$row < $rows} {incr row} {
    lassign [row_span $row 1.44 1.73] y1 y2
    rect metal1 -0.15 $y1 0.30 $y2
    port_label wl$row metal1 -0.15 $y1 0.30 $y2 $index
    incr index
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $w}]
    rect metal2 [expr {$x + 0.35}] 0 [expr {$x + 0.67}] 0.40
    port_label bl$column metal2 [expr {$x + 0.35}] 0 [expr {$x + 0.67}] 0.40 $index
    incr index
    rect metal2 [expr {$x + $w - 0.67}] 0 [expr {$x + $w - 0.35}] 0.40
    port_label blb$column metal2 [expr {$x + $w - 0.67}] 0 [expr {$x + $w - 0.35}] 0.40 $index
    incr index
}
set x [lindex $rbl_lines 0]
port_label rbl metal1 $x $rbl_strap [expr {$x + 0.32}] [expr {$rbl_strap + 0.30}] $index
incr index
set x [lindex $rblb_lines 0]
port_label rblb metal1 $x $rblb_strap [expr {$x + 0.32}] [expr {$rblb_strap + 0.30}] $index
incr index
port_label vdd_array metal2 $vdd_x 0 [expr {$vdd_x + 0.32}] $top $index power
incr index
port_label vss metal2 $vss_x 0 [expr {$vss_x + 0.32}] $top $index ground
property FIXED_BBOX [lmap value [list 0 0 [expr {$edge_x + 0.67}] [expr {$top + 1.30}]] {expr {round($value * 100)}}]

# Check and write
select top cell
drc style drc(full)
drc check
drc catchup
puts "array: [drc listall count total] DRC errors in Magic's full rules"
save array
gds write array
puts "array: wrote build/layout/array.mag and build/layout/array.gds"
quit -noprompt
