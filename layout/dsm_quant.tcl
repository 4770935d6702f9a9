# ============================================================
# dsm_quant.tcl -- quantizer layout, drawn flat
# ============================================================

# ------------------------------------------------------------ pitches
set slot_pitch  2.6    ;# device columns of the logic rows
set axis_offset 1.6    ;# first column from the cell axis
set lane        0.8    ;# metal-3 lanes of a column, either side of its centre
set track_pitch 0.8    ;# metal-2 tracks of the logic channel

# ------------------------------------------------------------ heights
set vdd_y    0.0       ;# logic p-channel ring bottoms, comparator top
set track_y  5.3       ;# lowest track
set vss_y   12.7       ;# logic n-channel ring tops

source [file join [file dirname [info script]] draw.tcl]
open_cell dsm_quant

# Half height of a transistor's guard ring, known before it is drawn, so
# that the rings of a row can share one supply line.
proc rise {type w} {
    return [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275) + 0.51}]
}

# A guard ring carries metal on a side only where a source is tied to it,
# which keeps lanes and drain columns clear of supply metal. The side rows
# cover half their length, because a full row meets the top or bottom row
# at the corner too closely. The outer side of a device in either half is
# the generator's left (viagl), the inner side its right (viagr).
proc sides {out in} {
    set keys {}
    if {$out in {vdd vss}} {
        lappend keys viagl 50
    }
    if {$in in {vdd vss}} {
        lappend keys viagr 50
    }
    return $keys
}

# ------------------------------------------------------------ logic rows
# Columns of the left half, from the axis outward, each a p-channel device
# below an n-channel one. Entries: name, model, W, L, outer, gate and inner
# net. The right half is the mirror image with the nets of the other side.
set slots {
    0 {MS5 pfet_01v8 3    0.15 xb  s    vdd}  {MS7 nfet_01v8 1.5  0.15 vss s    qb}
    1 {MS6 pfet_01v8 3    0.15 qb  q    xb}   {MS8 nfet_01v8 1    0.15 qb  q    vss}
    2 {MB1 pfet_01v8 3    0.15 bit qb   vdd}  {MB2 nfet_01v8 1.5  0.15 bit qb   vss}
    3 {}                                      {MV4 nfet_01v8 0.42 0.15 vss lk   s}
    4 {}                                      {MK2 nfet_01v8 1    0.15 ka  s    lkb}
    5 {}                                      {MK3 nfet_01v8 1    0.15 vss q    ka}
}
array set twin {
    MS5 MS1  MS7 MS3  MS6 MS2  MS8 MS4  MB1 MB3  MB2 MB4  MV4 MV8  MK2 MK4  MK3 MK5
}
array set other {s r  xb xa  q qb  qb q  bit bitb  ka kb}

# lock, on one side each: side, column, p-channel and n-channel entry
set lock {
    -1 3 {MK1 pfet_01v8 2    0.15 lkb qclk vdd}  {}
    -1 6 {MK7 pfet_01v8 0.42 0.5  lkb lk   vdd}  {MK6 nfet_01v8 0.42 0.3  lkb lk   vss}
     1 6 {MK8 pfet_01v8 1    0.15 lk  lkb  vdd}  {MK9 nfet_01v8 0.5  0.15 lk  lkb  vss}
}

set placed {}
foreach {k p n} $slots {
    foreach side {-1 1} {
        foreach row {p n} entry [list $p $n] {
            if {$entry eq ""} continue
            if {$side > 0} {
                lassign $entry name type w l out gate in
                set entry [list $twin($name) $type $w $l]
                foreach net [list $out $gate $in] {
                    lappend entry [expr {[info exists other($net)] ? $other($net) : $net}]
                }
            }
            lappend placed $side $k $row $entry
        }
    }
}
foreach {side k p n} $lock {
    foreach row {p n} entry [list $p $n] {
        if {$entry ne ""} {
            lappend placed $side $k $row $entry
        }
    }
}

# ------------------------------------------------------------ channel tracks
# Complementary nets (q and qb, lk and lkb) never lie side by side.
array set track_row {s 0 r 0 lk 1 q 2 lkb 3 qb 4}
array set local {sx 1 rx 1 xb 1 xa 1 ka 1 kb 1}

proc track_at {net} {
    return [expr {$::track_y + $::track_row($net) * $::track_pitch}]
}

# ------------------------------------------------------------ logic devices
# Each terminal that leaves its device does so on a lane of its column:
# sources on a supply go to their own ring, the nets of a series pair join
# their neighbour on metal 2, and the rest step sideways onto their lane
# before they run toward the channel, clear of the gate's via on the
# contact that faces it.
set edges {}
set tallest 0
foreach {side k row entry} $placed {
    lassign $entry name type w l out gate in
    set x [expr {$side * ($axis_offset + $k * $slot_pitch)}]
    set inward [expr {-$side}]
    set orient [expr {$side > 0 ? "h" : 0}]
    if {$row eq "p"} {
        set face 1
        set y [expr {$vdd_y + [rise $type $w]}]
        set supply viagb
        set tallest [expr {max($tallest, 2 * [rise $type $w])}]
    } else {
        set face -1
        set y [expr {$vss_y - [rise $type $w]}]
        set supply viagt
    }
    mos $name $type $x $y $w $l 1 {*}[sides $out $in] $supply 100 orient $orient
    lassign [ring $name] hx
    lappend edges $row [expr {$x - $hx}] [expr {$x + $hx}]
    set p [expr {$l + 0.29}]

    set gy [expr {[gate_y $name $face] + $face * 0.05}]
    via via1 $x $gy
    pad $name 0 [expr {-$face}]
    dict lappend lanes $x [list $row $gate $gy gate]

    foreach net [list $out $in] sense {-1 1} {
        set column_x [expr {$x + $sense * $inward * $p / 2}]
        if {$net in {vdd vss}} {
            rect m1 $column_x [expr {$y - 0.15}] [expr {$x + $sense * $inward * $hx}] [expr {$y + 0.15}]
        } elseif {[info exists local($net)]} {
            dict lappend links "$row $net" [list $column_x $y]
        } else {
            set lane_x [expr {$x + $sense * $inward * $lane}]
            via via1 $column_x $y 1
            rect m2 $column_x [expr {$y - 0.17}] $lane_x [expr {$y + 0.17}]
            via via2 $lane_x $y
            dict lappend lanes $lane_x [list $row $net $y column]
        }
    }
}

# series nets, between facing columns at the height of the shorter device
foreach {key ends} $links {
    lassign $key row
    lassign $ends first second
    set ys [list [lindex $first 1] [lindex $second 1]]
    set y [expr {$row eq "p" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
    foreach end [list $first $second] {
        via via1 [lindex $end 0] $y 1
    }
    wire m2 0.3 [lindex $first 0] $y [lindex $second 0] $y
}

# ------------------------------------------------------------ lanes
# A lane that both rows use for one net runs from one device to the other,
# with a via on its track if the net has one. Otherwise each row's lane
# runs into the channel as far as its net's track. The clock lane of MK1
# goes on down into the comparator further below.
proc lane_end {x use} {
    lassign $use row net y kind
    if {$kind eq "gate"} {
        via via2 $x $y
    }
}

foreach {x uses} $lanes {
    if {[llength $uses] == 2} {
        lassign $uses lower upper
        if {[lindex $lower 1] eq [lindex $upper 1]} {
            set net [lindex $lower 1]
            wire m3 0.3 $x [lindex $lower 2] $x [lindex $upper 2]
            lane_end $x $lower
            lane_end $x $upper
            if {[info exists track_row($net)]} {
                via via2 $x [track_at $net]
                dict lappend reach $net $x
            }
            continue
        }
    }
    foreach use $uses {
        lassign $use row net y kind
        if {[info exists track_row($net)]} {
            wire m3 0.3 $x $y $x [track_at $net]
            lane_end $x $use
            via via2 $x [track_at $net]
            dict lappend reach $net $x
        } else {
            dict set bottom $net $x $y
        }
    }
}

# ------------------------------------------------------------ logic supplies
# a line under the p-channel rings and one over the n-channel rings, and a
# well over the whole p-channel row
foreach row {p n} {
    set xs {}
    foreach {r left right} $edges {
        if {$r eq $row} {
            lappend xs $left $right
        }
    }
    set span($row) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}
lassign $span(p) left right
rect m1 $left [expr {$vdd_y - 0.115}] $right [expr {$vdd_y + 0.115}]
rect nwell [expr {$left - 0.2}] [expr {$vdd_y - 0.4}] [expr {$right + 0.2}] [expr {$vdd_y + $tallest + 0.4}]
lassign $span(n) left right
rect m1 $left [expr {$vss_y - 0.115}] $right [expr {$vss_y + 0.385}]

# ------------------------------------------------------------ comparator
# Each half is a column of the precharge MR1 (MR2) above the regeneration
# pair ML3 (ML4) and ML1 (ML2), which share their drain column (op, on) and
# their gate line. Beside it sit the set gate MV1 to MV3 (the reset gate
# MV5 to MV7) that the column drives, and the precharge MR3 (MR4); the input
# pair and the tail lie on the axis below.
set core_top [expr {$vdd_y - 0.6}]
array set core {
    MR1 {pfet_01v8 1    0.15 viagr 50 viagt 100}
    ML3 {pfet_01v8 2    0.15 viagr 50}
    ML1 {nfet_01v8 2    0.15 viagb 100}
    MV2 {pfet_01v8 3    0.15 viagt 100}
    MV1 {pfet_01v8 3    0.15 viagl 50 viagt 100}
    MV3 {nfet_01v8 0.42 0.15 viagl 50 viagb 100}
    MR3 {pfet_01v8 0.42 0.15 viagl 50}
}
array set core_twin {MR1 MR2 ML3 ML4 ML1 ML2 MV2 MV6 MV1 MV5 MV3 MV7 MR3 MR4}
set mr1_y [expr {$core_top - [rise pfet_01v8 1]}]
set ml3_y [expr {$mr1_y - [rise pfet_01v8 1] - 0.6 - [rise pfet_01v8 2]}]
set ml1_y [expr {$ml3_y - [rise pfet_01v8 2] - 1.6 - [rise nfet_01v8 2]}]
set mv2_y [expr {$ml3_y - [rise pfet_01v8 2] + [rise pfet_01v8 3]}]
set mr3_y [expr {$ml1_y - 0.8}]
set mv3_y [expr {$ml1_y + [rise nfet_01v8 2] - [rise nfet_01v8 0.42]}]
set gate_x [expr {$axis_offset + $slot_pitch}]
set mr3_x [expr {$axis_offset + 2 * $slot_pitch}]
set clock_x [expr {$axis_offset + 3 * $slot_pitch}]

# crossing heights in the gap between ML3 and ML1
set gap_y [expr {($ml3_y - [rise pfet_01v8 2] + $ml1_y + [rise nfet_01v8 2]) / 2.0}]
set upper [expr {$gap_y + 0.45}]
set lower [expr {$gap_y - 0.45}]

proc core_device {kind side x y} {
    set name [expr {$side < 0 ? $kind : $::core_twin($kind)}]
    lassign $::core($kind) type w l
    mos $name $type $x $y $w $l 1 {*}[lrange $::core($kind) 3 end] \
        orient [expr {$side > 0 ? "h" : 0}]
    return $name
}

foreach side {-1 1} source {dp dn} cross [list $upper $lower] set_net {s r} {
    set x [expr {$side * $axis_offset}]
    set inward [expr {-$side}]
    set mr1 [core_device MR1 $side $x $mr1_y]
    set ml3 [core_device ML3 $side $x $ml3_y]
    set ml1 [core_device ML1 $side $x $ml1_y]
    set outer [expr {$x - $inward * 0.22}]
    set inner [expr {$x + $inward * 0.22}]
    lassign [ring $ml3] hx

    # sources of MR1 and ML3 to their rings, and the rings to each other
    foreach y [list $mr1_y $ml3_y] {
        rect m1 $inner [expr {$y - 0.15}] [expr {$x + $inward * $hx}] [expr {$y + 0.15}]
    }
    set ring_x [expr {$x + $inward * $hx}]
    rect m1 [expr {$ring_x - 0.115}] $ml3_y [expr {$ring_x + 0.115}] $mr1_y
    pad $mr1 0 -1
    pad $ml3 0 1
    pad $ml1 0 -1

    # drain column, from MR1 down to ML1
    foreach y [list $mr1_y $ml3_y $ml1_y] {
        via via1 $outer $y 1
    }
    wire m2 0.26 $outer $mr1_y $outer $ml1_y

    # Gate line of ML3 and ML1, narrow where it runs beside the drain
    # column, and its stub toward the axis.
    wire m1 0.17 $x [gate_y $ml3 -1] $x [gate_y $ml1 1]
    set stub [expr {$x + $inward * 0.5}]
    set y [expr {$side < 0 ? $lower : $upper}]
    wire m1 0.23 $x $y $stub $y
    via via1 $stub $y

    # this side's drain across to the other side's gate stub, and out to
    # the gates of MV2 and MV3 (MV6 and MV7)
    set far [expr {-$x - $inward * 0.5}]
    set gx [expr {$side * $gate_x}]
    wire m2 0.3 $gx $cross $far $cross

    # source of ML1 onto a riser beside it
    set riser [expr {$x + $inward * 0.6}]
    via via1 $inner $ml1_y 1
    wire m2 0.28 $inner $ml1_y $riser $ml1_y
    via via2 $riser $ml1_y
    dict set risers $source $riser

    # set gate: MV2 over MV3, gates on the crossing, drains on a lane up to
    # the logic's track; MV1 beside MV2 on their series net
    set mv2 [core_device MV2 $side $gx $mv2_y]
    set mv3 [core_device MV3 $side $gx $mv3_y]
    lassign [ring $mv2] vhx vhy
    set gy [expr {[gate_y $mv2 -1] - 0.05}]
    via via1 $gx $gy
    wire m2 0.26 $gx $gy $gx $cross
    set gy [expr {[gate_y $mv3 1] + 0.05}]
    via via1 $gx $gy
    wire m2 0.26 $gx $gy $gx $cross
    pad $mv2 0 1
    pad $mv3 0 -1

    set up_x [expr {$gx + $inward * $lane}]
    foreach y [list $mv2_y $mv3_y] {
        set column [expr {$gx + $inward * 0.22}]
        via via1 $column $y 1
        wire m2 0.28 $column $y $up_x $y
        via via2 $up_x $y
    }
    wire m3 0.3 $up_x $mv3_y $up_x [track_at $set_net]
    via via2 $up_x [track_at $set_net]
    dict lappend reach $set_net $up_x

    # MV3 source to its ring, and the ring down onto the pair's
    lassign [ring $mv3] nhx nhy
    rect m1 [expr {$gx - $inward * 0.22}] [expr {$mv3_y - 0.15}] [expr {$gx - $inward * $nhx}] [expr {$mv3_y + 0.15}]
    rect m1 [expr {$gx - $nhx}] [expr {$ml1_y - [rise nfet_01v8 2] + 0.115}] \
            [expr {$gx + $nhx}] [expr {$mv3_y - $nhy + 0.115}]

    set mx [expr {$side * $mr3_x}]
    set mv1 [core_device MV1 $side $mx $mv2_y]
    set from [expr {$gx - $inward * 0.22}]
    set to [expr {$mx + $inward * 0.22}]
    via via1 $from $mv2_y 1
    via via1 $to $mv2_y 1
    wire m2 0.3 $from $mv2_y $to $mv2_y
    rect m1 [expr {$mx - $inward * 0.22}] [expr {$mv2_y - 0.15}] [expr {$mx - $inward * $vhx}] [expr {$mv2_y + 0.15}]
    pad $mv1 0 -1

    # MV1's gate, on the free lane of the buffer's column up to lk
    set gy [expr {[gate_y $mv1 1] + 0.05}]
    set lk_x [expr {$mx + $inward * $lane}]
    via via1 $mx $gy
    wire m2 0.3 $mx $gy $lk_x $gy
    via via2 $lk_x $gy
    wire m3 0.3 $lk_x $gy $lk_x [track_at lk]
    via via2 $lk_x [track_at lk]
    dict lappend reach lk $lk_x

    # MV1 and MV2 ring tops onto the logic's supply line
    foreach center [list $mx $gx] {
        rect m1 [expr {$center - 0.5}] [expr {$mv2_y + $vhy - 0.115}] [expr {$center + 0.5}] [expr {$vdd_y + 0.115}]
    }

    # MR3 (MR4) under MV1, in a well of its own fed from the logic's line
    set mr3 [core_device MR3 $side $mx $mr3_y]
    lassign [ring $mr3] mhx
    set edge [expr {$mx - $inward * $mhx}]
    rect m1 [expr {$mx - $inward * 0.22}] [expr {$mr3_y - 0.15}] $edge [expr {$mr3_y + 0.15}]
    rect m1 [expr {$edge - 0.115}] $mr3_y [expr {$edge + 0.115}] $mv2_y
    set column [expr {$mx + $inward * 0.22}]
    stack 1 3 $column $mr3_y
    wire m3 0.3 $riser $mr3_y $column $mr3_y
    pad $mr3 0 -1

    # precharge gate onto the clock
    set gy [expr {[gate_y $mr3 1] + 0.05}]
    via via1 $mx $gy
    wire m2 0.3 $mx $gy [expr {$side * $clock_x}] $gy
    via via2 [expr {$side * $clock_x}] $gy
}

# well over the p-channel devices of the comparator, joining the logic's
rect nwell [expr {-$mr3_x - 1.2}] [expr {$mv2_y - [rise pfet_01v8 3] - 0.4}] \
           [expr {$mr3_x + 1.2}] [expr {$vdd_y - 0.3}]

# MR1 and MR2 ring tops onto the logic's supply line
lassign [ring MR1] hx hy
rect m1 [expr {-$axis_offset - $hx}] [expr {$mr1_y + $hy - 0.115}] \
        [expr {$axis_offset + $hx}] [expr {$vdd_y + 0.115}]

# clock: MR1 and MR2 at the top, then the side lines
set clock_top [expr {[gate_y MR1 1] + 0.05}]
foreach x [list -$axis_offset $axis_offset] {
    via via1 $x $clock_top
}
wire m2 0.3 -$clock_x $clock_top $clock_x $clock_top
set mk1_gate [dict get $bottom qclk -$clock_x]
via via2 -$clock_x $mk1_gate

# ------------------------------------------------------------ input pair
# MI1 (A, gate sump, drain dp) and MI2 (B, gate sumn, drain dn) in pairs of
# fingers that share a drain, in ABBA order, so that both centroids lie on
# the axis and dp and dn each have one drain column a side. The end fingers
# are dummies on tail.
set order {d    A    A  B    B  B    B  A    A  d}
set nets  {tail tail dp tail dn tail dn tail dp tail tail}
set pair_y [expr {$ml1_y - [rise nfet_01v8 2] - 0.6 - [rise nfet_01v8 2]}]
mos MI12 nfet_01v8 0 $pair_y 2 0.5 [llength $order] viagt 100 viagb 100
set outer [list [col MI12 2] [col MI12 8]]
straps MI12 $nets {dp 0.6 tail 0 dn -0.6} [dict create dn $outer]
set sump_y [gate_strap MI12 [lsearch -all $order A] 1]
set sumn_y [gate_strap MI12 [lsearch -all $order B] -1 [finger MI12 1] [finger MI12 8]]
dummy MI12 left 1
dummy MI12 right 1

# ring top onto the rings of ML1 and ML2
lassign [ring MI12] hx hy
lassign [ring ML1] hx1 hy1
rect m1 -$hx [expr {$pair_y + $hy - 0.115}] $hx [expr {$ml1_y - $hy1 + 0.115}]

# dp and dn risers. Both run down to the lower strap, so that each crosses
# the other's strap and the two carry equal metal.
foreach net {dp dn} dy {0.6 -0.6} {
    set x [dict get $risers $net]
    via via2 $x [expr {$pair_y + $dy}]
    wire m3 0.3 $x [expr {$pair_y - 0.6}] $x $ml1_y
}

# comparator ground, up the axis to the logic's line
stack 1 3 0 [expr {$ml1_y - $hy1}]
wire m3 0.3 0 [expr {$ml1_y - $hy1}] 0 $vss_y
stack 1 3 0 $vss_y

# ------------------------------------------------------------ tail
set tail_y [expr {$pair_y - $hy - 0.6 - [rise nfet_01v8 1.5]}]
mos MT1 nfet_01v8 0 $tail_y 1.5 0.7 1 viagr 50 viagt 100
lassign [ring MT1] hx_tail hy_tail
rect m1 -1.0 [expr {$tail_y + $hy_tail - 0.115}] 1.0 [expr {$pair_y - $hy + 0.115}]
rect m1 [col MT1 1] [expr {$tail_y - 0.15}] $hx_tail [expr {$tail_y + 0.15}]
pad MT1 0 1

# drain up the axis to the pair's tail strap
via via1 [col MT1 0] $tail_y 1
wire m2 0.28 [col MT1 0] $tail_y 0 $tail_y
via via2 0 $tail_y
wire m3 0.3 0 $tail_y 0 $pair_y
via via2 0 $pair_y

# clock along the bottom and up both sides
set clock_bottom [expr {[gate_y MT1 -1] - 0.05}]
via via1 0 $clock_bottom
wire m2 0.3 -$clock_x $clock_bottom $clock_x $clock_bottom
foreach x [list -$clock_x $clock_x] {
    via via2 $x $clock_bottom
    via via2 $x $clock_top
    wire m3 0.3 $x $clock_bottom $x [expr {$x < 0 ? $mk1_gate : $clock_top}]
}

# ------------------------------------------------------------ tracks
foreach {net xs} $reach {
    set y [track_at $net]
    wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# ------------------------------------------------------------ labels
set bit_x [expr {$axis_offset + 2 * $slot_pitch + $lane}]
set mid_y [expr {$track_y + 2.5 * $track_pitch}]
text vdd  m1 0 $vdd_y
text vss  m1 0 [expr {$vss_y + 0.135}]
text qclk m2 0 $clock_top
text sump m2 [finger MI12 1] $sump_y
text sumn m2 [finger MI12 1] $sumn_y
text bit  m3 -$bit_x $mid_y
text bitb m3 $bit_x $mid_y

# ------------------------------------------------------------ output
write_cell
