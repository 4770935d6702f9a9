# ============================================================
# dsm_summer.tcl -- passive 1:2:1 summer layout, drawn flat
# ============================================================

# ------------------------------------------------------------ sizes
# Schematic sizes in um: TG p-channel and n-channel width of each weight,
# and the reset switches, all at L = 0.15.
array set tg_w {u {2 1}  x1 {4 2}  x2 {2 1}}
set reset_w  1
set length   0.15
set unit     4.9

# ------------------------------------------------------------ pitches
set cap_px      8.0    ;# array columns
set cap_ry      9.0    ;# active rows, from the axis
set cap_dy      7.0    ;# active row to dummy row
set track_y     2.6    ;# top-plate tracks, from the axis
set track_from  25.3   ;# each track from its own reset, past the axis
set track_to    14.0   ;# to just beyond its farthest unit

source [file join [file dirname [info script]] draw.tcl]
open_cell dsm_summer

# The N half is the P half turned 180 degrees about the array centre: units,
# lanes, tracks and switches. Each piece of a half is drawn in P coordinates
# and turned with this.
proc turn {side args} {
    lmap value $args {expr {$side * $value}}
}

# ------------------------------------------------------------ capacitor array
# u, x1, x1, x2 of each half in one row pair inside a ring of dummies. The N
# units are the P units turned about the centre, so every weight's P and N
# units and each half's four units have their centroid at the array centre.
set order {
    d  d    d    d    d    d
    d  Up   X1n  X1n  X2p  d
    d  X2n  X1p  X1p  Un   d
    d  d    d    d    d    d
}
set row_y [list [expr {$cap_ry + $cap_dy}] $cap_ry -$cap_ry [expr {-$cap_ry - $cap_dy}]]
array set weight {U u X1 x1 X2 x2}

# bottom-plate lanes of the P half, above the tracks
array set lane_y {x2 4.0 x1 4.8 u 5.6}

set index 0
foreach name $order {
    set column [expr {$index % 6}]
    set x [expr {($column - 2.5) * $cap_px}]
    set y [lindex $row_y [expr {$index / 6}]]
    incr index
    if {$name eq "d"} {
        set side [expr {$x < 0 ? 1 : -1}]
    } else {
        set side [expr {[string index $name end] eq "p" ? 1 : -1}]
    }
    device cu$index sky130_fd_pr__cap_mim_m3_1 $x $y w $unit l $unit \
        orient [expr {$side > 0 ? 0 : 180}]
    lassign [turn $side $x $y] px py
    if {$name eq "d"} {
        # dummy: top plate shorted to its own bottom contact
        rect m4 {*}[turn $side [expr {$px + 1.3}] [expr {$py - 1}] [expr {$px + 3.0}] [expr {$py + 1}]]
        continue
    }

    # top plate on metal 4, bottom plate on metal 3, both toward the axis
    set w $weight([string range $name 0 end-1])
    set toward [expr {$py > 0 ? -1 : 1}]
    set tx [expr {$px + 1.1}]
    wire m4 0.6 {*}[turn $side $tx [expr {$py + $toward * 2.0}] $tx $track_y]
    via via4 {*}[turn $side $tx $track_y]
    set bx [expr {$px + 2.4}]
    wire m3 0.6 {*}[turn $side $bx [expr {$py + $toward * 2.4}] $bx $lane_y($w)]
    via via2 {*}[turn $side $bx $lane_y($w)]
    dict lappend lane_end "$w $side" $bx
}

# Dummies joined on metal 3 around the ring, and across the middle gap at
# each end.
foreach y [list [lindex $row_y 0] [lindex $row_y 3]] {
    rect m3 [expr {-2.5 * $cap_px}] [expr {$y - 1}] [expr {2.5 * $cap_px}] [expr {$y + 1}]
}
foreach x [list [expr {-2.5 * $cap_px}] [expr {2.5 * $cap_px}]] {
    rect m3 [expr {$x - 1}] [lindex $row_y 3] [expr {$x + 1}] [lindex $row_y 0]
}

# ------------------------------------------------------------ switch banks
# The P bank stands left of the array and the N bank is the same bank turned.
# Each weight has a row: TG p-channel, TG n-channel and bottom-plate reset,
# left to right. The top-plate reset sits apart, beside its track. Entries:
# weight, row height, then for each half the three devices and the input.
set rows {
    u   11.8  {MSU2 MSU1 MRB1 inp}  {MSU4 MSU3 MRB4 inn}
    x1  5.1   {MSA2 MSA1 MRB2 x1p}  {MSA4 MSA3 MRB5 x1n}
    x2  -1.6  {MSB2 MSB1 MRB3 x2p}  {MSB4 MSB3 MRB6 x2n}
}

# device columns and trunks of the P bank
array set bank_x {
    in   -47.0  vdd  -45.5  tgp  -43.5  tgn  -40.0  rb   -36.6
    refn -34.8  vss  -33.8  rt   -27.0  top  -24.6
}

# bottom-plate trunks from each row to its lane; the x1 row is at its lane
array set trunk_x {x1 -32.2  u -31.2  x2 -30.2}

# trunk of each net that leaves the banks for the bus
array set trunk_of {vdd vdd vss vss refn refn p1db tgp p1d tgn p2d rb p2 rt}

# A metal-2 run at height y from x to the trunk of net, and the via up to it.
proc land {net side x y} {
    set to $::bank_x($::trunk_of($net))
    wire m2 0.3 {*}[turn $side $x $y $to $y]
    via via2 {*}[turn $side $to $y]
    dict lappend ::reach "$net $side" [expr {$side * $y}]
}

foreach {w y p_row n_row} $rows {
    lassign $tg_w($w) wp wn
    foreach side {1 -1} entry [list $p_row $n_row] {
        lassign $entry tgp tgn rb input
        set orient [expr {$side > 0 ? 0 : 180}]
        foreach name [list $tgp $tgn $rb] key {tgp tgn rb} \
                type {pfet_01v8 nfet_01v8 nfet_01v8} width [list $wp $wn $reset_w] \
                gate_net {p1db p1d p2d} {
            set x $bank_x($key)
            mos $name $type {*}[turn $side $x $y] $width $length 1 \
                viagl 100 viagr 100 orient $orient
            set contact [expr {[string match p* $type] ? 0.32 : 0.275}]
            set top [expr {$y + $width / 2.0 + $contact}]
            set bottom_gate [expr {$y - $width / 2.0 - $contact}]

            # outer terminal above the centre, bottom plate below
            via via1 {*}[turn $side [expr {$x - 0.22}] [expr {$y + 0.3}]]
            via via1 {*}[turn $side [expr {$x + 0.22}] [expr {$y - 0.3}]]

            # gate up to its trunk over the column, the spare contact padded
            stack 1 3 {*}[turn $side $x [expr {$top + 0.05}]]
            dict lappend reach "$gate_net $side" [expr {$side * ($top + 0.05)}]
            rect m1 {*}[turn $side [expr {$x - 0.145}] [expr {$bottom_gate + 0.115}] \
                                   [expr {$x + 0.145}] [expr {$bottom_gate - 0.175}]]

            # guard ring to its supply
            if {$key eq "tgp"} {
                via via1 {*}[turn $side [expr {$x - 0.79}] [expr {$y - 0.85}]]
                land vdd $side [expr {$x - 0.79}] [expr {$y - 0.85}]
            } else {
                via via1 {*}[turn $side [expr {$x + 0.79}] [expr {$y - 0.85}]]
            }
        }

        # supply, input, reference and bottom-plate runs of the row
        wire m2 0.3 {*}[turn $side [expr {$bank_x(tgn) + 0.79}] [expr {$y - 0.85}] \
                                   [expr {$bank_x(rb) + 0.79}] [expr {$y - 0.85}]]
        land vss $side [expr {$bank_x(rb) + 0.79}] [expr {$y - 0.85}]
        wire m2 0.3 {*}[turn $side $bank_x(in) [expr {$y + 0.3}] \
                                   [expr {$bank_x(tgn) - 0.22}] [expr {$y + 0.3}]]
        text $input m2 {*}[turn $side [expr {$bank_x(in) + 0.2}] [expr {$y + 0.3}]]
        land refn $side [expr {$bank_x(rb) - 0.22}] [expr {$y + 0.3}]
        set strap [expr {$y - 0.3}]
        set to $trunk_x($w)
        wire m2 0.3 {*}[turn $side [expr {$bank_x(tgp) + 0.22}] $strap $to $strap]
        if {$strap != $lane_y($w)} {
            via via2 {*}[turn $side $to $strap]
            wire m3 0.4 {*}[turn $side $to $strap $to $lane_y($w)]
            via via2 {*}[turn $side $to $lane_y($w)]
        }

        # lane out to the farthest unit of the weight
        set far [expr {[tcl::mathfunc::max {*}[dict get $lane_end "$w $side"]] + 0.2}]
        wire m2 0.3 {*}[turn $side $to $lane_y($w) $far $lane_y($w)]
    }
}

# top-plate resets and the tracks
# The two resets are mirrored about the vertical axis, not turned, so that
# each gate leaves downward to the bus and neither passes over its own drain.
foreach side {1 -1} name {MRT1 MRT2} output {sump sumn} {
    set x [expr {$side * $bank_x(rt)}]
    set track [expr {$side * $track_y}]
    set y [expr {$track + 0.3}]
    mos $name nfet_01v8 $x $y $reset_w $length 1 viagl 100 viagr 100

    # reference on the outer column, the track on the inner one
    set outer [expr {$x - $side * 0.22}]
    set inner [expr {$x + $side * 0.22}]
    set to [expr {$side * $bank_x(refn)}]
    via via1 $outer [expr {$y + 0.3}]
    wire m2 0.3 $outer [expr {$y + 0.3}] $to [expr {$y + 0.3}]
    via via2 $to [expr {$y + 0.3}]
    dict lappend reach "refn $side" [expr {$y + 0.3}]
    set to [expr {$side * $bank_x(top)}]
    via via1 $inner $track
    wire m2 0.3 $inner $track $to $track
    stack 2 5 $to $track
    wire m5 1.6 {*}[turn $side -$track_from $track_y $track_to $track_y]
    text $output m5 [expr {$to - $side * 0.8}] $track

    # gate down to the p2 trunk, the upper contact padded
    set gate_y [expr {$y - $reset_w / 2.0 - 0.275 - 0.05}]
    stack 1 3 $x $gate_y
    dict lappend reach "p2 $side" $gate_y
    set upper [expr {$y + $reset_w / 2.0 + 0.275}]
    rect m1 [expr {$x - 0.145}] [expr {$upper - 0.115}] [expr {$x + 0.145}] [expr {$upper + 0.175}]

    # guard ring on the outer side
    set ring_x [expr {$x - $side * 0.79}]
    set to [expr {$side * $bank_x(vss)}]
    via via1 $ring_x [expr {$y - 0.85}]
    wire m2 0.3 $ring_x [expr {$y - 0.85}] $to [expr {$y - 0.85}]
    via via2 $to [expr {$y - 0.85}]
    dict lappend reach "vss $side" [expr {$y - 0.85}]
}

# ------------------------------------------------------------ control bus
# One metal-2 line a net below the array, joining the two banks. p2b and
# p2db are ports with no device here, so they are only stubs.
set bus {
    vss -21.4  vdd -22.8  refn -24.0  p2d -24.8  p1d -25.6  p1db -26.4  p2 -27.2
    p2b -28.0  p2db -28.8
}
foreach {net y} $bus {
    set width [expr {$net in {vss vdd} ? 1.0 : 0.4}]
    if {[info exists trunk_of($net)]} {
        set end [expr {0.3 - $bank_x($trunk_of($net))}]
    } else {
        set end [expr {$bank_x(in) + 3.0}]
    }
    wire m2 $width $bank_x(in) $y $end $y
    text $net m2 [expr {$bank_x(in) + 0.3}] $y
}

# trunks of both banks down to the bus
foreach {key ys} $reach {
    lassign $key net side
    set x [expr {$side * $bank_x($trunk_of($net))}]
    set y [dict get $bus $net]
    wire m3 [expr {$net in {vss vdd} ? 0.6 : 0.4}] $x $y $x [tcl::mathfunc::max {*}$ys]
    via via2 $x $y
}

# dummy ring down to vss, from under two of the bottom dummies
foreach x [list [expr {-1.5 * $cap_px}] [expr {1.5 * $cap_px}]] {
    set y [expr {[lindex $row_y 3] - 2.4}]
    wire m3 0.6 $x $y $x [dict get $bus vss]
    via via2 $x [dict get $bus vss]
}

# ------------------------------------------------------------ output
write_cell
