# Sense amplifier layout
source layout/include/paint.tcl

# Devices stand in one row on their own diffusions, gates vertical. Source and
# drain contacts rise on local interconnect to metal 1 tracks above the row,
# gate contacts drop to tracks below it, and metal 2 joins the two tracks of a
# net that has both. Paired nets get tracks of one length, so both sides of
# the amplifier carry the same wire.

# Track order, nearest the row first
# Every track of da, db, la, lb, inp and inn runs between two grounded
# shields, so both sides of the amplifier see the same wire. A pair's order
# below the row is the reverse of its order above, so both nets get the
# same length of contact strips and metal 2. Without them, neighbouring
# tracks of la, lb, db and q gave over 5 fF of one-sided coupling, and the
# amplifier decided la low at 50 mV of either sign.
set top_nets {q out qb tail vss da shield db shield la shield lb shield vdd}
set bottom_nets {qb sae q shield db shield da shield lb shield la shield inp shield inn shield}
set pairs {{da db} {la lb} {q qb} {inp inn}}
set track_pitch 0.40
set top_first 2.45
set bottom_first -0.80
set gate_cut_y -0.32

set terminals [dict create]

# Note a terminal at x on the net's track above or below the row
proc terminal {net side x} {
    global terminals
    dict lappend terminals "$net $side" $x
}

proc track_y {net side} {
    global top_nets bottom_nets track_pitch top_first bottom_first
    if {$side eq "top"} {
        return [expr {$top_first + [lsearch $top_nets $net] * $track_pitch}]
    }
    return [expr {$bottom_first - [lsearch $bottom_nets $net] * $track_pitch}]
}

# Draw source and drain contacts in a column of cuts, with a strip up to the track
# A net without a track, joined inside its diffusion, gets a strip over its cuts alone.
proc diffusion_contact {type net x width} {
    global top_nets
    set cut_type [expr {$type eq "n" ? "ndc" : "pdc"}]
    for {set y 0.235} {$y + 0.085 <= $width - 0.04} {set y [expr {$y + 0.34}]} {
        rect $cut_type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$net ni $top_nets} {
        rect locali [expr {$x - 0.085}] 0.07 [expr {$x + 0.085}] [expr {$y - 0.17 + 0.085 + 0.08}]
        return
    }
    set top [expr {[track_y $net top] + 0.085}]
    rect locali [expr {$x - 0.085}] 0.07 [expr {$x + 0.085}] $top
    terminal $net top $x
}

# Draw one diffusion with its gates from x0 and return its right edge
# nodes lists the sources and drains left to right, gates the gate nets between them.
proc island {type x0 width length nodes gates} {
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
        rect poly $x [expr {$gate_cut_y - 0.165}] [expr {$x + $length}] 0
        rect poly $x $width [expr {$x + $length}] [expr {$width + 0.13}]
        poly_cut $gate_x $gate_cut_y
        set bottom [expr {[track_y $gate bottom] - 0.085}]
        rect locali [expr {$gate_x - 0.085}] $bottom [expr {$gate_x + 0.085}] $gate_cut_y
        terminal $gate bottom $gate_x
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
    rect locali [expr {$x - 0.085}] 0.07 [expr {$x + 0.085}] [expr {[track_y $net top] + 0.085}]
    terminal $net top $x
    return [expr {$x0 + 0.41}]
}

puts "sense_amp: drawing"
start sense_amp

# Place the amplifier's n-channel devices, the b side mirroring the a side
set gap 0.27
set x 0.20
set x [tap p $x vss]
set x [island n [expr {$x + $gap}] 1.25 0.15 {vss tail vss tail vss} {sae sae sae sae}]
set x [island n [expr {$x + $gap}] 1.5 1.0 {vss vss vss} {da da}]
set x [island n [expr {$x + $gap}] 2.0 0.3 {la da} {lb}]
set x [island n [expr {$x + $gap}] 1.5 0.5 {da tail db} {inp inn}]
set x [island n [expr {$x + $gap}] 1.5 0.5 {db tail da} {inn inp}]
set x [island n [expr {$x + $gap}] 2.0 0.3 {db lb} {la}]
set x [island n [expr {$x + $gap}] 1.5 1.0 {vss vss vss} {db db}]
set x [tap p [expr {$x + $gap}] vss]

# Place the p-channel devices in one well, the output latch's last
# The wider gap keeps the contact strips of one pair's nets away from the
# other pair's, which at 0.27 um gave db twice the coupling to la that da
# had to lb.
set gap 0.80
set well_left [expr {$x + 0.34}]
set x [tap n [expr {$well_left + 0.18}] vdd]
set x [island p [expr {$x + $gap}] 0.42 0.15 {da vdd db} {sae sae}]
set x [island p [expr {$x + $gap}] 1.0 0.3 {la vdd lb} {lb la}]
set x [island p [expr {$x + $gap}] 0.42 0.15 {la vdd lb} {sae sae}]
set x [island p [expr {$x + $gap}] 0.42 0.15 {q vdd qb} {la lb}]
set x [island p [expr {$x + $gap}] 0.84 0.15 {q vdd qb} {qb q}]
set x [island p [expr {$x + $gap}] 2.0 0.15 {out vdd} {qb}]
set well_right [expr {$x + 0.18}]
rect nwell $well_left -0.18 $well_right 2.18

# Place the output latch's n-channel devices
set x [expr {$well_right + 0.34}]
set x [island n $x 1.0 0.15 {vss qs q} {la qb}]
set x [island n [expr {$x + $gap}] 1.0 0.15 {qb bs vss} {q lb}]
set x [island n [expr {$x + $gap}] 1.0 0.15 {out vss} {qb}]
set x [tap p [expr {$x + $gap}] vss]
set well_right $x
set width [expr {$well_right + 0.20}]

# Size each track to its terminals and its metal 2 joint, pairs to their common span
# The joints of da and db stand at mirrored gates, so each pair's joints
# couple alike to the other pair's.
set joined {da db la lb q qb}
set joints [dict create]
foreach net $joined {
    set end [expr {$net eq "db" ? "end" : 0}]
    dict set joints $net [lindex [dict get $terminals "$net bottom"] $end]
}
set spans [dict create]
dict for {key xs} $terminals {
    set net [lindex $key 0]
    if {[dict exists $joints $net]} {
        lappend xs [dict get $joints $net]
    }
    dict set spans $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach side {top bottom} {
    foreach pair $pairs {
        set keys [lmap net $pair {list $net $side}]
        if {![dict exists $spans [lindex $keys 0]] || ![dict exists $spans [lindex $keys 1]]} {
            continue
        }
        set left [tcl::mathfunc::min {*}[lmap key $keys {lindex [dict get $spans $key] 0}]]
        set right [tcl::mathfunc::max {*}[lmap key $keys {lindex [dict get $spans $key] 1}]]
        foreach key $keys {
            dict set spans $key [list $left $right]
        }
    }
}

# Draw the tracks and their contacts
dict for {key span} $spans {
    lassign $key net side
    set y [track_y $net $side]
    lassign $span left right
    rect metal1 [expr {$left - 0.145}] [expr {$y - 0.13}] [expr {$right + 0.145}] [expr {$y + 0.13}]
    foreach x [dict get $terminals $key] {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Draw the shields and strap them to the ground track at the left edge
set strap_x -0.40
set track_right [tcl::mathfunc::max {*}[lmap span [dict values $spans] {lindex $span 1}]]
foreach side {top bottom} {
    set names [expr {$side eq "top" ? $top_nets : $bottom_nets}]
    set first [expr {$side eq "top" ? $top_first : $bottom_first}]
    set direction [expr {$side eq "top" ? 1 : -1}]
    set index 0
    foreach name $names {
        if {$name eq "shield"} {
            set y [expr {$first + $direction * $index * $track_pitch}]
            rect metal1 [expr {$strap_x - 0.16}] [expr {$y - 0.13}] [expr {$track_right + 0.145}] [expr {$y + 0.13}]
            via1 $strap_x $y
        }
        incr index
    }
}
set vss_y [track_y vss top]
rect metal1 [expr {$strap_x - 0.16}] [expr {$vss_y - 0.13}] [lindex [dict get $spans "vss top"] 0] [expr {$vss_y + 0.13}]
via1 $strap_x $vss_y
set strap_top [expr {$top_first + [lindex [lsearch -all $top_nets shield] end] * $track_pitch}]
set strap_bottom [expr {$bottom_first - [lindex [lsearch -all $bottom_nets shield] end] * $track_pitch}]
rect metal2 [expr {$strap_x - 0.13}] $strap_bottom [expr {$strap_x + 0.13}] $strap_top

# Join the two tracks of each net in metal 2
foreach net $joined {
    set x [dict get $joints $net]
    set top [track_y $net top]
    set bottom [track_y $net bottom]
    via1 $x $top
    via1 $x $bottom
    rect metal2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
}

# Label the ports and probed nets
set index 1
foreach {net side} {inp bottom inn bottom sae bottom out top vdd top vss top} {
    lassign [dict get $spans "$net $side"] left right
    set y [track_y $net $side]
    port_label $net metal1 $left [expr {$y - 0.1}] [expr {$left + 0.2}] [expr {$y + 0.1}] $index
    incr index
}
foreach net {la lb da db q qb} {
    set x [lindex [dict get $spans "$net top"] 0]
    net_label $net metal1 $x [track_y $net top]
}

set bottom_edge [expr {$bottom_first - ([llength $bottom_nets] - 1) * $track_pitch - 0.30}]
set top_edge [expr {$top_first + ([llength $top_nets] - 1) * $track_pitch + 0.30}]
puts "sense_amp: [format %.2f $width] um by [format %.2f [expr {$top_edge - $bottom_edge}]] um"
finish sense_amp [expr {$strap_x - 0.30}] $bottom_edge $width $top_edge
quit -noprompt
