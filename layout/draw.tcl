# ============================================================
# draw.tcl -- drawing primitives of the Magic layout scripts
# ============================================================

# ------------------------------------------------------------ cell
# A block script opens its top cell, draws, and writes it as GDS into
# build/layout, with Magic's own views of its devices in a folder of its own.
proc open_cell {name} {
    set ::cell_name $name
    set ::cell_dir [file normalize build/layout/$name]
    file mkdir $::cell_dir
    drc off
    units microns
    snap internal
    cellname create $name
    load $name
}

proc write_cell {} {
    select top cell
    cd $::cell_dir
    writeall force
    gds write [file join [file dirname $::cell_dir] $::cell_name]
    quit -noprompt
}

# ------------------------------------------------------------ drawing
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# A straight or bent wire through the points, each piece a box of width w.
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                    [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
    }
}

# Vias at a point: cut as Magic draws it, and the metals around it.
array set cut {viali {0.17 0.17} via1 {0.26 0.26} via2 {0.28 0.28} via3 {0.32 0.32} via4 {1.18 1.18}}
array set pads {
    viali {li 0.17 0.17 m1 0.23 0.29}
    via1 {m1 0.26 0.34 m2 0.34 0.26}
    via2 {m2 0.38 0.28 m3 0.5 0.5}
    via3 {m3 0.5 0.5 m4 0.5 0.5}
    via4 {m4 1.18 1.18 m5 1.42 1.42}
}
proc via {kind x y {tall 0}} {
    foreach {layer w h} $::pads($kind) {
        if {$tall && $layer eq "m2"} {
            lassign [list $h $w] w h
        }
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    lassign $::cut($kind) w h
    rect $kind [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# A stack of vias from metal a up to metal b.
proc stack {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        via via$m $x $y
    }
}

proc text {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}

# ------------------------------------------------------------ devices
# Each device comes from the kit's generator with its origin at (x, y). The
# generator clamps a size it cannot draw and says so only on stderr, so the
# drawn parameters are read back and any change stops the script.
proc device {name type x y args} {
    set orient 0
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        set args [dict remove $args orient]
    }
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    set drawn [cellname list property $cell parameters]
    foreach {key value} $args {
        if {$key in {w l nf nx} && abs([dict get $drawn $key] - $value) > 1e-6} {
            puts stderr "$name: $type drawn with $key = [dict get $drawn $key], not $value"
            exit 1
        }
    }
    select cell $name
    delete
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    dict set ::dev $name [dict merge $args [dict create type $type x $x y $y]]
}

# A transistor of nf fingers of width w, with gate contacts top and bottom.
proc mos {name type x y w l nf args} {
    device $name sky130_fd_pr__$type $x $y w $w l $l nf $nf {*}$args
}

proc par {name key} {
    return [dict get $::dev $name $key]
}

# Contact column j (0 to nf) and finger k (0 to nf - 1) of a transistor.
proc col {name j} {
    set p [expr {[par $name l] + 0.29}]
    return [expr {[par $name x] + ($j - [par $name nf] / 2.0) * $p}]
}
proc finger {name k} {
    set p [expr {[par $name l] + 0.29}]
    return [expr {[par $name x] + ($k - ([par $name nf] - 1) / 2.0) * $p}]
}

# Centre line of the gate contacts, top (1) or bottom (-1).
proc gate_y {name side} {
    set reach [expr {[string match *pfet* [par $name type]] ? 0.32 : 0.275}]
    return [expr {[par $name y] + $side * ([par $name w] / 2.0 + $reach)}]
}

# Half width and half height of the guard ring, to its contact centre line.
proc ring {name} {
    set p [expr {[par $name l] + 0.29}]
    set reach [expr {[string match *pfet* [par $name type]] ? 0.32 : 0.275}]
    return [list [expr {([par $name nf] * $p + 1.14) / 2.0}] \
                 [expr {[par $name w] / 2.0 + $reach + 0.51}]]
}

# Columns of one net: a via on each, joined on metal 2 at height y, reaching
# out to the x values in more.
proc strap {name cols y args} {
    set xs $args
    foreach j $cols {
        via via1 [col $name $j] $y
        lappend xs [col $name $j]
    }
    wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Every net of a transistor's columns, one strap each. nets lists the net of
# each column; heights gives the strap height of each net, from the centre.
proc straps {name nets heights {reach {}}} {
    foreach {net dy} $heights {
        set cols {}
        foreach j [lsearch -all -exact $nets $net] {
            lappend cols $j
        }
        set more [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        strap $name $cols [expr {[par $name y] + $dy}] {*}$more
    }
}

# Gates of a run of fingers: their contacts joined on metal 1.
proc gates {name first last side} {
    set half [expr {max([par $name l] / 2.0 - 0.02, 0.145)}]
    set y [gate_y $name $side]
    rect m1 [expr {[finger $name $first] - $half}] [expr {$y - 0.115}] \
            [expr {[finger $name $last] + $half}] [expr {$y + 0.115}]
}

# Gates of chosen fingers: a via on each contact, joined on metal 2 just
# outside, reaching out to the x values in more. Returns the height.
proc gate_strap {name fingers side args} {
    set y [expr {[gate_y $name $side] + $side * 0.05}]
    set xs $args
    foreach k $fingers {
        via via1 [finger $name $k] $y
        lappend xs [finger $name $k]
    }
    wire m2 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    return $y
}

# An unused gate contact of a short finger is below the metal-1 area rule,
# so it is widened away from the channel.
proc pad {name k side} {
    set half [expr {max([par $name l] / 2.0 - 0.02, 0.145)}]
    set y [gate_y $name $side]
    rect m1 [expr {[finger $name $k] - $half}] [expr {$y - 0.115 * $side}] \
            [expr {[finger $name $k] + $half}] [expr {$y + 0.175 * $side}]
}

proc count {n} {
    return [lsearch -all [lrepeat $n 0] 0]
}

# A dummy end finger: its gate tied to the outer column beside it.
proc dummy {name end side} {
    set k [expr {$end eq "left" ? 0 : [par $name nf] - 1}]
    set j [expr {$end eq "left" ? 0 : [par $name nf]}]
    set y [gate_y $name $side]
    set half [expr {max([par $name l] / 2.0 - 0.02, 0.145)}]
    set edge [expr {[par $name y] + $side * ([par $name w] / 2.0 - 0.2)}]
    rect m1 [expr {[col $name $j] - 0.115}] $edge [expr {[col $name $j] + 0.115}] $y
    rect m1 [expr {min([col $name $j] - 0.115, [finger $name $k] - $half)}] [expr {$y - 0.115}] \
            [expr {max([col $name $j] + 0.115, [finger $name $k] + $half)}] [expr {$y + 0.115}]
}
