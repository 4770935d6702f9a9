# ============================================================
# dsm_int2.tcl -- second integrator layout, drawn flat
# ============================================================

# ------------------------------------------------------------ sizes
# Schematic sizes, W and L in um (W is the total over nf fingers).
array set size {
    MT1  {16   1    4}   MI   {40   1    4}   ML   {4    1    1}
    MD   {4    1    1}   MP   {24   1    6}   MS   {30   0.5  6}
    MT2  {8    1    2}   MC   {20   0.5  4}   MW_n {1    0.15 1}
    MW_p {2    0.15 1}   SW   {1    0.3  1}   TG_n {2    0.15 1}
    TG_p {4    0.15 1}   INV_n {1   0.15 1}   INV_p {2   0.15 1}
}
array set passive {
    CU  {4.9 4.9}   CC  {15.6 15.6}   RZ  {0.69 4}   RB  {1 8}
}

# ------------------------------------------------------------ pitches
set cap_px 8.5      ;# capacitor array, columns
set cap_py 11.5     ;# capacitor array, rows

source [file join [file dirname [info script]] draw.tcl]
open_cell dsm_int2

# ------------------------------------------------------------ capacitor array
# Cs2 (C) and Ci2 (I) units of the P and N halves, 4.9 um a side. Each of the
# four groups has its centroid at the array centre, and off the middle column
# every P unit faces an N unit of its kind across it. A ring of dummies
# surrounds the seven by five core, and the centre slot is a dummy too.
set order {
    d  d  d  d  d  d  d  d  d
    d  Ip In In Ip Ip Ip In d
    d  Ip Cp Cn In Cp Cn In d
    d  Cp Cn Cn d  Cp Cp Cn d
    d  In Cn Cp In Cn Cp Ip d
    d  Ip In In Ip Ip Ip In d
    d  d  d  d  d  d  d  d  d
}
array set top_net    {Cp tpp Cn tpn Ip vgp In vgn}
array set bottom_net {Cp bpp Cn bpn Ip x2p In x2n}
array set partner    {tpp tpn vgp vgn bpp bpn x2p x2n tpn tpp vgn vgp bpn bpp x2n x2p}
lassign $passive(CU) cw cl

# Each row's top plates go up on metal 4 to metal-3 lines in the middle of the
# gap above it, which keeps them 1.34 um from every MIM plate (capm.11). Its
# bottom plates drop a via straight onto metal-2 lines under the row. The line
# order flips from row to row, so P and N lines see the same neighbours on
# average.
proc line_order {row kind} {
    set lines [expr {$kind eq "top" ? {vgp tpp tpn vgn} : {x2p bpp bpn x2n}}]
    return [expr {$row % 2 ? [lreverse $lines] : $lines}]
}
proc line_y {row kind net} {
    set k [lsearch [line_order $row $kind] $net]
    if {$kind eq "top"} {
        return [expr {($row + 0.5) * $::cap_py + 0.9 * ($k - 1.5)}]
    }
    return [expr {$row * $::cap_py + 0.75 * ($k - 1.5)}]
}
set top_x    -0.73    ;# top-plate stub, from the unit centre
set bottom_x  2.3     ;# bottom-plate via, clear of the MIM plate

set index 0
foreach unit $order {
    set column [expr {$index % 9 - 4}]
    set row    [expr {3 - $index / 9}]
    set x [expr {$column * $cap_px}]
    set y [expr {$row * $cap_py}]
    incr index
    device cu$index sky130_fd_pr__cap_mim_m3_1 $x $y w $cw l $cl
    if {$unit eq "d"} {
        # dummy: top plate shorted to its own bottom contact
        rect m4 [expr {$x + 1.3}] [expr {$y - 1}] [expr {$x + 3.2}] [expr {$y + 1}]
        continue
    }

    set net $top_net($unit)
    set at [line_y $row top $net]
    wire m4 0.6 [expr {$x + $top_x}] $y [expr {$x + $top_x}] $at
    via via3 [expr {$x + $top_x}] $at
    dict lappend reach "$row top $net" [expr {$x + $top_x}]

    set net $bottom_net($unit)
    set at [line_y $row bottom $net]
    via via2 [expr {$x + $bottom_x}] $at
    dict lappend reach "$row bottom $net" [expr {$x + $bottom_x}]
}

# lines out to the trunks, P on the left and N on the right
# Each P line and its N partner end the same distance from their trunks.
array set trunk_x {tpp -39.0 vgp -40.5 bpp -42.0 x2p -43.5 tpn 39.0 vgn 40.5 bpn 42.0 x2n 43.5}
array set trunk_layer {tpp m4 vgp m4 bpp m3 x2p m3 tpn m4 vgn m4 bpn m3 x2n m3}
dict for {key xs} $reach {
    lassign $key row kind net
    set far [expr {$trunk_x($net) < 0 ? [tcl::mathfunc::max {*}$xs] : -[tcl::mathfunc::min {*}$xs]}]
    set other [list $row $kind $partner($net)]
    if {[dict exists $reach $other]} {
        set xs [dict get $reach $other]
        set far [expr {max($far, $trunk_x($net) < 0 ? -[tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs])}]
    }
    dict set span "$row $kind $net" [expr {$far + 0.5}]
    dict set span "$row $kind $partner($net)" [expr {$far + 0.5}]
}
dict for {key far} $span {
    lassign $key row kind net
    set y [line_y $row $kind $net]
    set side [expr {$trunk_x($net) < 0 ? 1 : -1}]
    if {$kind eq "top"} {
        wire m3 0.5 $trunk_x($net) $y [expr {$side * $far}] $y
        via via3 $trunk_x($net) $y
    } else {
        wire m2 0.4 $trunk_x($net) $y [expr {$side * $far}] $y
        via via2 $trunk_x($net) $y
    }
    dict lappend trunk_y $net $y
}

# ring dummies, joined on metal 3 along the top and bottom rows and on metal
# 4 up the sides, where the lines pass under
for {set column -4} {$column < 4} {incr column} {
    foreach row {-3 3} {
        set x [expr {$column * $cap_px}]
        set y [expr {$row * $cap_py}]
        rect m3 [expr {$x + 3}] [expr {$y - 1}] [expr {$x + $cap_px - 3}] [expr {$y + 1}]
    }
}
for {set row -3} {$row < 3} {incr row} {
    foreach column {-4 4} {
        set x [expr {$column * $cap_px - 1.0}]
        wire m4 1.0 $x [expr {$row * $cap_py}] $x [expr {($row + 1) * $cap_py}]
    }
}

# The centre dummy has no DC path of its own, so it is tied to the ring
# above by a metal-4 line in the column gap beside it.
set x [expr {$cap_px / 2}]
rect m4 3.0 -1.0 [expr {$x + 0.25}] 1.0
wire m4 0.5 $x 0 $x [expr {3 * $cap_py}]
rect m4 [expr {$x - 0.25}] [expr {3 * $cap_py - 1}] [expr {$cap_px - 2.5}] [expr {3 * $cap_py + 1}]

# ------------------------------------------------------------ switches
# One column beside each array edge, the P side on the left, mirrored. Each
# switch sits in the clear band above an array row, where its array terminal
# can reach the trunks under no array line. Its other nets run out to lines
# on the far side. Entries: name, size, model, height, inner terminal, outer
# terminal, gate.
set columns {
    -1 {
        MR2    SW    nfet_01v8  37.2   vgp  vss   rst
        MSP2   SW    nfet_01v8  25.7   tpp  vgp   p2
        MSP1   SW    nfet_01v8  14.2   tpp  vss   p1
        MSP3N  TG_n  nfet_01v8  2.7    bpp  x1p   p1d
        MSP3P  TG_p  pfet_01v8  -8.8   bpp  x1p   p1db
        MSP4N  TG_n  nfet_01v8  -20.3  bpp  vcm   p2d
        MSP4P  TG_p  pfet_01v8  -31.8  bpp  vcm   p2db
        MIP    INV_p pfet_01v8  -43.5  rstb vdd   rst
        MIN    INV_n nfet_01v8  -50.5  rstb vss   rst
    }
    1 {
        MR3    SW    nfet_01v8  37.2   vgn  vss   rst
        MSN2   SW    nfet_01v8  25.7   tpn  vgn   p2
        MSN1   SW    nfet_01v8  14.2   tpn  vss   p1
        MSN3N  TG_n  nfet_01v8  2.7    bpn  x1n   p1d
        MSN3P  TG_p  pfet_01v8  -8.8   bpn  x1n   p1db
        MSN4N  TG_n  nfet_01v8  -20.3  bpn  vcm   p2d
        MSN4P  TG_p  pfet_01v8  -31.8  bpn  vcm   p2db
        MR1P   TG_p  pfet_01v8  -43.5  x2n  x2p   rstb
        MR1N   TG_n  nfet_01v8  -50.5  x2n  x2p   rst
    }
}
set column_x 54.0

# where each net is met, left side (the right side is mirrored), and on what
# The output reset sits in the N column, so its x2p lands on a line of its own
# past the others.
foreach net {tpp vgp bpp tpn vgn bpn x2n} {
    set landing($net) [list [expr {-abs($trunk_x($net))}] $trunk_layer($net)]
}
array set landing {
    vss  {-58.0 m3}  vdd  {-59.0 m3}  x1p  {-60.0 m3}  x1n  {-60.0 m3}
    vcm  {-60.8 m3}  p1   {-61.6 m3}  p2   {-62.4 m3}  p1d  {-63.2 m3}
    p1db {-64.0 m3}  p2d  {-64.8 m3}  p2db {-65.6 m3}  rst  {-66.4 m3}
    rstb {-67.2 m3}  x2p  {-68.0 m3}
}

# A metal-2 run from (x, y) to the net's landing on this side, and the vias up
# to it.
proc land {net side x y} {
    lassign $::landing($net) at layer
    set at [expr {-$side * $at}]
    wire m2 0.3 $x $y $at $y
    stack 2 [string index $layer 1] $at $y
    dict lappend ::met "$net $side" $y
}

foreach {side entries} $columns {
    foreach {name key type y inner outer gate} $entries {
        lassign $size($key) W L
        set x [expr {$side * $column_x}]
        mos $name $type $x $y $W $L 1 viagl 100 viagr 100
        set p [expr {$L + 0.29}]
        # The two columns are too close for vias side by side, so the inner
        # terminal is taken below the middle and the outer one above it.
        via via1 [expr {$x - $side * $p / 2}] [expr {$y - 0.25}]
        land $inner $side [expr {$x - $side * $p / 2}] [expr {$y - 0.25}]
        via via1 [expr {$x + $side * $p / 2}] [expr {$y + 0.25}]
        land $outer $side [expr {$x + $side * $p / 2}] [expr {$y + 0.25}]
        set gy [expr {[gate_y $name 1] + 0.05}]
        via via1 $x $gy
        land $gate $side $x $gy
        pad $name 0 -1
        lassign [ring $name] hx hy
        set ry [expr {$y - $hy + 0.35}]
        via via1 [expr {$x + $side * $hx}] $ry
        land [expr {[string match p* $type] ? "vdd" : "vss"}] $side [expr {$x + $side * $hx}] $ry
    }
}

# trunks of the array nets, down to the switches
foreach side {-1 1} nets {{tpp vgp bpp x2p} {tpn vgn bpn x2n}} {
    foreach net $nets {
        set ys [dict get $trunk_y $net]
        if {[dict exists $met "$net $side"]} {
            lappend ys {*}[dict get $met "$net $side"]
        }
        set width [expr {$trunk_layer($net) eq "m4" ? 0.8 : 0.6}]
        wire $trunk_layer($net) $width $trunk_x($net) [tcl::mathfunc::min {*}$ys] \
            $trunk_x($net) [tcl::mathfunc::max {*}$ys]
    }
}

# ------------------------------------------------------------ control bus
# One metal-2 track a net under the array. The switch lines and the CMFB row
# reach it from above, the op-amp from below. The CMFB control track runs
# between the two outputs, so that each couples into it alike.
set bus {
    vss  -61.0  vdd  -63.0  p1   -64.5  p1b  -65.3  p2   -66.1  p2b  -66.9
    p1d  -67.7  p1db -68.5  p2d  -69.3  p2db -70.1  rst  -70.9  rstb -71.7
    vcm  -72.5  x1p  -73.3  x1n  -74.1  pb   -74.9  v1cm -75.7  x2p  -76.5
    cmc  -77.3  x2n  -78.1
}
set bus_x 72.0
foreach {net y} $bus {
    wire m2 [expr {$net in {vss vdd} ? 1.5 : 0.4}] -$bus_x $y $bus_x $y
}

# switch lines down to the bus
foreach {key ys} $met {
    lassign $key net side
    lassign $landing($net) x layer
    set x [expr {-$side * $x}]
    if {$layer ne "m3" || $net in {bpp bpn x2n}} continue
    set y [dict get $bus $net]
    wire m3 [expr {$net in {vss vdd} ? 0.6 : 0.4}] $x [tcl::mathfunc::max {*}$ys] $x $y
    via via2 $x $y
}

# ------------------------------------------------------------ CMFB
# The refresh switches of each output in one row over the bus, mirrored about
# the cell axis, single fingers with n and p devices alternating. Entries:
# name, size, model, left column net, gate, right column net.
set row_y -56.0
set cmfb_row {
    -28.5 {
        MW9  MW_n nfet_01v8 lp  p1  vcm     MW10 MW_p pfet_01v8 lp  p1b vcm
        MW11 MW_n nfet_01v8 rp  p1  pb      MW12 MW_p pfet_01v8 rp  p1b pb
        MW1  MW_n nfet_01v8 lp  p2  x2p     MW2  MW_p pfet_01v8 lp  p2b x2p
        MW3  MW_n nfet_01v8 rp  p2  cmc     MW4  MW_p pfet_01v8 rp  p2b cmc
    }
    7.5 {
        MW8  MW_p pfet_01v8 cmc p2b rn      MW7  MW_n nfet_01v8 cmc p2  rn
        MW6  MW_p pfet_01v8 x2n p2b ln      MW5  MW_n nfet_01v8 x2n p2  ln
        MW16 MW_p pfet_01v8 pb  p1b rn      MW15 MW_n nfet_01v8 pb  p1  rn
        MW14 MW_p pfet_01v8 vcm p1b ln      MW13 MW_n nfet_01v8 vcm p1  ln
    }
}

# lines above the row for its own nets
array set local_y {vss -50.9 vdd -49.7 lp -48.5 ln -48.5 rp -47.5 rn -47.5}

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

foreach {start entries} $cmfb_row {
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

# Refresh capacitors above each half: top plate (lp, ln) down on metal 4 to
# its line, bottom plate (rp, rn) down on metal 3.
lassign $passive(CU) fw fl
foreach side {-1 1} cr {CR1 CR2} top {lp ln} bottom {rp rn} {
    set x [expr {$side * 15.0}]
    set y -43.0
    device $cr sky130_fd_pr__cap_mim_m3_1 $x $y w $fw l $fl
    set at [expr {$x + $top_x}]
    wire m4 0.6 $at $y $at $local_y($top)
    stack 2 4 $at $local_y($top)
    dict lappend used $top $at
    set at [expr {$x + $bottom_x}]
    wire m3 0.5 $at $y $at $local_y($bottom)
    via via2 $at $local_y($bottom)
    dict lappend used $bottom $at
}

# the row's supplies down to the bus
foreach net {vss vdd} x {31.0 32.0} {
    foreach side {-1 1} {
        set at [expr {$side * $x}]
        dict lappend used $net $at
        wire m3 0.6 $at $local_y($net) $at [dict get $bus $net]
        via via2 $at $local_y($net)
        via via2 $at [dict get $bus $net]
    }
}
foreach {net xs} $used {
    if {[info exists local_y($net)]} {
        wire m2 [expr {$net in {vss vdd} ? 0.6 : 0.4}] [tcl::mathfunc::min {*}$xs] $local_y($net) \
            [tcl::mathfunc::max {*}$xs] $local_y($net)
    }
}

# Sense capacitors between each output trunk and the switch column, two a
# side, top plates (outputs) facing the trunk and bottom plates (cmc) down to
# the bus.
foreach side {-1 1} units {{CS1 CS2} {CS3 CS4}} {
    set x [expr {$side * 48.5}]
    set orient [expr {$side < 0 ? "h" : 0}]
    foreach unit $units y {-43.5 -50.0} {
        device $unit sky130_fd_pr__cap_mim_m3_1 $x $y w $fw l $fl orient $orient
        set edge [expr {$x - $side * 1.2}]
        rect m4 $edge [expr {$y - 1.0}] [expr {$side * 43.25}] [expr {$y + 1.0}]
        stack 3 4 [expr {$side * 43.5}] $y
    }
    set at [expr {$x + $side * 1.5}]
    wire m3 0.6 $at -43.5 $at [dict get $bus cmc]
    via via2 $at [dict get $bus cmc]
}

# array ring to the row's vss line
wire m3 0.6 0 [expr {-3 * $cap_py}] 0 $local_y(vss)
via via2 0 $local_y(vss)

# ------------------------------------------------------------ first stage
# input pair
# Two rows of A (MI1, gate vgp, drain o1n) and B (MI2, gate vgn, drain o1p)
# fingers in ABBA order, the second row mirrored, so that both centroids lie
# at the pair centre and both drains have three columns. The end fingers are
# dummies. The rows sit in one well on ts, tied by their guard rings.
lassign $size(MI) W L nf
set w [expr {$W / $nf}]
set pair_rows {
    pa -100 {A B B A} {o1n o1n ts o1p ts o1n o1n}
    pb -114 {B A A B} {o1p o1p ts o1n ts o1p o1p}
}
array set pair_x {o1p -5.4 ts 6.2 vgp -7.0 o1n 5.4 vgn 7.0}
set ts_x [list -$pair_x(ts) $pair_x(ts)]
foreach {name y order nets} $pair_rows {
    mos $name pfet_01v8 0 $y $w $L [expr {$nf + 2}] viagl 100 viagr 100
    straps $name $nets {o1n 3 ts 0 o1p -3} \
        [dict create o1n $pair_x(o1n) o1p $pair_x(o1p) ts $ts_x]
    gate_strap $name [lmap k [lsearch -all $order A] {expr {$k + 1}}] 1 $pair_x(vgp)
    gate_strap $name [lmap k [lsearch -all $order B] {expr {$k + 1}}] -1 $pair_x(vgn)
    dummy $name left 1
    dummy $name right 1
    lassign [ring $name] hx
    via via1 -$hx $y
    via via1 $hx $y
}

# tail source
lassign $size(MT1) W L nf
mos MT1 pfet_01v8 0 -87 [expr {$W / $nf}] $L $nf viagl 100 viagr 100
set nets [lmap j [count [expr {$nf + 1}]] {expr {$j % 2 ? "ts" : "vdd"}}]
straps MT1 $nets {ts 1 vdd -1} [dict create ts $ts_x vdd {-4.2 4.2}]
gate_strap MT1 [count $nf] 1
lassign [ring MT1] hx
via via1 -$hx -88
via via1 $hx -88

# loads
# ML1 and ML2 side by side between dummies, common source vss, gates on cmg.
lassign $size(ML) W L nf
mos ML12 nfet_01v8 0 -128 $W $L [expr {2 * $nf + 2}] viagl 100 viagr 100
straps ML12 {o1p o1p vss o1n o1n} {o1p 1.5 vss 0 o1n -1.5} \
    [dict create o1p $pair_x(o1p) o1n $pair_x(o1n)]
set cmg_y [gate_strap ML12 {1 2} 1 4.6]
dummy ML12 left -1
dummy ML12 right -1
lassign [ring ML12] hx
via via1 -$hx -128
via via1 $hx -128

# diodes
# MD1 (cmd) and MD2 (cmx) side by side between dummies, common source vss.
lassign $size(MD) W L nf
mos MD12 nfet_01v8 0 -137 $W $L [expr {2 * $nf + 2}] viagl 100 viagr 100
straps MD12 {cmd cmd vss cmx cmx} {cmd 1.5 vss 0 cmx -1.5} {cmd {-10 10} cmx {-9 9}}
set y [gate_strap MD12 1 1 -4.6]
wire m3 0.4 -4.6 $y -4.6 -135.5
stack 2 3 -4.6 $y
stack 2 3 -4.6 -135.5
set y [gate_strap MD12 2 -1 4.6]
wire m3 0.4 4.6 $y 4.6 -138.5
stack 2 3 4.6 $y
stack 2 3 4.6 -138.5
dummy MD12 left 1
dummy MD12 right -1
lassign [ring MD12] hx
via via1 -$hx -137
via via1 $hx -137

# first-stage CM loop break, cmg above and cmd below
lassign $passive(RB) bw bl
device RB1 sky130_fd_pr__res_generic_m1 4.6 -129.3 w $bw l $bl
rect m1 4.1 -125.1 5.1 -124.7
rect m1 4.1 -133.9 5.1 -133.5
via via1 4.6 -124.9
wire m2 0.3 4.6 -124.9 4.6 $cmg_y
via via1 4.6 -133.7
wire m2 0.3 4.6 -133.7 4.6 -135.5

# CM sense pairs and their sources
# MC1 (A, gate o1p, drain cmx) and MC2 (B, gate v1cm, drain cmd) on the left,
# MC3 and MC4 mirrored on the right, each pair in ABBA order between dummies in
# a well of its own (tc1, tc2) tied to its common source.
lassign $size(MC) W L nf
lassign $size(MT2) W2 L2 nf2
foreach side {-1 1} cell {cm1 cm2} source {MT2 MT3} well {tc1 tc2} {
    set x [expr {$side * 17}]
    mos $cell pfet_01v8_lvt $x -128 [expr {$W / $nf}] $L [expr {2 * $nf + 2}] viagl 100 viagr 100
    set nets [list cmx cmx $well cmd $well cmx $well cmd $well cmx cmx]
    straps $cell $nets [list cmx 1.5 $well 0 cmd -1.5] \
        [dict create cmx [expr {$side * 9}] cmd [expr {$side * 10}]]
    gate_strap $cell {1 4 5 8} 1
    gate_strap $cell {2 3 6 7} -1 [expr {$side * 11}]
    dummy $cell left 1
    dummy $cell right 1
    lassign [ring $cell] hx
    via via1 [expr {$x - $hx}] -128
    via via1 [expr {$x + $hx}] -128

    set x [expr {$side * 27}]
    mos $source pfet_01v8 $x -128 [expr {$W2 / $nf2}] $L2 $nf2 viagl 100 viagr 100
    lassign [ring $source] hx
    straps $source [list vdd $well vdd] {vdd -1} \
        [dict create vdd [list [expr {$x - $hx}] [expr {$x + $hx}] [expr {$side * 30}]]]
    strap $source 1 -128 [expr {$side * 17}]
    gates $source 0 1 -1
    gate_strap $source {0 1} -1 [expr {$side * 24}]
    via via1 [expr {$x - $hx}] -129
    via via1 [expr {$x + $hx}] -129
}

# CM drains down to the diodes
foreach side {-1 1} {
    set x [expr {$side * 9}]
    wire m3 0.4 $x -126.5 $x -138.5
    stack 2 3 $x -126.5
    stack 2 3 $x -138.5
    set x [expr {$side * 10}]
    wire m3 0.4 $x -129.5 $x -135.5
    stack 2 3 $x -129.5
    stack 2 3 $x -135.5
}

# pair nets down the sides of the pair, at the heights they are strapped
set o1_y [expr {[gate_y cm1 1] + 0.05}]
foreach {net x ys} [list \
        vgp  $pair_x(vgp)  [list -92 [expr {[gate_y pa 1] + 0.05}] [expr {[gate_y pb 1] + 0.05}]] \
        vgn  $pair_x(vgn)  [list -92 [expr {[gate_y pa -1] - 0.05}] [expr {[gate_y pb -1] - 0.05}]] \
        o1p  $pair_x(o1p)  [list -103 -117 -126.5 $o1_y] \
        o1n  $pair_x(o1n)  [list -97 -111 -129.5 $o1_y] \
        ts   -$pair_x(ts)  {-86 -100 -114} \
        ts   $pair_x(ts)   {-86 -100 -114}] {
    foreach y $ys {
        via via2 $x $y
    }
    wire m3 0.4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# ------------------------------------------------------------ second stage
# Mirrored about the cell axis: MP1, MS1, RB2, RZ1 and CC1 make x2p on the
# left from o1p; MP2, MS2, RB3, RZ2 and CC2 make x2n on the right from o1n.
lassign $size(MP) WP LP nfp
lassign $size(MS) WS LS nfs
lassign $passive(RZ) zw zl
lassign $passive(CC) ccw ccl
foreach side {-1 1} p {MP1 MP2} n {MS1 MS2} rz {RZ1 RZ2} cc {CC1 CC2} rb {RB2 RB3} d2 {d2p d2n} {
    set x [expr {$side * 53}]

    # output transistors
    mos $p pfet_01v8 $x -90 [expr {$WP / $nfp}] $LP $nfp viagl 100 viagr 100
    set nets [lmap j [count [expr {$nfp + 1}]] {expr {$j % 2 ? $d2 : "vdd"}}]
    lassign [ring $p] hx
    straps $p $nets [list $d2 -1 vdd 1] [dict create \
        $d2 [list [expr {$side * 59}] [expr {$side * 43.5}]] \
        vdd [list [expr {$x - $hx}] [expr {$x + $hx}] [expr {$side * 56}]]]
    set y [gate_strap $p [count $nfp] 1]
    wire m3 0.4 $x $y $x [dict get $bus cmc]
    via via2 $x $y
    via via2 $x [dict get $bus cmc]
    via via1 [expr {$x - $hx}] -89
    via via1 [expr {$x + $hx}] -89

    mos $n nfet_01v8_lvt $x -128 [expr {$WS / $nfs}] $LS $nfs viagl 100 viagr 100
    set nets [lmap j [count [expr {$nfs + 1}]] {expr {$j % 2 ? $d2 : "vss"}}]
    lassign [ring $n] hx
    straps $n $nets [list $d2 1.2 vss -1.2] [dict create \
        $d2 [expr {$side * 59}] vss [list [expr {$x - $hx}] [expr {$x + $hx}] [expr {$side * 69.5}]]]
    gate_strap $n [count $nfs] 1
    via via1 [expr {$x - $hx}] -129.2
    via via1 [expr {$x + $hx}] -129.2

    # output node down the outer side, into the capacitor's bottom plate
    set x [expr {$side * 59}]
    wire m3 0.6 $x -91 $x -139
    via via2 $x -91
    via via2 $x -126.8

    # Miller capacitor under the output transistors, top plate (z) toward
    # the zero resistor
    set cx [expr {$side * 52}]
    device $cc sky130_fd_pr__cap_mim_m3_1 $cx -146 w $ccw l $ccl orient [expr {$side < 0 ? "h" : 0}]

    # zero resistor between the first-stage output and the capacitor top
    set x [expr {$side * 45}]
    device $rz sky130_fd_pr__res_high_po_0p69 $x -128 w $zw l $zl
    via via1 $x $o1_y
    stack 1 4 $x -131
    wire m4 0.6 $x -131 $x -139

    # output loop-break resistor, the output above and d2 below
    set x [expr {$side * 43.5}]
    device $rb sky130_fd_pr__res_generic_m1 $x -86.6 w $bw l $bl
    rect m1 [expr {$x - 0.5}] -91.2 [expr {$x + 0.5}] -90.8
    rect m1 [expr {$x - 0.5}] -82.4 [expr {$x + 0.5}] -82.0
    via via1 $x -91.0
    stack 1 3 $x -82.2
}

# first-stage outputs across to the CM pairs, the output gates and the zero
# resistors
wire m2 0.3 -53 $o1_y $pair_x(o1p) $o1_y
wire m2 0.3 53 $o1_y $pair_x(o1n) $o1_y

# ------------------------------------------------------------ long wires
# output trunks through the bus to the loop-break resistors, and the
# virtual grounds on to the pair
foreach side {-1 1} out {x2p x2n} in {vgp vgn} {
    set x [expr {$side * 43.5}]
    wire m3 0.6 $x [tcl::mathfunc::min {*}[dict get $trunk_y $out]] $x -82.2
    via via2 $x [dict get $bus $out]
    set x [expr {$side * 40.5}]
    wire m4 0.8 $x [tcl::mathfunc::min {*}[dict get $trunk_y $in]] $x -92
    wire m4 0.8 $x -92 $pair_x($in) -92
    stack 3 4 $pair_x($in) -92
}

# bias, supplies and the CM reference up to the bus
foreach {net x y} {
    pb    0     -84.63   pb   -24   -130.37   pb   24   -130.37
    vdd  -4.2   -88      vdd   4.2  -88       vdd -30   -129     vdd  30  -129
    vdd  -56    -89      vdd  56    -89       v1cm -11  -130.87  v1cm 11  -130.87
} {
    wire m3 0.4 $x $y $x [dict get $bus $net]
    via via2 $x $y
    via via2 $x [dict get $bus $net]
}

# vss down each side and across the bottom, with the loads and diodes on it
set floor_y -158.0
foreach side {-1 1} {
    set x [expr {$side * 69.5}]
    wire m3 1.0 $x [dict get $bus vss] $x $floor_y
    via via2 $x [dict get $bus vss]
    via via2 $x $floor_y
    via via2 $x -129.2
}
wire m2 1.0 -69.5 $floor_y 69.5 $floor_y
wire m3 0.6 0 -128 0 $floor_y
foreach y [list -128 -137 $floor_y] {
    via via2 0 $y
}

# ------------------------------------------------------------ labels
# ports
foreach {net y} $bus {
    if {$net ni {rstb cmc}} {
        text $net m2 [expr {0.5 - $bus_x}] $y
    }
}

# inner nets that the AC bench drives or probes, and the array's own
text vgp       m4 -40.5  -85.0
text vgn       m4  40.5  -85.0
text tpp       m4 -39.0   20.0
text tpn       m4  39.0   20.0
text bpp       m3 -42.0  -10.0
text bpn       m3  42.0  -10.0
text xota_d2p  m3 -59.0 -100.0
text xota_d2n  m3  59.0 -100.0
text xota_o1p  m3 [expr {-$pair_x(o1n)}] -108.0
text xota_o1n  m3 $pair_x(o1n) -108.0
text xota_ts   m3 [expr {-$pair_x(ts)}] -93.0
text xota_cmd  m3 -10.0 -132.0
text xota_cmg  m2  4.6  -125.3
text xota_cmc  m2  0.0  [dict get $bus cmc]

# ------------------------------------------------------------ output
write_cell
