# Sense amplifier layout
source layout/include/paint.tcl

# Devices stand in four rows, gates vertical, two bitcell pitches wide.
# Bottom: the input pair and the n-channel latch.
# Second, flipped: the p-channel latch and reset devices in one well.
# Third: the tail and the output stage's n-channel devices.
# Top, flipped: the output stage's p-channel devices in a well of their own.
# Source and drain contacts and gate contacts reach metal 1 tracks in bands
# between the rows on local interconnect. The second row shares its
# diffusion band with the bottom row and its gate band with the third row.
# The output stage's two rows share one diffusion band, so ia, ib, ja, out
# and ob join their drains there on short tracks. Each inverter's
# p-channel half stands over its n-channel half on one poly strip across
# that band, so only the lower half has a gate contact. The keeper's gates
# are contacted in the band itself.
# The rows mirror about the cell's axis with the a and b sides exchanged, so
# la, lb, da, db, ia and ib see the same wiring. The output driver stands
# over the tail and the keeper at the right edge.
set cell_width 10.80
set centre [expr {$cell_width / 2.0}]
set track_pitch 0.40
set gate_cut_y -0.32
set gap 0.27

# Name each band's tracks from the bottom up
# a|b puts the two nets of a pair on one track, a left and b right of the
# axis. A pair that crosses the axis takes two tracks between shields.
# ja|ob shares a track the same way, ja left and ob right, though the two
# are no pair.
set bands {
    input {shield la lb shield inn inp shield da|db}
    diffusion {tail shield da db shield la|lb vdd}
    gate {shield la lb shield sae ia|ib}
    output {vss tail ia|ib ja|ob out vdd}
    top {ja}
}

# Stack the rows between the bands, each with its diffusion and gate bands
# The clearance is the tallest device plus 0.45 um.
set rows {
    core {flipped 0 diffusion diffusion gates input clearance 3.45}
    load {flipped 1 diffusion diffusion gates gate clearance 0.87}
    latch {flipped 0 diffusion output gates gate clearance 1.90}
    drive {flipped 1 diffusion output gates top clearance 1.95}
}
set pairs {{da db} {la lb} {ia ib} {inp inn}}

# Place the metal 2 joints, um from the left edge
# A pair's joints mirror about the axis. Ground takes a strap at each edge,
# which also ties the shields. The supply takes one at the left edge to
# reach the output band.
set joint_places {
    la 4.50 da 1.10 ia 2.90 tail 5.40 ja 4.40 vss {0.13 10.67} vdd 0.55
}

# Find each track's height and each row's origin
# A row's gate contacts sit 0.80 um from the nearest gate track, and its
# diffusion contacts its clearance from the nearest diffusion track.
set line_y [dict create]
set track_ys [dict create]
set row_base [dict create]
set gate_clearance 0.80
set y 0
foreach band {input diffusion gate output top} {
    set index 0
    foreach name [dict get $bands $band] {
        foreach net [split $name |] {
            dict set line_y "$band $net" [expr {$y + $index * $track_pitch}]
        }
        dict lappend track_ys $band [expr {$y + $index * $track_pitch}]
        incr index
    }
    set top [expr {$y + ($index - 1) * $track_pitch}]
    switch $band {
        input {
            dict set row_base core [expr {$top + $gate_clearance}]
            set y [expr {$top + $gate_clearance + [dict get $rows core clearance]}]
        }
        diffusion {
            dict set row_base load [expr {$top + [dict get $rows load clearance]}]
            set y [expr {$top + [dict get $rows load clearance] + $gate_clearance}]
        }
        gate {
            dict set row_base latch [expr {$top + $gate_clearance}]
            set y [expr {$top + $gate_clearance + [dict get $rows latch clearance]}]
        }
        output {
            dict set row_base drive [expr {$top + [dict get $rows drive clearance]}]
            set y [expr {$top + [dict get $rows drive clearance] + $gate_clearance}]
        }
    }
}
set cell_bottom -0.20
set cell_top [expr {$top + 0.20}]

set terminals [dict create]
set strips {}
set row ""
set row_y 0
set row_sign 1

# Paint in the current row's frame
# A flipped row mirrors about its own origin, so its gates contact above it.
rename rect paint_rect
proc rect {layer x1 y1 x2 y2} {
    global row_y row_sign
    set ya [expr {$row_y + $row_sign * $y1}]
    set yb [expr {$row_y + $row_sign * $y2}]
    paint_rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc begin_row {name} {
    global row row_y row_sign row_base rows
    set row $name
    set row_y [dict get $row_base $name]
    set row_sign [expr {[dict get $rows $name flipped] ? -1 : 1}]
}

# Give the local height of a net's track in the current row's band of a kind
proc track_local {net kind} {
    global rows row row_y row_sign line_y
    set band [dict get $rows $row $kind]
    if {![dict exists $line_y "$band $net"]} {
        return ""
    }
    expr {([dict get $line_y "$band $net"] - $row_y) * $row_sign}
}

# Run a strip of local interconnect from the device to the net's track
proc strip {net kind x from} {
    global rows row row_y row_sign strips terminals
    set to [track_local $net $kind]
    set end [expr {$to > $from ? $to + 0.085 : $to - 0.085}]
    rect locali [expr {$x - 0.085}] $from [expr {$x + 0.085}] $end
    set band [dict get $rows $row $kind]
    set low [expr {$row_y + $row_sign * $from}]
    set high [expr {$row_y + $row_sign * $end}]
    lappend strips [list $band $net $x [expr {min($low, $high)}] [expr {max($low, $high)}]]
    dict lappend terminals [list $band $net] $x
}

# Draw source and drain contacts in a column of cuts, with a strip to the track
# A net without a track, joined inside its diffusion, gets a strip over its cuts alone.
proc diffusion_contact {type net x width} {
    set cut_type [expr {$type eq "n" ? "ndc" : "pdc"}]
    for {set y 0.235} {$y + 0.085 <= $width - 0.04} {set y [expr {$y + 0.34}]} {
        rect $cut_type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {[track_local $net diffusion] eq ""} {
        rect locali [expr {$x - 0.085}] 0.07 [expr {$x + 0.085}] [expr {$y - 0.17 + 0.085 + 0.08}]
        return
    }
    strip $net diffusion $x 0.07
}

# Draw one diffusion with its gates from x0 and return its right edge
# nodes lists the sources and drains left to right, gates the gate nets between them.
# With reach, the gates get no contact and their poly runs on past the
# diffusion side to that local height, to meet the gates of the row beyond.
proc island {type x0 width length nodes gates {reach ""}} {
    global gate_cut_y
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$type eq "n" ? "nfet" : "pfet"}]
    set inner [expr {max(0.28, 0.48 - $length)}]
    set count [llength $gates]
    set right [expr {$x0 + 0.57 + $count * $length + ($count - 1) * $inner}]
    rect $diffusion $x0 0 $right $width
    set x [expr {$x0 + 0.285}]
    diffusion_contact $type [lindex $nodes 0] [expr {$x0 + 0.145}] $width
    set index 1
    foreach gate $gates {
        set gate_x [expr {$x + $length / 2.0}]
        rect $fet $x 0 [expr {$x + $length}] $width
        if {$reach eq ""} {
            rect poly $x [expr {$gate_cut_y - 0.165}] [expr {$x + $length}] 0
            rect poly $x $width [expr {$x + $length}] [expr {$width + 0.13}]
            poly_cut $gate_x $gate_cut_y
            strip $gate gates $gate_x $gate_cut_y
        } else {
            rect poly $x -0.13 [expr {$x + $length}] 0
            rect poly $x $width [expr {$x + $length}] $reach
        }
        set x [expr {$x + $length}]
        if {$index < [llength $nodes] - 1} {
            diffusion_contact $type [lindex $nodes $index] [expr {$x + $inner / 2.0}] $width
            set x [expr {$x + $inner}]
        } else {
            diffusion_contact $type [lindex $nodes $index] [expr {$x + 0.14}] $width
            set x [expr {$x + 0.285}]
        }
        incr index
    }
    return $x
}

# Draw a substrate or well tap and return its right edge
proc tap {type x0 net} {
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    set cut_type [expr {$type eq "n" ? "nsc" : "psc"}]
    set x [expr {$x0 + 0.205}]
    rect $diffusion $x0 0 [expr {$x0 + 0.41}] 0.50
    rect $cut_type [expr {$x - 0.085}] 0.15 [expr {$x + 0.085}] 0.32
    strip $net diffusion $x 0.07
    return [expr {$x0 + 0.41}]
}

# Find the width of a run of islands and taps with the gap between them
proc run_width {parts} {
    global gap
    set width [expr {([llength $parts] - 1) * $gap}]
    foreach part $parts {
        lassign $part length count
        if {$length eq "tap"} {
            set width [expr {$width + 0.41}]
        } else {
            set inner [expr {max(0.28, 0.48 - $length)}]
            set width [expr {$width + 0.57 + $count * $length + ($count - 1) * $inner}]
        }
    }
    return $width
}

puts "sense_amp: drawing"
start sense_amp

# Place the input pair interdigitated, the n-channel latch between its halves
# Both halves are drawn alike, so the row mirrors exactly with a and b
# exchanged.
begin_row core
set x [expr {$centre - [run_width {{0.5 2} {0.2 1} {0.2 1} {0.5 2}}] / 2.0}]
set x [island n $x 1.5 0.5 {db tail da} {inn inp}]
set x [island n [expr {$x + $gap}] 3.0 0.2 {da la} {lb}]
set x [island n [expr {$x + $gap}] 3.0 0.2 {lb db} {la}]
set x [island n [expr {$x + $gap}] 1.5 0.5 {db tail da} {inn inp}]

# Tie the substrate at both ends of the row to the shield above the inputs
# The top row's taps stand too far from the input pair for the latch-up rule.
set shield_y [expr {[lindex [dict get $track_ys input] 6] - $row_y}]
foreach x0 {0.30 10.09} {
    set x [expr {$x0 + 0.205}]
    rect psd $x0 0 [expr {$x0 + 0.41}] 0.50
    rect psc [expr {$x - 0.085}] 0.15 [expr {$x + 0.085}] 0.32
    rect locali [expr {$x - 0.085}] [expr {$shield_y - 0.085}] [expr {$x + 0.085}] 0.40
    rect mcon [expr {$x - 0.085}] [expr {$shield_y - 0.085}] [expr {$x + 0.085}] [expr {$shield_y + 0.085}]
}

# Place the p-channel latch and its resets in one well, the pair on the axis
# The well runs to both edges, so neighbouring amplifiers share it.
begin_row load
set x [expr {$centre - [run_width {{0.15 2}}] - $gap - [run_width {{0.15 2}}] / 2.0}]
set x [island p $x 0.42 0.15 {da vdd la} {sae sae}]
set x [island p [expr {$x + $gap}] 0.42 0.15 {la vdd lb} {lb la}]
set x [island p [expr {$x + $gap}] 0.42 0.15 {lb vdd db} {sae sae}]
set x [tap n [expr {$x + $gap}] vdd]
rect nwell 0 -0.18 $cell_width 0.88

# Place the tail on the axis between the two buffers of la and lb
# xon mirrors xjan, and the keeper's two long devices stand at the right edge.
begin_row latch
tap p 0.20 vss
island n 2.34 0.56 0.15 {ia vss} {la}
island n 3.33 1.42 0.15 {ja vss} {ia}
island n [expr {$centre - [run_width {{0.15 4}}] / 2.0}] 1.0 0.15 {vss tail vss tail vss} {sae sae sae sae}
island n 6.75 1.0 0.15 {vss out} {ib}
island n 7.74 0.56 0.15 {vss ib} {lb}
island n 8.73 0.42 0.5 {ob vss out} {out ob} 0.55

# Place the output stage's p-channel halves over their n-channel halves
# Each joined gate runs down to its n-channel half's diffusion. xop
# stands over the tail in two fingers and takes the row's only gate
# contacts, so ja is the one net that reaches the top band.
begin_row drive
set reach [expr {$row_y - [dict get $row_base latch]}]
tap n 0.20 vdd
island p 2.34 0.84 0.15 {ia vdd} {la} [expr {$reach - 0.56}]
island p 3.33 0.42 0.15 {ja vdd} {ia} [expr {$reach - 1.42}]
island p [expr {$centre - [run_width {{0.15 2}}] / 2.0}] 1.5 0.15 {out vdd out} {ja ja}
island p 7.74 0.84 0.15 {vdd ib} {lb} [expr {$reach - 0.56}]
set output_ys [dict get $track_ys output]
set jog_y [expr {[lindex $output_ys end] + 0.50}]
island p 8.905 0.42 0.15 {ob vdd out} {out ob} [expr {$row_y - $jog_y}]
rect nwell 0 -0.18 $cell_width 1.68
set row_y 0
set row_sign 1

# Join the keeper's long n-channel gates to its short p-channel gates
# The second gate jogs left above the band's top track, where the first
# gate is narrow, to keep the poly space.
set keeper_bottom [expr {[dict get $row_base latch] + 0.42}]
paint_rect poly 9.19 $keeper_bottom 9.34 $jog_y
paint_rect poly 9.795 $keeper_bottom 10.295 $jog_y
paint_rect poly 9.67 [expr {$jog_y - 0.15}] 10.295 $jog_y

# Contact the keeper's gates inside the band, on the out and ob tracks
# Each contact sits 0.05 um below its track, so its pad keeps the local
# interconnect space to the strip that ends on the track above.
foreach {net x track} {out 9.42 4 ob 10.00 3} {
    set y [lindex $output_ys $track]
    poly_cut $x [expr {$y - 0.05}]
    dict lappend terminals [list output $net] $x
}

# Join strips of one net that meet a track from both sides
# Strips of different nets that would touch stop the drawing. Joined strips
# closer than the contact space share one contact.
set count [llength $strips]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $strips $i] band net x low high
        lassign [lindex $strips $j] other_band other_net other_x other_low other_high
        if {$band ne $other_band || abs($other_x - $x) >= 0.36} {
            continue
        }
        if {$low > $other_high + 0.17 || $other_low > $high + 0.17} {
            continue
        }
        if {$net ne $other_net && abs($other_x - $x) < 0.34} {
            error "sense_amp: $net at $x and $other_net at $other_x touch in the $band band"
        }
        if {$net ne $other_net} {
            continue
        }
        set y [dict get $line_y "$band $net"]
        paint_rect locali [expr {min($x, $other_x) - 0.085}] [expr {$y - 0.085}] [expr {max($x, $other_x) + 0.085}] [expr {$y + 0.085}]
    }
}

# Set the joints, mirroring each pair's
set joints [dict create]
dict for {net places} $joint_places {
    dict set joints $net $places
    foreach pair $pairs {
        if {[lindex $pair 0] eq $net} {
            dict set joints [lindex $pair 1] [lmap x $places {expr {2 * $centre - $x}}]
        }
    }
}

# Find each track's span from its terminals and joints
set spans [dict create]
dict for {key xs} $terminals {
    set net [lindex $key 1]
    if {[dict exists $joints $net]} {
        lappend xs {*}[dict get $joints $net]
    }
    dict set spans $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Check that the two nets of a pair on one track keep apart
# On their own tracks the two spans already mirror about the axis, so each
# net is drawn only as long as its terminals need.
dict for {band names} $bands {
    foreach pair $pairs {
        lassign $pair a b
        set keys [list [list $band $a] [list $band $b]]
        if {"$a|$b" ni $names || ![dict exists $spans [lindex $keys 0]] || ![dict exists $spans [lindex $keys 1]]} {
            continue
        }
        lassign [dict get $spans [list $band $a]] left_a right_a
        lassign [dict get $spans [list $band $b]] left_b right_b
        if {$right_a + 0.43 > $left_b} {
            error "sense_amp: $a and $b overlap on their track in the $band band"
        }
    }
}

# Draw the tracks and their contacts
dict for {key span} $spans {
    set y [dict get $line_y $key]
    lassign $span left right
    rect metal1 [expr {$left - 0.145}] [expr {$y - 0.13}] [expr {$right + 0.145}] [expr {$y + 0.13}]
    set last -1
    foreach x [lsort -unique -real [dict get $terminals $key]] {
        if {$last >= 0 && $x - $last < 0.36} {
            continue
        }
        set last $x
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Draw the shields from strap to strap
set shield_ys {}
dict for {band names} $bands {
    set index 0
    foreach name $names {
        if {$name eq "shield"} {
            set y [lindex [dict get $track_ys $band] $index]
            lappend shield_ys $y
            lassign [dict get $joints vss] left right
            rect metal1 [expr {$left - 0.16}] [expr {$y - 0.13}] [expr {$right + 0.16}] [expr {$y + 0.13}]
        }
        incr index
    }
}

# Join each net's tracks in metal 2
dict for {net places} $joints {
    set ys [lmap key [dict keys $spans] {
        expr {[lindex $key 1] eq $net ? [dict get $line_y $key] : [continue]}
    }]
    if {$net eq "vss"} {
        lappend ys {*}$shield_ys
    }
    if {[llength $ys] < 2} {
        continue
    }
    foreach x $places {
        foreach y $ys {
            via1 $x $y
        }
        rect metal2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
    }
}

# Label the ports and probed nets
set index 1
foreach {net band} {inp input inn input sae gate out output vdd diffusion vss output} {
    lassign [dict get $spans [list $band $net]] left
    set y [dict get $line_y "$band $net"]
    port_label $net metal1 $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}] $index
    incr index
}
foreach {net band} {la diffusion lb diffusion da diffusion db diffusion ia output ib output} {
    lassign [dict get $spans [list $band $net]] left right
    net_label $net metal1 [expr {($left + $right) / 2.0}] [dict get $line_y "$band $net"]
}

puts "sense_amp: [format %.2f $cell_width] um by [format %.2f [expr {$cell_top - $cell_bottom}]] um"
finish sense_amp 0 $cell_bottom $cell_width $cell_top
quit -noprompt
