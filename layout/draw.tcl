# drawing procedures shared by the leaf scripts; coordinates in um on the 5 nm grid

proc grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# centred square of side s
proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# orthogonal path of width w through the points
proc path {layer w args} {
    set h [expr {$w / 2.0}]
    for {set i 0} {$i < [llength $args] - 2} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# one contact or via with its landing pads
proc via {kind x y} {
    switch $kind {
        mcon { square li $x $y 0.33; square mcon $x $y 0.17; square m1 $x $y 0.33 }
        via1 { square m1 $x $y 0.32; square via1 $x $y 0.26; square m2 $x $y 0.32 }
        via2 { square m2 $x $y 0.40; square via2 $x $y 0.28; square m3 $x $y 0.50 }
        via3 { square m3 $x $y 0.50; square via3 $x $y 0.32; square m4 $x $y 0.50 }
        via4 { square m4 $x $y 1.30; square via4 $x $y 1.18; square m5 $x $y 2.00 }
    }
}

# an array of vias of one kind filling a rectangle, for wide power paths
proc vias {kind x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::${kind}_draw
}

# moves an instance so that its bounding box is centred on (x, y); 200 internal units a micron
proc center {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    move to [expr {$x1 + $dx}]i [expr {$y1 + $dy}]i
    select clear
}

# generator cell centred on (x, y), turned a quarter clockwise if asked
proc device {name gen turn x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    if {$turn} {
        select cell $name
        clockwise 90
    }
    center $name $x $y
}

# a guard ring drawn by the kit's own procedure (mvnwell_draw, subconn_guard_draw, ...)
proc ring {draw x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::$draw
}

# port on metal in the top cell
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# kit transistor with its diffusion centred on (x, y) and gate contacts on one side only,
# above it (side 1) or below it (side -1); the generator then sets the diffusion 0.095 um
# (PMOS) or 0.155 um (NMOS) off the cell's centre, away from the contacts
proc transistor {name type x y w l nf side} {
    set shift [expr {[string match pfet* $type] ? 0.095 : 0.155}]
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    device $name $type 0 $x [expr {$y + $side * $shift}] w $w l $l nf $nf guard 0 {*}$contacts
}

# x of diffusion strip k (0 to nf) of a transistor centred on x
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# via1 columns from every other strip, starting at strip first, up to a bus between y1 and y2
proc strap {x l nf first y1 y2} {
    for {set k $first} {$k <= $nf} {incr k 2} {
        set sx [strip $x $l $nf $k]
        vias via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
    }
}

# 5 V p+ tap ring on the box centre line; its diffusion is widened to 0.4 um beside the
# contacts, because the thick oxide of a lone 0.29 um tap is under 0.6 um wide (hvi.1)
proc tapring {x1 y1 x2 y2} {
    ring mvsubconn_guard_draw $x1 $y1 $x2 $y2
    foreach {inner outer} {0.085 0.2} {
        rect mvpsd [expr {$x1 - $outer}] [expr {$y1 + $inner}] [expr {$x2 + $outer}] [expr {$y1 + $outer}]
        rect mvpsd [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 - $inner}]
        rect mvpsd [expr {$x1 - $outer}] [expr {$y2 + $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
        rect mvpsd [expr {$x1 - $outer}] [expr {$y2 - $outer}] [expr {$x2 + $outer}] [expr {$y2 - $inner}]
        rect mvpsd [expr {$x1 + $inner}] [expr {$y1 - $outer}] [expr {$x1 + $outer}] [expr {$y2 + $outer}]
        rect mvpsd [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y2 + $outer}]
        rect mvpsd [expr {$x2 + $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
        rect mvpsd [expr {$x2 - $outer}] [expr {$y1 - $outer}] [expr {$x2 - $inner}] [expr {$y2 + $outer}]
    }
}

# n-well band of the given width on the box centre line, with a 5 V n+ tap along it
proc wellring {x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect nwell [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect nwell [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect nwell [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect nwell [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    tech unlock *
    sky130::guard_ring_draw mvnsc mvnsd
    tech revert
}

# contacts from a ring side (or any li strip on x) up to first metal, and on to second
proc ringtap {x y1 y2 {top m1}} {
    vias mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    if {$top eq "m2"} {
        vias via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# an unnamed copy of a generator cell with its centre on (x, y); the cell is made once
# for each set of parameters, so that many fingers share one definition
proc place {gen x y args} {
    set key [list $gen {*}$args]
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    }
    box values 0 0 0 0
    getcell $::generated($key) child 0 0 parent [grid $x]um [grid $y]um
}
