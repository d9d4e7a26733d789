# Column periphery layout
source layout/include/paint.tcl

# Set the pitch and bitline tracks, um
# The pitch is the bitcell's width. The metal 2 bitlines sit 0.35 to 0.67 um
# in from each edge of the pitch, where the bitcell has them.
set pitch 5.40
set bitline_inset 0.35
set bitline_width 0.32
set height 5.60

set p $pitch
set c [expr {$p / 2.0}]
set bl_x [expr {$bitline_inset + $bitline_width / 2.0}]
set blb_x [expr {$p - $bl_x}]

# Give each bitline's driver and precharge device its own source contact
# The devices keep their place beside the bitline, so a diffusion never runs
# across the pitch to a contact on the axis.
set source_x 1.30
set island_right [expr {$source_x + 0.15}]

# Mirror an x coordinate about the column's axis
proc mirror {x} {
    global p
    expr {$p - $x}
}

puts "column: drawing at a pitch of $p um"
start column

# Draw the ground tap and bus
rect psd 0 0 $p 0.34
cut psc $c 0.17
mcon $c 0.17
rect metal1 0 0.02 $p 0.32

# Draw the write driver: bl, wr_en, db, vss, d, wr_en, blb
rect ndiff 0.205 1.08 $island_right 2.08
rect ndiff [mirror $island_right] 1.08 [mirror 0.205] 2.08
foreach x {0.49 0.85} {
    rect nfet $x 1.08 [expr {$x + 0.15}] 2.08
    rect nfet [mirror [expr {$x + 0.15}]] 1.08 [mirror $x] 2.08
}

# Join the write enable gates below
rect poly 0.49 0.585 [mirror 0.49] 0.735
foreach x {0.49} {
    rect poly $x 0.585 [expr {$x + 0.15}] 2.21
    rect poly [mirror [expr {$x + 0.15}]] 0.585 [mirror $x] 2.21
}
poly_cut 0.505 0.66
mcon 0.505 0.66
rect metal1 0 0.51 $p 0.81

# Contact the data gates above
rect poly 0.85 0.95 1.00 2.355
rect poly [mirror 1.00] 0.95 [mirror 0.85] 2.355
poly_cut 0.985 2.355
poly_cut [mirror 0.985] 2.355
foreach x [list 0.985 [mirror 0.985]] {
    mcon $x 2.355
}

# Tie the driver sources to ground
foreach x [list $source_x [mirror $source_x]] {
    foreach y {1.37 1.79} {
        cut ndc $x $y
    }
    rect locali [expr {$x - 0.085}] 0.005 [expr {$x + 0.085}] 1.955
    cut psc $x 0.17
    mcon $x 0.17
}

# Take the driver drains to the bitlines
foreach x [list 0.35 [mirror 0.35]] {
    foreach y {1.37 1.79} {
        cut ndc $x $y
    }
    rect locali [expr {$x - 0.085}] 1.205 [expr {$x + 0.085}] 1.955
    mcon $x 1.58
}
rect metal1 0.235 1.42 [expr {$bl_x + 0.13}] 1.74
rect metal1 [expr {$blb_x - 0.13}] 1.42 [mirror 0.235] 1.74
via1 $bl_x 1.58
via1 $blb_x 1.58

# Draw the precharge well
rect nwell 0 2.42 $p 5.55

# Draw the equalizer
set left [expr {$c - 0.215}]
set right [expr {$c + 0.215}]
rect pdiff [expr {$c - 0.36}] 2.86 [expr {$c + 0.36}] 3.28
rect pfet [expr {$c - 0.075}] 2.86 [expr {$c + 0.075}] 3.28
rect poly [expr {$c - 0.075}] 2.73 [expr {$c + 0.075}] 2.86
rect poly [expr {$c - 0.075}] 3.28 [expr {$c + 0.075}] 3.60
foreach x [list $left $right] {
    cut pdc $x 3.07
    mcon $x 3.07
}
rect metal1 [expr {$bl_x - 0.13}] 2.92 [expr {$left + 0.115}] 3.22
rect metal1 [expr {$right - 0.115}] 2.92 [expr {$blb_x + 0.13}] 3.22
via1 $bl_x 3.07
via1 $blb_x 3.07

# Draw the precharge gate bar
rect poly 0.60 3.525 [mirror 0.60] 3.675
poly_cut $c 3.60
mcon $c 3.60
rect metal1 0 3.45 $p 3.75

# Draw the precharge devices: bl, pre_b, vdd_array, pre_b, blb
rect pdiff 0.315 3.92 $island_right 4.76
rect pdiff [mirror $island_right] 3.92 [mirror 0.315] 4.76
rect pfet 0.60 3.92 0.75 4.76
rect pfet [mirror 0.75] 3.92 [mirror 0.60] 4.76
rect poly 0.60 3.525 0.75 3.92
rect poly [mirror 0.75] 3.525 [mirror 0.60] 3.92
rect poly 0.60 4.76 0.75 4.89
rect poly [mirror 0.75] 4.76 [mirror 0.60] 4.89
foreach x [list 0.455 [mirror 0.455]] {
    foreach y {4.13 4.55} {
        cut pdc $x $y
    }
    rect locali [expr {$x - 0.085}] 3.965 [expr {$x + 0.085}] 4.715
    mcon $x 4.34
}
rect metal1 [expr {$bl_x - 0.13}] 4.19 [expr {$bl_x + 0.13}] 4.49
rect metal1 0.34 4.19 0.67 4.49
rect metal1 [mirror 0.67] 4.19 [mirror 0.34] 4.49
via1 $bl_x 4.34
via1 $blb_x 4.34

# Draw the supply contacts, well tap and bus
rect nsd 0.18 5.03 [mirror 0.18] 5.37
foreach x [list $source_x [mirror $source_x]] {
    foreach y {4.13 4.55} {
        cut pdc $x $y
    }
    cut nsc $x 5.20
    rect locali [expr {$x - 0.085}] 3.965 [expr {$x + 0.085}] 5.365
    mcon $x 5.20
}
rect metal1 0 5.05 $p 5.35

# Run the bitlines through
rect metal2 $bitline_inset 0 [expr {$bitline_inset + $bitline_width}] $height
rect metal2 [mirror [expr {$bitline_inset + $bitline_width}]] 0 [mirror $bitline_inset] $height

# Label the ports
port_label d metal1 [expr {[mirror 0.985] - 0.1}] 2.2 [expr {[mirror 0.985] + 0.1}] 2.5 1
port_label db metal1 0.885 2.2 1.085 2.5 2
port_label bl metal2 $bitline_inset 5.3 [expr {$bitline_inset + $bitline_width}] $height 3
port_label blb metal2 [mirror [expr {$bitline_inset + $bitline_width}]] 5.3 [mirror $bitline_inset] $height 4
port_label pre_b metal1 0 3.45 $p 3.75 5
port_label wr_en metal1 0 0.51 $p 0.81 6
port_label vdd_array metal1 0 5.05 $p 5.35 7
port_label vss metal1 0 0.02 $p 0.32 8

finish column 0 0 $p $height
quit -noprompt
