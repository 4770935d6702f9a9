# ============================================================
# dsm_int1.tcl -- first integrator layout, drawn flat
# ============================================================

# ------------------------------------------------------------ sizes
# Schematic sizes, W and L in um (W is the total over nf fingers).
array set size {
    MP1  {100   1    10}   MP3  {192  4   12}   MN1  {24   10  3}
    MP4  {32    4    2}    MP5  {6    1   1}    MN3  {9.4  10  1}
    MN4  {40    0.5  8}    MP10 {32   1   8}    MS_n {0.42 0.15 1}
    MS_p {0.84  0.15 1}    TGL_n {6   0.15 1}   TGL_p {12  0.35 1}
    TG_n {2     0.15 1}    TG_p {4    0.15 1}   SWN  {1    0.3 1}
    SEL_n {1    0.15 1}    SEL_p {1   0.15 1}   SEL_p2 {2  0.15 1}
}
array set passive {
    RL  {0.35 1000}   RZ  {1.41 8.5}   RB  {0.5 4}
    CU  {12.9 12.9}   CC  {23.4 23.4}  CF  {7 7}
}

# ------------------------------------------------------------ pitches
set cap_px   16.0     ;# capacitor array, columns
set cap_py   18.0     ;# capacitor array, rows
set rl_segments 20    ;# straight pieces of each 1 Mohm load

source [file join [file dirname [info script]] draw.tcl]
open_cell dsm_int1

# ------------------------------------------------------------ capacitor array
# Cs1 (C) and Ci1 (I) units of the P and N halves. Each of the four groups has
# its centroid at the array centre. A ring of dummies surrounds the nine by three
# core, and the centre slot is a dummy too.
set order {
    d  d  d  d  d  d  d  d  d  d  d
    d  Ip In In Cp Ip Cn In In Ip d
    d  In Ip Cn Ip d  Ip Cp Ip In d
    d  Ip In In Cp Ip Cn In In Ip d
    d  d  d  d  d  d  d  d  d  d  d
}
array set top_net    {Cp tp  Cn tn  Ip vgp In vgn}
array set bottom_net {Cp bp  Cn bn  Ip x1p In x1n}
lassign $passive(CU) cw cl

# m5 line over each core row, by net. The Cs lines of the two halves sit in
# the middle and end at their last unit, so the P and N lines run side by
# side for as short a length as the order allows.
array set line_y {vgp 5.05 tp 1.85 tn -1.85 vgn -5.05}

# bottom-plate lanes, measured from the row edge into the gap
array set lane_at {bp 0.8 x1p 1.6 bn 0.8 x1n 1.6}

set index 0
foreach unit $order {
    set column [expr {$index % 11}]
    set row    [expr {4 - $index / 11}]
    set x [expr {($column - 5) * $cap_px}]
    set y [expr {($row - 2) * $cap_py}]
    incr index
    device cu$index sky130_fd_pr__cap_mim_m3_1 $x $y w $cw l $cl ccov +80
    if {$unit eq "d"} {
        # dummy: top plate shorted to its own bottom contact
        rect m4 [expr {$x + 2.9}] [expr {$y - 2}] [expr {$x + 7.0}] [expr {$y + 2}]
        continue
    }

    # top plate up to its line, beside the plate contact (a via4 may not sit on it)
    set net $top_net($unit)
    rect m4 [expr {$x + 2.9}] [expr {$y - 6.2}] [expr {$x + 4.9}] [expr {$y + 6.2}]
    via via4 [expr {$x + 4.2}] [expr {$y + $line_y($net)}]
    dict lappend reach_x "$row $net" [expr {$x + 4.2}]

    # bottom plate down (P) or up (N) into the gap, on metal 3 to its lane
    set net $bottom_net($unit)
    set side [expr {[string index $unit 1] eq "p" ? -1 : 1}]
    set edge [expr {$y + $side * 6.65}]
    set at [expr {$edge + $side * $lane_at($net)}]
    set tx [expr {$x + ($net in {bp bn} ? -3.0 : 3.0)}]
    wire m3 0.6 $tx $edge $tx $at
    via via2 $tx $at
    dict lappend reach_x "$row $net" $tx
}

# lines, lanes and trunks
# The input side of each half leaves on its own side (P on the left), and
# each output on the side of the second stage that drives it, which is the
# other one.
array set trunk_x {x1p 89.5 bp -91.0 tp -93.5 vgp -97.0 x1n -89.5 bn 91.0 tn 93.5 vgn 97.0}
proc far {row net} {
    set xs [dict get $::reach_x "$row $net"]
    return [expr {$::trunk_x($net) < 0 ? [tcl::mathfunc::max {*}$xs] + 0.8 : [tcl::mathfunc::min {*}$xs] - 0.8}]
}
foreach row {1 2 3} {
    set y [expr {($row - 2) * $cap_py}]
    foreach net {tp vgp tn vgn} {
        wire m5 1.6 $trunk_x($net) [expr {$y + $line_y($net)}] [far $row $net] [expr {$y + $line_y($net)}]
    }
    foreach net {bp x1p bn x1n} side {-1 -1 1 1} {
        set x $trunk_x($net)
        set at [expr {$y + $side * (6.65 + $lane_at($net))}]
        wire m2 0.5 $x $at [far $row $net] $at
        via via2 $x $at
    }
    foreach net {tp tn} {
        stack 4 5 $trunk_x($net) [expr {$y + $line_y($net)}]
    }
}

# The centre dummy has no DC path of its own, so it is tied to the ring
# above by a metal-4 line in the column gap beside it.
rect m4 6.9 -1.0 8.2 1.0
rect m4 7.8 -1.0 8.2 37.0
rect m4 6.9 35.0 8.2 37.0

# ring dummies joined on metal 3
for {set column 0} {$column < 10} {incr column} {
    foreach row {0 4} {
        set x [expr {($column - 5) * $cap_px}]
        set y [expr {($row - 2) * $cap_py}]
        rect m3 [expr {$x + 7}] [expr {$y - 1}] [expr {$x + $cap_px - 7}] [expr {$y + 1}]
    }
}
for {set row 0} {$row < 4} {incr row} {
    foreach column {0 10} {
        set x [expr {($column - 5) * $cap_px}]
        set y [expr {($row - 2) * $cap_py}]
        rect m3 [expr {$x - 1}] [expr {$y + 6}] [expr {$x + 1}] [expr {$y + $cap_py - 6}]
    }
}

# ------------------------------------------------------------ switches
# One column beside each array edge, the P side on the left. Each switch
# reaches its array net to the right of it (left column) and its other nets
# on vertical lines outside it. Entries: name, size, model, height, array
# terminal, outer terminal, gate.
set columns {
    -1 {
        stp1  SWN   nfet_01v8      38.0  tp   refn p1
        stp2  SWN   nfet_01v8      33.5  tp   vgp  p2
        rsp   SWN   nfet_01v8      29.0  vgp  refn rst
        sipn  TGL_n nfet_01v8_lvt  22.0  bp   inp  p1d
        sipp  TGL_p pfet_01v8_lvt  9.5   bp   inp  p1db
        srppn TG_n  nfet_01v8      -2.0  bp   refp dacp
        srppp TG_p  pfet_01v8      -8.5  bp   refp dacpb
        srpnn TG_n  nfet_01v8      -15.0 bp   refn dacn
        srpnp TG_p  pfet_01v8      -21.5 bp   refn dacnb
    }
    1 {
        stn1  SWN   nfet_01v8      38.0  tn   refn p1
        stn2  SWN   nfet_01v8      33.5  tn   vgn  p2
        rsn   SWN   nfet_01v8      29.0  vgn  refn rst
        sinn  TGL_n nfet_01v8_lvt  22.0  bn   inn  p1d
        sinp  TGL_p pfet_01v8_lvt  9.5   bn   inn  p1db
        srnnn TG_n  nfet_01v8      -2.0  bn   refn dacp
        srnnp TG_p  pfet_01v8      -8.5  bn   refn dacpb
        srnpn TG_n  nfet_01v8      -15.0 bn   refp dacn
        srnpp TG_p  pfet_01v8      -21.5 bn   refp dacnb
    }
}

# where each net is met, left side (the right side is mirrored), and on what
array set landing {
    bp   {-91.0 m3}  tp  {-93.5 m4}  vgp  {-97.0 m5}
    bn   {-91.0 m3}  tn  {-93.5 m4}  vgn  {-97.0 m5}
    refn {-105.0 m3} refp {-106.0 m3}
    p1   {-107.5 m3} p2  {-108.3 m3}  rst  {-109.1 m3} p1d   {-109.9 m3} p1db {-110.7 m3}
    dacp {-111.5 m3} dacpb {-112.3 m3} dacn {-113.1 m3} dacnb {-113.9 m3}
    vdd  {-116.0 m3} vss {-118.5 m3}  inp  {-120.0 m2} inn   {-120.0 m2}
}
set column_x 102.0

# A metal-2 run from (x, y) to the net's landing on this side, and the vias up to it.
proc land {net side x y} {
    lassign $::landing($net) at layer
    set at [expr {-$side * $at}]
    wire m2 0.3 $x $y $at $y
    stack 2 [string index $layer 1] $at $y
    dict lappend ::met "$net $side" $y
}

foreach {side entries} $columns {
    foreach {name key type y toward outer gate} $entries {
        lassign $size($key) W L
        set x [expr {$side * $column_x}]
        mos $name $type $x $y $W $L 1 viagl 100 viagr 100
        set p [expr {$L + 0.29}]
        set inner [expr {$x - $side * $p / 2}]
        set outside [expr {$x + $side * $p / 2}]
        # The two columns are too close for vias side by side, so the array
        # terminal is taken below the middle and the outer one above it.
        via via1 $inner [expr {$y - 0.25}]
        land $toward $side $inner [expr {$y - 0.25}]
        via via1 $outside [expr {$y + 0.25}]
        land $outer $side $outside [expr {$y + 0.25}]
        set gy [expr {[gate_y $name 1] + 0.05}]
        via via1 $x $gy
        land $gate $side $x $gy
        pad $name 0 -1
        lassign [ring $name] hx
        set ry [expr {$y - $W / 2.0 - 0.1}]
        via via1 [expr {$x + $side * $hx}] $ry
        land [expr {[string match p* $type] ? "vdd" : "vss"}] $side [expr {$x + $side * $hx}] $ry
    }
}

# ------------------------------------------------------------ first stage
# input pair
# Two rows of A (MP1, gate vgp, drain trimn) and B (MP2, gate vgn, drain
# trimp) fingers in ABBA order, the second row mirrored, so that both
# centroids lie at the pair centre. The end fingers are dummies.
lassign $size(MP1) W L nf
set w [expr {$W / $nf}]
set pair_rows {
    pa -57 {A B B A A B B A A B} {trimn trimn tail trimp tail trimn tail trimp tail trimn tail trimp trimp}
    pb -71 {B A A B B A A B B A} {trimp trimp tail trimn tail trimp tail trimn tail trimp tail trimn trimn}
}
array set pair_x {vgp -9.6 trimn -10.4 tail 11.2 trimp 10.4 vgn 9.6}
set tail_x [list -$pair_x(tail) $pair_x(tail)]
foreach {name y order nets} $pair_rows {
    mos $name pfet_01v8_lvt 0 $y $w $L [expr {$nf + 2}] viagl 100 viagr 100
    straps $name $nets {trimn 3 tail 0 trimp -3} \
        [dict create trimn $pair_x(trimn) trimp $pair_x(trimp) tail $tail_x]
    gate_strap $name [lmap k [lsearch -all $order A] {expr {$k + 1}}] 1 $pair_x(vgp)
    gate_strap $name [lmap k [lsearch -all $order B] {expr {$k + 1}}] -1 $pair_x(vgn)
    dummy $name left 1
    dummy $name right 1
}

# tail source
lassign $size(MP3) W L nf
mos MP3 pfet_01v8 0 -90 [expr {$W / $nf}] $L $nf viagl 100 viagr 100
set nets {}
for {set j 0} {$j <= $nf} {incr j} {
    lappend nets [expr {$j % 2 ? "tail" : "vdd"}]
}
straps MP3 $nets {tail 4 vdd -4} {vdd {-30 30}}
gates MP3 0 [expr {$nf - 1}] 1
lassign [ring MP3] hx
via via1 -$hx -94
via via1 $hx -94

# pair wells to vdd
# The bodies sit on vdd, so the pair rings' metal-1 sides run on down to a
# contact on the tail source's ring, whose top side is local interconnect alone.
lassign [ring pa] hx
set bottom [expr {[par MP3 y] + [lindex [ring MP3] 1]}]
foreach x [list -$hx $hx] {
    wire m1 0.23 $x [par pa y] $x $bottom
    via viali $x $bottom
}

# CM sense pairs and their sources
# MP5/MP6 on the left and MP9/MP8 on the right, each pair with dummies at
# its ends and a well of its own (cms1, cms2) tied to its common source.
lassign $size(MP5) W L nf
lassign $size(MP4) W4 L4 nf4
foreach side {-1 1} cell {cm1 cm2} source {MP4 MP7} well {cms1 cms2} \
        nets {{cmx cmx cms1 cmd cmd} {cmd cmd cms2 cmx cmx}} top {1 2} bottom {2 1} {
    set x [expr {$side * 17}]
    mos $cell pfet_01v8_lvt $x -64 $W $L [expr {2 * $nf + 2}] viagl 100 viagr 100
    straps $cell $nets [list cmx 1.5 $well 0 cmd -1.5]
    gate_strap $cell $top 1
    gate_strap $cell $bottom -1
    dummy $cell left 1
    dummy $cell right 1
    lassign [ring $cell] hx
    via via1 [expr {$x + $side * $hx}] -64

    set x [expr {$side * 29}]
    mos $source pfet_01v8 $x -64 [expr {$W4 / $nf4}] $L4 $nf4 viagl 100 viagr 100
    lassign [ring $source] hx
    straps $source [list vdd $well vdd] {vdd -4} [dict create vdd [list [expr {$x - $hx}] [expr {$x + $hx}]]]
    strap $source 1 -64 [expr {$side * 17}]
    gates $source 0 1 -1
    via via1 [expr {$x - $hx}] -68
    via via1 [expr {$x + $hx}] -68
}

# loads
# MN1 and MN2 interdigitated (A B B A A B) between dummies, common source vss.
lassign $size(MN1) W L nf
mos MN12 nfet_01v8 0 -110 [expr {$W / $nf}] $L [expr {2 * $nf + 2}] viagl 100 viagr 100
straps MN12 {trimn trimn vss trimp vss trimn vss trimp trimp} {trimn 2 vss 0 trimp -2} \
    [dict create trimn $pair_x(trimn) trimp $pair_x(trimp) vss {-43 43}]
gates MN12 1 [expr {2 * $nf}] 1
dummy MN12 left -1
dummy MN12 right -1
lassign [ring MN12] hx
via via1 -$hx -110
via via1 $hx -110

# diodes
# MN3 (cmd) and MN6 (cmx) side by side between dummies, common source vss.
lassign $size(MN3) W L nf
mos MN36 nfet_01v8 0 -126 $W $L 4 viagl 100 viagr 100
straps MN36 {cmd cmd vss cmx cmx} {cmd 2 vss 0 cmx -2} {cmd 15.7 cmx -19.6 vss {-43 43}}
set y [gate_strap MN36 1 1 -5.1]
wire m3 0.4 -5.1 $y -5.1 -124
stack 2 3 -5.1 $y
stack 2 3 -5.1 -124
set y [gate_strap MN36 2 -1 5.1]
wire m3 0.4 5.1 $y 5.1 -128
stack 2 3 5.1 $y
stack 2 3 5.1 -128
dummy MN36 left 1
dummy MN36 right -1
lassign [ring MN36] hx
via via1 -$hx -126
via via1 $hx -126

# CM pair drains down to the diodes
foreach x {-15.7 15.7} y0 {-65.5 -65.5} {
    wire m3 0.4 $x $y0 $x -124
    stack 2 3 $x $y0
    stack 2 3 $x -124
}
foreach x {-19.6 19.6} y0 {-62.5 -62.5} {
    wire m3 0.4 $x $y0 $x -128
    stack 2 3 $x $y0
    stack 2 3 $x -128
}

# pair nets down the sides of the pair, at the heights they are strapped
set y_gate_a [expr {-57 + 5.37}]
set y_gate_b [expr {-71 + 5.37}]
foreach {net x ys} [list \
        vgp   $pair_x(vgp)   [list $y_gate_a $y_gate_b] \
        vgn   $pair_x(vgn)   [list [expr {-57 - 5.37}] [expr {-71 - 5.37}]] \
        trimn $pair_x(trimn) {-54 -68 -108} \
        trimp $pair_x(trimp) {-60 -74 -112} \
        tail  -$pair_x(tail) {-57 -71 -86} \
        tail  $pair_x(tail)  {-57 -71 -86}] {
    foreach y $ys {
        stack 2 3 $x $y
    }
    wire m3 0.5 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# first-stage CM loop break
lassign $passive(RB) bw bl
device RB1 sky130_fd_pr__res_generic_m1 -15.0 -101.5 w $bw l $bl
rect m1 -15.25 -105.84 -14.75 -103.6
via via1 -15.0 -99.1
wire m2 0.3 -15.0 -99.1 -15.7 -99.1
stack 2 3 -15.7 -99.1

# tail bias from the sources of the CM pairs
foreach side {-1 1} {
    via via1 [expr {$side * 24}] -81.68
    wire m2 0.3 [expr {$side * 24}] -81.68 [expr {$side * 29}] -81.68 [expr {$side * 29}] -72.37
    via via1 [expr {$side * 29}] -72.37
}

# CM sense gates: trimn and trimp in, v1cm across under the pair
foreach net {trimn trimp} cell {cm1 cm2} k {1 2} {
    set y [expr {-64 + 3 + 0.37}]
    wire m2 0.3 $pair_x($net) $y [finger $cell $k] $y
    stack 2 3 $pair_x($net) $y
}
set y [expr {-64 - 3 - 0.37}]
wire m2 0.3 [finger cm1 2] $y [finger cm2 1] $y

# 1 Mohm loads
# RL1 (trimn) on the left and RL2 (trimp) on the right, each of straight
# pieces joined in series on metal 1, with a dummy piece at each end of the
# block. Both ends of each load are at the top.
lassign $passive(RL) rw rl
set pieces [expr {2 * $rl_segments + 2}]
set piece_l [expr {$rl / $rl_segments}]
set rl_y -166
device RL sky130_fd_pr__res_high_po_0p35 0 $rl_y w $rw l $piece_l nx $pieces viagl 100 viagr 100
proc piece_x {k} {
    return [expr {($k - ($::pieces - 1) / 2.0) * 0.83}]
}
proc piece_end {k side} {
    return [expr {$::rl_y + $side * ($::piece_l / 2.0 + 1.0)}]
}
for {set k 0} {$k < $pieces - 1} {incr k} {
    if {$k == $rl_segments} continue
    set side [expr {$k % 2 ? -1 : 1}]
    set y [piece_end $k $side]
    rect m1 [expr {[piece_x $k] - 0.125}] [expr {$y - 0.5}] [expr {[piece_x [expr {$k + 1}]] + 0.125}] [expr {$y + 0.5}]
}
set hx [expr {($pieces * 0.83 + 0.65) / 2.0}]
foreach k [list 0 [expr {$pieces - 1}]] sign {-1 1} {
    foreach side {1 -1} {
        set y [piece_end $k $side]
        rect m1 [expr {$sign * $hx}] [expr {$y - 0.5}] [piece_x $k] [expr {$y + 0.5}]
    }
}
foreach k [list $rl_segments [expr {$rl_segments + 1}]] net {trimn trimp} strap_y {-108 -112} {
    set x [piece_x $k]
    set y [piece_end $k 1]
    wire m1 0.26 $x $y $x -136
    via via1 $x -136
    wire m2 0.3 $x -136 $pair_x($net) -136
    stack 2 3 $pair_x($net) -136
    wire m3 0.4 $pair_x($net) -136 $pair_x($net) $strap_y
}

# first-stage reset across the loads
lassign $size(SWN) W L
mos rs1 nfet_01v8 0 -101.5 $W $L 1
via via1 [col rs1 0] -101.5
via via1 [col rs1 1] -101.5
pad rs1 0 1
set y [expr {[gate_y rs1 -1] - 0.05}]
stack 1 4 0 $y
wire m4 0.4 0 $y 0 -103.5

# ------------------------------------------------------------ second stage
# Mirrored about the cell axis: MN4, MP10, RZ1, CC1 and RB2 make x1p on the
# right from trimp; MN5, MP11, RZ2, CC2 and RB3 make x1n on the left.
lassign $size(MN4) W4 L4 nf4
lassign $size(MP10) W10 L10 nf10
lassign $passive(RZ) zw zl
lassign $passive(CC) ccw ccl
foreach side {1 -1} n {MN4 MN5} p {MP10 MP11} rz {RZ1 RZ2} cc {CC1 CC2} rb {RB2 RB3} \
        drive {trimp trimn} d2 {d2p d2n} z {zp zn} out {x1p x1n} {
    set orient [expr {$side > 0 ? 0 : "h"}]

    # output transistors
    set x [expr {$side * 48}]
    mos $n nfet_01v8_lvt $x -110 [expr {$W4 / $nf4}] $L4 $nf4 viagl 100 viagr 100
    set nets [lmap j [count [expr {$nf4 + 1}]] {expr {$j % 2 ? $d2 : "vss"}}]
    straps $n $nets [list $d2 1.2 vss -1.2] [dict create $d2 [expr {$side * 61}] vss [expr {$side * 43}]]
    set y [gate_strap $n [count $nf4] 1]
    wire m2 0.3 $x $y $x -101.5
    lassign [ring $n] hx
    via via1 [expr {$x - $side * $hx}] -111.2

    set x [expr {$side * 40}]
    mos $p pfet_01v8 $x -90 [expr {$W10 / $nf10}] $L10 $nf10 viagl 100 viagr 100
    set nets [lmap j [count [expr {$nf10 + 1}]] {expr {$j % 2 ? $d2 : "vdd"}}]
    straps $p $nets [list $d2 1 vdd -1] [dict create $d2 [expr {$side * 61}] vdd [expr {$side * 30}]]
    gate_strap $p [count $nf10] 1 [expr {$side * 122.3}]
    lassign [ring $p] hx
    via via1 [expr {$x - $side * $hx}] -91

    # first-stage output in, beside the reset switch
    wire m2 0.3 [col rs1 [expr {$side > 0}]] -101.5 [expr {$side * 56}] -101.5
    stack 2 3 $pair_x($drive) -101.5

    # output node outside the transistors, onto the capacitor plates
    set x [expr {$side * 61}]
    wire m3 0.4 $x -108.8 $x -89
    stack 2 3 $x -108.8
    stack 2 3 $x -89

    # Miller capacitors, two units a side stacked upward from the output
    # node, tops (z) and bottoms (d2) joined across the gap between them
    set cx [expr {$side * 75}]
    set plate [expr {$ccw / 2.0 + 0.93}]
    set pitch [expr {$ccl + 3.6}]
    set y0 -89
    foreach unit {B A} k {0 1} {
        device $cc$unit sky130_fd_pr__cap_mim_m3_1 $cx [expr {$y0 + $k * $pitch}] w $ccw l $ccl orient $orient
    }
    set gap [expr {$y0 + $ccl / 2.0 + 1.8}]
    rect m4 [expr {$cx - $side * 7}] [expr {$gap - 2.3}] [expr {$cx - $side * 3}] [expr {$gap + 2.3}]
    rect m3 [expr {$cx + $side * 3}] [expr {$gap - 2.0}] [expr {$cx + $side * 7}] [expr {$gap + 2.0}]
    wire m3 1.0 $x -89 [expr {$cx - $side * ($plate - 0.6)}] -89

    # zero resistor between the first-stage output and the capacitor tops
    set x [expr {$side * 56}]
    set y [expr {-101.5 + $zl / 2.0 + 1.0}]
    device $rz sky130_fd_pr__res_high_po_1p41 $x $y w $zw l $zl
    via via1 $x -101.5
    set y [expr {$y + $zl / 2.0 + 1.0}]
    stack 1 4 $x $y
    wire m4 0.4 $x $y [expr {$cx - $side * ($ccw / 2.0 + 0.3)}] $y

    # output loop-break resistor, d2 above and the output below
    set x [expr {$side * 64}]
    device $rb sky130_fd_pr__res_generic_m1 $x -105 w $bw l $bl
    stack 1 3 $x -102.75
    wire m3 0.4 $x -102.75 [expr {$side * 61}] -102.75
    stack 1 3 $x -107.25
    wire m3 0.4 $x -107.25 [expr {$side * 89.5}] -107.25
}

# ------------------------------------------------------------ control bus
# One metal-2 track a net above the array. Switches reach it from below,
# the top row from above. The CMFB control track runs between the two outputs,
# so that each couples into it alike; beside x1p alone it turned differential
# swing into common mode.
set bus {
    vss 47.5 vdd 49.5 refn 51.0 refp 51.8 p1 52.6 p2 53.4 rst 54.2 p1d 55.0
    p1db 55.8 dacp 56.6 dacpb 57.4 dacn 58.2 dacnb 59.0 p1b 59.8 p2b 60.6
    p2d 61.4 p2db 62.2 bit 63.0 bitb 63.8 rstb 64.6 vcm 65.4 pb 66.2
    x1p 67.0 cmc 67.8 x1n 68.6
}
set bus_x 124.0
foreach {net y} $bus {
    wire m2 [expr {$net in {vss vdd} ? 1.5 : 0.4}] -$bus_x $y $bus_x $y
}

# ------------------------------------------------------------ top row
# DAC select gates, the CMFB switches of each output (mirrored about the
# cell axis) and the output reset, single fingers in a row with n and p
# devices alternating. Entries: name, size, model, left column net, gate,
# right column net.
set row_y 80.0
set top_row {
    -85.0 {
        sMN7 SEL_n nfet_01v8 rstb rst vss       sMP7 SEL_p2 pfet_01v8 rstb rst vdd
        sMN1 SEL_n nfet_01v8 dacpb p2d mid1     sMP1 SEL_p pfet_01v8 dacpb p2d vdd
        sMN2 SEL_n nfet_01v8 mid1 bit vss       sMP2 SEL_p pfet_01v8 dacpb bit vdd
        sMN3 SEL_n nfet_01v8 dacp dacpb vss     sMP3 SEL_p2 pfet_01v8 dacp dacpb vdd
        sMN4 SEL_n nfet_01v8 dacnb p2d mid2     sMP4 SEL_p pfet_01v8 dacnb p2d vdd
        sMN5 SEL_n nfet_01v8 mid2 bitb vss      sMP5 SEL_p pfet_01v8 dacnb bitb vdd
        sMN6 SEL_n nfet_01v8 dacn dacnb vss     sMP6 SEL_p2 pfet_01v8 dacn dacnb vdd
    }
    -25.5 {
        MS9  MS_n nfet_01v8 ran p1 vcm          MS10 MS_p pfet_01v8 ran p1b vcm
        MS11 MS_n nfet_01v8 rbn p1 pb           MS12 MS_p pfet_01v8 rbn p1b pb
        MS13 MS_n nfet_01v8 ran p2 x1n          MS14 MS_p pfet_01v8 ran p2b x1n
        MS15 MS_n nfet_01v8 rbn p2 cmc          MS16 MS_p pfet_01v8 rbn p2b cmc
    }
    4.5 {
        MS8  MS_p pfet_01v8 cmc p2b rbp         MS7  MS_n nfet_01v8 cmc p2 rbp
        MS6  MS_p pfet_01v8 x1p p2b rap         MS5  MS_n nfet_01v8 x1p p2 rap
        MS4  MS_p pfet_01v8 pb p1b rbp          MS3  MS_n nfet_01v8 pb p1 rbp
        MS2  MS_p pfet_01v8 vcm p1b rap         MS1  MS_n nfet_01v8 vcm p1 rap
    }
    45.0 {
        rson TGL_n nfet_01v8_lvt x1p rst x1n    rsop TGL_p pfet_01v8_lvt x1p rstb x1n
    }
}

# lines above the row for its own nets
array set local_y {vss 88.0 vdd 89.2 mid1 90.6 mid2 90.6 ran 90.6 rap 90.6 rbn 91.6 rbp 91.6}

# A row terminal at (x, y) on metal 3 to its bus track below or its line above.
proc reach {net x y} {
    stack 2 3 $x $y
    if {[info exists ::local_y($net)]} {
        set to $::local_y($net)
    } else {
        set to [dict get $::bus $net]
    }
    wire m3 0.4 $x $y $x $to
    via via2 $x $to
    dict lappend ::used $net $x
}

foreach {start entries} $top_row {
    set x $start
    foreach {name key type left gate right} $entries {
        lassign $size($key) W L
        mos $name $type $x $row_y $W $L 1 viagt 100
        lassign [ring $name] hx hy
        set low [expr {$row_y - $hy - 0.7}]
        foreach j {0 1} net [list $left $right] drop {0.0 0.8} {
            set c [col $name $j]
            via via1 $c $row_y 1
            set at [expr {$low - $drop}]
            set to [expr {$x + 2 * $j - 1}]
            wire m2 0.26 $c $row_y $c $at $to $at
            reach $net $to $at
        }
        set gy [expr {[gate_y $name 1] + 0.05}]
        via via1 $x $gy
        reach $gate $x $gy
        pad $name 0 -1
        set supply [expr {[string match p* $type] ? "vdd" : "vss"}]
        wire m1 0.3 $x [expr {$row_y + $hy}] $x $local_y($supply)
        via via1 $x $local_y($supply)
        dict lappend used $supply $x
        set x [expr {$x + 3.0}]
    }
}

# CMFB capacitors: sense (CS) at the ends, refresh (CR) above each half
lassign $passive(CF) fw fl
foreach side {-1 1} cs {CS2 CS1} cr {CR2 CR1} out {x1n x1p} ra {ran rap} rb {rbn rbp} {
    set x [expr {$side * 35}]
    set orient [expr {$side > 0 ? "h" : 0}]
    device $cs sky130_fd_pr__cap_mim_m3_1 $x $row_y w $fw l $fl orient $orient
    rect m4 [expr {$x + $side * 3.9}] [expr {$row_y - 0.5}] [expr {$x + $side * 6.2}] [expr {$row_y + 0.5}]
    set at [expr {$x + $side * 6.0}]
    stack 3 4 $at $row_y
    wire m3 0.4 $at $row_y $at [dict get $bus cmc]
    via via2 $at [dict get $bus cmc]
    wire m3 0.6 $x [expr {$row_y - 3.6}] $x [dict get $bus $out]
    via via2 $x [dict get $bus $out]

    set x [expr {$side * 15}]
    set y 100.0
    device $cr sky130_fd_pr__cap_mim_m3_1 $x $y w $fw l $fl orient $orient
    set top [expr {$x + $side * 1.0}]
    wire m4 0.6 $top [expr {$y - 3.2}] $top 93.0
    stack 3 4 $top 93.0
    wire m3 0.4 $top 93.0 $top $local_y($ra)
    via via2 $top $local_y($ra)
    dict lappend used $ra $top
    set bottom [expr {$x - $side * 2.0}]
    wire m3 0.6 $bottom [expr {$y - 3.6}] $bottom $local_y($rb)
    via via2 $bottom $local_y($rb)
    dict lappend used $rb $bottom
}

# the row's lines, and its supplies down to the bus
foreach net {vss vdd} x {52.0 53.0} {
    dict lappend used $net $x
    wire m3 0.4 $x $local_y($net) $x [dict get $bus $net]
    stack 2 3 $x $local_y($net)
    via via2 $x [dict get $bus $net]
}
foreach {net xs} $used {
    if {[info exists local_y($net)]} {
        wire m2 [expr {$net in {vss vdd} ? 0.6 : 0.4}] [tcl::mathfunc::min {*}$xs] $local_y($net) \
            [tcl::mathfunc::max {*}$xs] $local_y($net)
    }
}

# ------------------------------------------------------------ long wires
# switch nets up to the bus
foreach {key ys} $met {
    lassign $key net side
    lassign $landing($net) x layer
    set x [expr {-$side * $x}]
    if {$layer ne "m3" || $net in {bp bn vdd vss}} continue
    set y [dict get $bus $net]
    wire m3 0.4 $x [tcl::mathfunc::min {*}$ys] $x $y
    via via2 $x $y
}

# array trunks down to the switches
foreach side {-1 1} b {bp bn} t {tp tn} g {vgp vgn} {
    set bottoms [dict get $met "$b $side"]
    set tops [dict get $met "$t $side"]
    foreach row {-18 0 18} {
        lappend bottoms [expr {$row + $side * 7.45}]
        lappend tops [expr {$row + $line_y($t)}]
    }
    set x [expr {$side * 91.0}]
    wire m3 0.6 $x [tcl::mathfunc::min {*}$bottoms] $x [tcl::mathfunc::max {*}$bottoms]
    set x [expr {$side * 93.5}]
    wire m4 1.0 $x [tcl::mathfunc::min {*}$tops] $x [tcl::mathfunc::max {*}$tops]
    set x [expr {$side * 97.0}]
    wire m5 1.6 $x -45.0 $x [tcl::mathfunc::max {*}[dict get $met "$g $side"]]
    wire m5 1.6 $x -45.0 [expr {$side * 9.6}] -45.0
    stack 3 5 [expr {$side * 9.6}] -45.0
    wire m3 0.4 [expr {$side * 9.6}] -45.0 [expr {$side * 9.6}] [expr {$side < 0 ? -51.63 : -62.37}]
}

# outputs from the loop-break resistors up past the array to the bus
foreach side {-1 1} net {x1n x1p} {
    set x [expr {$side * 89.5}]
    set y [dict get $bus $net]
    wire m3 0.6 $x -107.25 $x $y
    via via2 $x $y
}

# inputs, one port each side
foreach side {-1 1} {
    wire m2 0.3 [expr {$side * 120}] 9.75 [expr {$side * 120}] 22.25
}

# vdd down each side, then in to the op-amp on metal 4
foreach side {-1 1} {
    set x [expr {$side * 116.0}]
    wire m3 1.0 $x -47.5 $x [dict get $bus vdd]
    via via2 $x [dict get $bus vdd]
    stack 3 4 $x -47.5
    wire m4 1.0 $x -47.5 [expr {$side * 30}] -47.5
    set x [expr {$side * 30}]
    stack 3 4 $x -47.5
    wire m3 0.6 $x -47.5 $x -94
    foreach y {-68 -91 -94} {
        via via2 $x $y
    }
}

# vss down each side and across the bottom; the array dummies and the
# n-channel sources join it
set floor_y -196.0
foreach side {-1 1} {
    set x [expr {$side * 118.5}]
    wire m3 1.0 $x $floor_y $x [dict get $bus vss]
    via via2 $x [dict get $bus vss]
    via via2 $x $floor_y
    via via2 $x -27.0
    via via2 [expr {$side * 80}] -27.0
    wire m2 0.3 [expr {$side * 80}] -27.0 $x -27.0
    set x [expr {$side * 43}]
    wire m3 0.6 $x -110 $x $floor_y
    foreach y {-110 -111.2 -126} {
        via via2 $x $y
    }
    via via2 $x $floor_y
    set x [expr {$side * 17.755}]
    via via1 $x -190
    wire m2 0.3 $x -190 $x $floor_y
}
wire m2 1.0 -118.5 $floor_y 118.5 $floor_y

# bias, CMFB control and reset down the sides
set x -121.5
wire m3 0.4 $x [dict get $bus pb] $x -46
via via2 $x [dict get $bus pb]
via via2 $x -46
wire m2 0.3 $x -46 -35 -46 -35 -72.37 -29 -72.37
foreach side {-1 1} {
    set x [expr {$side * 122.3}]
    wire m3 0.4 $x [dict get $bus cmc] $x -87.63
    via via2 $x [dict get $bus cmc]
    via via2 $x -87.63
}
set x -123.1
wire m3 0.4 $x [dict get $bus rst] $x -103.5
via via2 $x [dict get $bus rst]
stack 3 4 $x -103.5
wire m4 0.4 $x -103.5 0 -103.5

# ------------------------------------------------------------ labels
# ports
foreach {net y} $bus {
    if {$net ni {dacp dacpb dacn dacnb rstb cmc}} {
        text $net m2 [expr {0.5 - $bus_x}] $y
    }
}
text inp   m2 -120.0 16.0
text inn   m2  120.0 16.0
text v1cm  m2  0.0 -67.37
text trimn m3 -10.4 -130.0
text trimp m3  10.4 -130.0

# inner nets that the AC bench drives or probes
text vgp       m5 -97.0 -30.0
text vgn       m5  97.0 -30.0
text xota_d2p  m3  61.0 -95.0
text xota_d2n  m3 -61.0 -95.0
text xota_cmd  m3 -15.7 -90.0
text xota_ng   m1  0.0 [gate_y MN12 1]
text xota_cmc  m2  60.0 [dict get $bus cmc]
text xota_tail m3  11.2 -80.0

# ------------------------------------------------------------ output
write_cell
