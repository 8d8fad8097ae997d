# flip_drv: level shifters, floating latches and gate drivers with the bootstrap
# capacitor; writes flip_drv.gds and quits

drc off
snap internal
source ../../layout/draw.tcl
load flip_drv
box values 0 0 0 0

# name drain gate source finger-width length fingers, by body
set groups {
    nv {
        M18 FXB FLIPX VSS 1 0.5 1      M20 FNB FLIPN VSS 1 0.5 1
        M3 IDLE FLIPX VSS 1 0.5 1      M4 IDLE FLIPN VSS 1 0.5 1
        M27 HOLD FLIPX VSS 0.42 1 1    M28 HOLD FLIPN VSS 0.42 1 1
        M6 ANY IDLE VSS 1 0.5 1        M8 DLY ANY VSS 0.42 8 1
        M10 ANYD DLY VSS 1 0.5 1       M12 IDLED ANYD VSS 1 0.5 1
        M15 CLAMP ANY VSS 1 0.5 1      M16 CLAMP ANYD VSS 1 0.5 1
        M75 CLAMPB CLAMP VSS 1 0.5 1   M21 S CLAMP VSS 5 0.5 2
        M30 QXB FLIPX SETX 2 0.5 1     M50 QNB FLIPN SETN 2 0.5 1
        M31 SETX IDLED SETX2 2 0.5 1   M51 SETN IDLED SETN2 2 0.5 1
        M42 SETX2 CLAMPB VSS 2 0.5 1   M62 SETN2 CLAMPB VSS 2 0.5 1
        M32 QX FXB VSS 1 1 1           M52 QN FNB VSS 1 1 1
        M33 QX HOLD VSS 0.42 4 1       M53 QN HOLD VSS 0.42 4 1
    }
    pv {
        M17 FXB FLIPX VDD 2 0.5 1      M19 FNB FLIPN VDD 2 0.5 1
        M1 NOR1 FLIPX VDD 2 0.5 1      M2 IDLE FLIPN NOR1 2 0.5 1
        M5 ANY IDLE VDD 2 0.5 1        M7 DLY ANY VDD 0.42 8 1
        M9 ANYD DLY VDD 2 0.5 1        M11 IDLED ANYD VDD 2 0.5 1
        M13 NOR2 ANY VDD 2 0.5 1       M14 CLAMP ANYD NOR2 2 0.5 1
        M74 CLAMPB CLAMP VDD 2 0.5 1
    }
    pc {
        M23 H1 VSS VCC 0.42 20 1       M24 H2 VSS H1 0.42 20 1
        M25 H3 VSS H2 0.42 20 1        M26 HOLD VSS H3 0.42 20 1
    }
    nf {
        M35 QX QXB S 1 0.5 1           M55 QN QNB S 1 0.5 1
        M37 QXB QX S 1 0.5 1           M57 QNB QN S 1 0.5 1
        M39 AX QX S 2 0.5 1            M59 AN QN S 2 0.5 1
        M72 CHG QXB C1N 1 0.5 1        M73 C1N QNB S 1 0.5 1
        MINX EX DX S 0.5 0.5 1         MINN EN DN S 0.5 0.5 1
        MANX PGX QX NGX 2 0.5 1        MANN PGN QN NGN 2 0.5 1
        MBNX NGX EX S 2 0.5 1          MBNN NGN EN S 2 0.5 1
        M41 GX AX S 10 0.5 4           M61 GN AN S 10 0.5 4
    }
    pf {
        M34 QX QXB BOOT 0.42 2 1       M54 QN QNB BOOT 0.42 2 1
        M36 QXB QX BOOT 0.42 2 1       M56 QNB QN BOOT 0.42 2 1
        M38 AX QX BOOT 4 0.5 1         M58 AN QN BOOT 4 0.5 1
        M70 CHG QXB BOOT 1 0.5 1       M71 CHG QNB BOOT 1 0.5 1
        MIPX EX DX BOOT 1 0.5 1        MIPN EN DN BOOT 1 0.5 1
        MAPX PGX QX BOOT 2 0.5 1       MAPN PGN QN BOOT 2 0.5 1
        MBPX PGX EX BOOT 2 0.5 1       MBPN PGN EN BOOT 2 0.5 1
        MWX WX AX BOOT 2 0.5 1         MWN WN AN BOOT 2 0.5 1
        M22 BOOT CHG VCC 5 0.5 2
        M40 GX PGX BOOT 10 0.5 8       M60 GN PGN BOOT 10 0.5 8
    }
}

# every terminal becomes a second-metal stub from (x, y) to its net's track
set stubs {}
proc stub {net x y} {
    lappend ::stubs [list $net [grid $x] [grid $y]]
}

# device row, groups left to right with room for their wells
set gaps {nv 0 pv 6 pc 8 nf 16 pf 6}
set cursor 0.0
foreach {group list} $groups {
    set cursor [expr {$cursor + [dict get $gaps $group]}]
    set first($group) $cursor
    set high($group) 0.0
    set type [expr {[string index $group 0] eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    set rise [expr {[string index $group 0] eq "n" ? 0.275 : 0.32}]
    foreach {name drain gate source w l nf} $list {
        set pitch [expr {$l + 0.29}]
        set span [expr {$nf * $pitch}]
        set x [expr {$cursor + $span / 2.0 + 0.3}]
        transistor X$name $type $x 0 $w $l $nf 1
        set yg [expr {$w / 2.0 + $rise}]
        set xg [expr {$x + $span / 2.0 + 0.8}]
        rect m1 [expr {$x - $span / 2.0 + $pitch / 2.0 - 0.23}] [expr {$yg - 0.115}] $xg [expr {$yg + 0.115}]
        via via1 $xg $yg
        stub $gate $xg $yg
        if {$nf == 1} {
            via via1 [expr {$x - $span / 2.0}] 0
            via via1 [expr {$x + $span / 2.0}] 0
            stub $drain [expr {$x - $span / 2.0}] 0
            stub $source [expr {$x + $span / 2.0}] 0
        } else {
            # sources on a lower bus lifted over the drain bus on third metal
            set h [expr {$w / 2.0}]
            rect m2 [expr {$x - $span / 2.0 - 0.15}] [expr {0.1 - $h}] [expr {$x + $span / 2.0 + 0.15}] -0.25
            rect m2 [expr {$x - $span / 2.0 - 0.15}] 0.25 [expr {$x + $span / 2.0 + 0.15}] [expr {$h - 0.1}]
            strap $x $l $nf 0 [expr {0.15 - $h}] -0.3
            strap $x $l $nf 1 0.3 [expr {$h - 0.15}]
            set xs [expr {$x - $span / 4.0}]
            set xd [expr {$x + $span / 4.0}]
            set top [expr {$h + 1.3}]
            via via2 $xs [expr {0.4 - $h}]
            rect m3 [expr {$xs - 0.25}] [expr {0.15 - $h}] [expr {$xs + 0.25}] [expr {$top + 0.25}]
            via via2 $xs $top
            stub $source $xs $top
            stub $drain $xd 0.3
        }
        set high($group) [expr {max($high($group), $w / 2.0)}]
        set cursor [expr {$xg + 0.6}]
    }
    set last($group) $cursor
}

# wells and tap rings, each tied by a stub from the left end of its upper side
proc tie {net x y} {
    vias mcon [expr {$x - 0.3}] [expr {$y - 0.085}] [expr {$x + 0.3}] [expr {$y + 0.085}]
    via via1 $x $y
    stub $net $x $y
}
proc span {group} {
    set h [expr {$::high($group) + 3.2}]
    list [expr {$::first($group) - 2.4}] [expr {-$h}] [expr {$::last($group) + 1.6}] $h
}

lassign [span nv] x1 y1 x2 y2
tapring $x1 $y1 $x2 $y2
tie VSS [expr {$x1 + 0.8}] $y2
foreach {group net} {pv VDD pc VCC} {
    lassign [span $group] x1 y1 x2 y2
    ring mvnwell_draw $x1 $y1 $x2 $y2
    tie $net [expr {$x1 + 0.8}] $y2
}

# floating domain: p-well on S and n-well on BOOT inside a deep n-well on BOOT,
# with a p+ ring on VSS outside because S and BOOT swing below VSS
lassign [span nf] x1 y1 x2 y2
tapring $x1 $y1 $x2 $y2
tie S [expr {$x1 + 0.8}] $y2
set dx1 [expr {$x1 - 2.5}]
lassign [span pf] x1 y1 x2 y2
ring mvnwell_draw $x1 $y1 $x2 $y2
tie BOOT [expr {$x1 + 0.8}] $y2
set dx2 [expr {$x2 + 2.5}]
set dy1 [expr {$y1 - 2.5}]
set dy2 [expr {$y2 + 2.5}]
ring mvdeep_nwell_draw $dx1 $dy1 $dx2 $dy2

# one n-well from the pmos ring out to the deep n-well's own, because the wells of the
# wide drivers reach past the ring and leave notches under the spacing rule
rect nwell [expr {$x1 - 0.5}] $dy1 $dx2 $dy2
tie BOOT [expr {$dx1 + 0.8}] [expr {$dy2 + 0.03}]
tapring [expr {$dx1 - 3.0}] [expr {$dy1 - 3.0}] [expr {$dx2 + 3.0}] [expr {$dy2 + 3.0}]
tie VSS [expr {$dx1 - 2.2}] [expr {$dy2 + 3.0}]
puts "deep n-well [expr {$dx2 - $dx1}] x [expr {$dy2 - $dy1}] um"
set channel [expr {$dy2 + 6.0}]

# one third-metal track a net, the nets that also reach the rows above on the upper tracks
set resistors {
    RS1 SR1 S 1p41 216.5   RS2 SR2 SR1 1p41 216.5   RS3 SR3 SR2 1p41 216.5
    RS4 SR4 SR3 1p41 216.5 RS5 SR5 SR4 1p41 216.5   RS6 VSS SR5 1p41 216.5
    RDX DX AX 0p35 360     RDN DN AN 0p35 360
    RWX WX GX 0p35 90      RWN WN GN 0p35 90
}
set capacitors {C1 DLY VSS 10 C3 QXB BOOT 10 C4 QNB BOOT 10 CDX DX S 25 CDN DN S 25}
set ports {FLIPX FLIPN GX GN S VCC VDD VSS BOOT}
set upper {}
foreach {name a b kind l} $resistors {lappend upper $a $b}
foreach {name a b w} $capacitors {lappend upper $a $b}
set nets {}
foreach item [concat $ports [lmap item $stubs {lindex $item 0}] $upper] {
    if {$item ni $nets && $item ni $upper} {lappend nets $item}
}
foreach item $upper {
    if {$item ni $nets} {lappend nets $item}
}
set index 0
foreach net $nets {
    set track($net) [expr {$channel + $index * 1.0}]
    incr index
}
set above [expr {$channel + $index * 1.0 + 4.0}]

# terminals above the channel move sideways to an x that no other stub takes
proc free {net x y direction} {
    set ya $::track($net)
    while 1 {
        set clear 1
        foreach item $::stubs {
            lassign $item other xo yo
            if {$other eq $net || abs($xo - $x) >= 0.85} continue
            set yt $::track($other)
            if {min($y, max($yo, $yt)) + 0.5 > max($ya, min($yo, $yt))} {set clear 0; break}
        }
        if {$clear} {return [grid $x]}
        set x [expr {$x + $direction * 0.05}]
    }
}

# poly resistors in rows above the channel, ends staggered
set row 0
foreach {name a b kind l} $resistors {
    set y [expr {$above + $row * 4.0}]
    set xa [expr {3.0 + $row * 3.3}]
    set xb [expr {$xa + $l + 2.0}]
    if {$kind eq "1p41"} {
        device X$name res_high_po_1p41 1 [expr {($xa + $xb) / 2.0}] $y l $l guard 0
    } else {
        device X$name res_high_po_0p35 1 [expr {($xa + $xb) / 2.0}] $y l $l guard 0
    }
    set xj [free $a $xa $y -1]
    path m1 0.32 $xa $y $xj $y
    via via1 $xj $y
    stub $a $xj $y
    set xj [free $b $xb $y 1]
    path m1 0.32 $xb $y $xj $y
    via via1 $xj $y
    stub $b $xj $y
    incr row
}

# small capacitors in a row; top plate and bottom-plate strip each brought down to a via stack
proc stack {net x y direction} {
    set xj [free $net $x $y $direction]
    path m4 0.5 $x $y $xj $y
    via via3 $xj $y
    via via2 $xj $y
    stub $net $xj $y
}
set y0 [expr {$above + $row * 4.0 + 4.0}]
set x 20.0
foreach {name top bottom w} $capacitors {
    set xc [expr {$x + $w / 2.0 + 1.0}]
    set yc [expr {$y0 + $w / 2.0 + 4.0}]
    device X$name cap_mim_m3_1 0 $xc $yc w $w l $w
    set xt [expr {$xc - 0.73}]
    set xs [expr {$xc + $w / 2.0 + 0.67}]
    set yb [expr {$yc - $w / 2.0}]
    rect m4 [expr {$xt - 0.25}] [expr {$yb - 2.5}] [expr {$xt + 0.25}] [expr {$yb + 0.5}]
    rect m4 [expr {$xs - 0.24}] [expr {$yb - 2.5}] [expr {$xs + 0.24}] [expr {$yb + 0.5}]
    stack $top $xt [expr {$yb - 2.2}] -1
    stack $bottom $xs [expr {$yb - 2.2}] 1
    set x [expr {$xc + $w / 2.0 + 8.0}]
}

# bootstrap capacitor, 16 by 8 units: top plates joined on fifth metal, bottom-plate
# strips joined above the array and brought down its right side
set pitch 33.06
set yc [expr {$y0 + 25.0 + 14.0 + 4 * $pitch}]
device XC2 cap_mim_m3_1 0 [expr {20.0 + 8 * $pitch}] $yc w 30 l 30 nx 16 ny 8
select cell XC2
lassign [lmap v [box values] {expr {$v / 200.0}}] cx1 cy1 cx2 cy2
select clear
set ym [expr {($cy1 + $cy2) / 2.0}]
rect m5 [expr {$cx1 + 0.4}] [expr {$ym - 2.5}] [expr {$cx2 - 1.5}] [expr {$ym + 2.5}]
for {set k 0} {$k < 16} {incr k} {
    set xk [expr {$cx1 + 0.395 + $k * $pitch}]
    vias via4 [expr {$xk + 1.5}] [expr {$ym - 2.0}] [expr {$xk + 28.1}] [expr {$ym + 2.0}]
    rect m4 [expr {$xk + 30.945}] [expr {$cy2 - 2.0}] [expr {$xk + 31.465}] [expr {$cy2 + 2.9}]
}
rect m4 [expr {$cx1 + 31.34}] [expr {$cy2 + 0.9}] [expr {$cx2 + 4.0}] [expr {$cy2 + 2.9}]
rect m4 [expr {$cx2 + 2.0}] [expr {$cy1 - 3.0}] [expr {$cx2 + 4.0}] [expr {$cy2 + 2.9}]
stack S [expr {$cx2 + 3.0}] [expr {$cy1 - 2.5}] 1
rect m4 [expr {$cx1 + 1.0}] [expr {$cy1 - 3.0}] [expr {$cx1 + 3.0}] [expr {$cy1 + 2.0}]
stack BOOT [expr {$cx1 + 2.0}] [expr {$cy1 - 2.5}] -1

# stubs of different nets must not meet where their spans overlap
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $stubs $i] net x y
    set ya [expr {min($y, $track($net))}]
    set yb [expr {max($y, $track($net))}]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $stubs $j] other xo yo
        if {$other eq $net || abs($xo - $x) >= 0.75} continue
        if {min($yb, max($yo, $track($other))) + 0.5 > max($ya, min($yo, $track($other)))} {
            puts "stub clash: $net at $x $y and $other at $xo $yo"
        }
    }
}

# stubs down or up to the tracks
set edge -4.0
foreach net $nets {
    set low($net) 1e9
    set far($net) -1e9
}
foreach item $stubs {
    lassign $item net x y
    set yt $track($net)
    rect m2 [expr {$x - 0.15}] [expr {min($y, $yt)}] [expr {$x + 0.15}] [expr {max($y, $yt)}]
    set near ""
    foreach xv [lindex [array get landed $net] 1] {
        if {abs($xv - $x) < 0.8} {set near $xv}
    }
    if {$near eq ""} {
        via via2 $x $yt
        lappend landed($net) $x
    } else {
        # too close to a via of its own net for a second one, so joined to it on second metal
        rect m2 [expr {min($x, $near) - 0.2}] [expr {$yt - 0.2}] [expr {max($x, $near) + 0.2}] [expr {$yt + 0.2}]
    }
    set low($net) [expr {min($low($net), $x)}]
    set far($net) [expr {max($far($net), $x)}]
}
foreach net $nets {
    if {$net in $ports} {set low($net) $edge}
    rect m3 [expr {$low($net) - 0.25}] [expr {$track($net) - 0.25}] [expr {$far($net) + 0.25}] [expr {$track($net) + 0.25}]
}

# ports at the left edge of the channel
set index 1
foreach net $ports {
    set yt $track($net)
    pin $net $index m3 [expr {$edge - 0.25}] [expr {$yt - 0.25}] [expr {$edge + 1.75}] [expr {$yt + 0.25}]
    incr index
}

select top cell
puts "bbox [lmap v [box values] {expr {$v / 200.0}}]"
gds write flip_drv.gds
quit -noprompt
