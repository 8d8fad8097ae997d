# flip_sw: the flip switch with its LX clamps; writes flip_sw.gds and quits

drc off
snap internal
source ../../layout/draw.tcl
load flip_sw
box values 0 0 0 0

set pairs 30
set rows 6
set pitch 12.5
set step 1.58
set left -0.935
set right [expr {(2 * $pairs - 1) * $step + 0.935}]
set top [expr {($rows - 1) * $pitch}]
set mid [expr {($rows / 2 - 0.5) * $pitch}]

# Body taps are 2 um islands 18 um apart on a first-metal line, staggered from one row
# to the next, and not continuous strips. Resistance extraction turns a continuous tap,
# or a column of taps, under rows of bodies into a dense mesh of resistors on S, which
# slowed a flip bench on the extracted switch more than tenfold.
proc island {x y horizontal} {
    set a [expr {$horizontal ? 1.0 : 0.3}]
    set b [expr {$horizontal ? 0.3 : 1.0}]
    rect mvpsd [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    set a [expr {$horizontal ? 0.7 : 0.085}]
    set b [expr {$horizontal ? 0.085 : 0.7}]
    box values [grid [expr {$x - $a}]]um [grid [expr {$y - $b}]]um [grid [expr {$x + $a}]]um [grid [expr {$y + $b}]]um
    sky130::mvsubconn_draw
    vias mcon [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

proc islands {x1 x2 y {offset 0.0}} {
    for {set x [expr {$x1 + 1.5 + $offset}]} {$x < $x2 - 1.0} {set x [expr {$x + 18.0}]} {
        island $x $y 1
    }
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# switch rows: an LX finger pair, then a PZN finger pair, sharing the S strips between them
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch}]
    for {set k 0} {$k < 2 * $pairs} {incr k} {
        set x [expr {$k * $step}]
        if {$k % 2} {
            place nfet_g5v0d10v5 $x [expr {$y - 0.155}] w 10 l 0.5 nf 2 guard 0 topc 0 botc 1
            vias via1 [expr {$x - 0.13}] [expr {$y + 0.55}] [expr {$x + 0.13}] [expr {$y + 4.75}]
        } else {
            place nfet_g5v0d10v5 $x [expr {$y + 0.155}] w 10 l 0.5 nf 2 guard 0 topc 1 botc 0
            vias via1 [expr {$x - 0.13}] [expr {$y - 4.75}] [expr {$x + 0.13}] [expr {$y - 0.55}]
        }
    }
    for {set k -1} {$k < 2 * $pairs} {incr k} {
        set x [expr {($k + 0.5) * $step}]
        vias via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
    rect m2 $left [expr {$y - 4.8}] $right [expr {$y - 0.5}]
    rect m2 $left [expr {$y + 0.5}] $right [expr {$y + 4.8}]
    rect m2 [expr {$left - 1.5}] [expr {$y - 0.2}] [expr {$right + 1.5}] [expr {$y + 0.2}]
    rect m1 [expr {$left - 9.0}] [expr {$y + 5.16}] $right [expr {$y + 5.66}]
    rect m1 $left [expr {$y - 5.66}] [expr {$right + 9.0}] [expr {$y - 5.16}]
    vias via1 [expr {$left - 8.63}] [expr {$y + 5.28}] [expr {$left - 8.37}] [expr {$y + 5.54}]
    vias via1 [expr {$right + 8.37}] [expr {$y - 5.54}] [expr {$right + 8.63}] [expr {$y - 5.28}]
}

# gate buses
rect m2 [expr {$left - 9.0}] 5.16 [expr {$left - 8.0}] [expr {$top + 5.66}]
rect m2 [expr {$right + 8.0}] -5.66 [expr {$right + 9.0}] [expr {$top - 5.16}]

# p-well taps on S: rows of islands between the switch rows and beyond them, and a
# column at each end on an S bus
set x1 [expr {$left - 1.5}]
set x2 [expr {$right + 1.5}]
set y1 [expr {-0.5 * $pitch}]
set y2 [expr {$top + 0.5 * $pitch}]
for {set r -1} {$r < $rows} {incr r} {
    set y [expr {($r + 0.5) * $pitch}]
    islands [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y [expr {($r + 1) % 2 * 9.0}]
    foreach x [list $x1 $x2] {
        vias via1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    }
}
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch}]
    foreach x [list $x1 $x2] {
        island $x $y 0
        vias via1 [expr {$x - 0.13}] [expr {$y - 0.7}] [expr {$x + 0.13}] [expr {$y + 0.7}]
    }
}
foreach x [list $x1 $x2] {
    rect m2 [expr {$x - 0.5}] [expr {$y1 - 0.5}] [expr {$x + 0.5}] [expr {$y2 + 0.5}]
}

# deep n-well on VR, substrate ring on VSS
ring mvdeep_nwell_draw [expr {$x1 - 2.5}] [expr {$y1 - 2.5}] [expr {$x2 + 2.5}] [expr {$y2 + 2.5}]
tapring [expr {$x1 - 5.5}] [expr {$y1 - 5.5}] [expr {$x2 + 5.5}] [expr {$y2 + 5.5}]

# LX and PZN straps on third metal, alternating across the rows
set straps [expr {max(2, 2 * ($pairs / 3))}]
set width [expr {($right - $left - ($straps - 1) * 0.4) / $straps}]
for {set i 0} {$i < $straps} {incr i} {
    set xa [expr {$left + $i * ($width + 0.4)}]
    set xb [expr {$xa + $width}]
    rect m3 $xa -5.0 $xb [expr {$top + 5.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $pitch}]
        if {$i % 2} {
            vias via2 [expr {$xa + 0.05}] [expr {$y + 0.55}] [expr {$xb - 0.05}] [expr {$y + 4.75}]
        } else {
            vias via2 [expr {$xa + 0.05}] [expr {$y - 4.75}] [expr {$xb - 0.05}] [expr {$y - 0.55}]
        }
    }
    if {$i % 2} {
        vias via3 [expr {$xa + 0.05}] -4.95 [expr {$xb - 0.05}] [expr {$mid - 0.35}]
    } else {
        vias via3 [expr {$xa + 0.05}] [expr {$mid + 0.35}] [expr {$xb - 0.05}] [expr {$top + 4.95}]
    }
}

# LX over the upper half, PZN over the lower half, on both top metals
rect m4 $left [expr {$mid + 0.3}] $right [expr {$top + 5.0}]
rect m4 $left -5.0 $right [expr {$mid - 0.3}]
vias via4 [expr {$left + 0.2}] [expr {$mid + 1.2}] [expr {$right - 0.2}] [expr {$top + 4.8}]
vias via4 [expr {$left + 0.2}] -4.8 [expr {$right - 0.2}] [expr {$mid - 1.2}]

# S up to fourth metal at the left
vias via2 [expr {$x1 - 0.35}] $y1 [expr {$x1 + 0.35}] $y2
vias via3 [expr {$x1 - 0.35}] $y1 [expr {$x1 + 0.35}] $y2
rect m4 [expr {$x1 - 3.0}] $y1 [expr {$x1 + 0.4}] $y2

# VR from the deep n-well ring's upper side to a bus on third and fourth metal
set yv [expr {$y2 + 2.53}]
vias mcon [expr {$x1 - 1.5}] [expr {$yv - 0.085}] [expr {$x2 + 1.5}] [expr {$yv + 0.085}]
vias via1 [expr {$x1 - 1.5}] [expr {$yv - 0.13}] [expr {$x2 + 1.5}] [expr {$yv + 0.13}]
vias via2 [expr {$x1 - 1.5}] [expr {$yv - 0.14}] [expr {$x2 + 1.5}] [expr {$yv + 0.14}]
rect m3 [expr {$x1 - 2.5}] [expr {$yv - 0.5}] [expr {$x2 + 2.5}] [expr {$yv + 0.5}]
vias via3 [expr {$x1 - 2.0}] [expr {$yv - 0.45}] [expr {$x2 + 2.0}] [expr {$yv + 0.45}]
rect m4 [expr {$x1 - 2.5}] [expr {$yv - 0.5}] [expr {$x2 + 2.5}] [expr {$yv + 0.5}]

# VSS along the substrate ring's upper side
set yr [expr {$y2 + 5.5}]
vias mcon [expr {$x1 - 4.5}] [expr {$yr - 0.085}] [expr {$x2 + 4.5}] [expr {$yr + 0.085}]
vias via1 [expr {$x1 - 4.5}] [expr {$yr - 0.13}] [expr {$x2 + 4.5}] [expr {$yr + 0.13}]

# LX clamp to VR: diode-connected rows with body taps, in a substrate ring on VSS
set fingers 50
set xa [expr {$left + 1.0}]
set xb [expr {$xa + $fingers * 0.79 + 0.29}]
set xc [expr {($xa + $xb) / 2.0}]
set mx1 [expr {$xa - 2.5}]
set mx2 [expr {$xb + 1.5}]
set my1 [expr {$yr + 5.5}]
set my2 [expr {$my1 + 3 * $pitch}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$my1 + ($r + 0.5) * $pitch}]
    place nfet_g5v0d10v5 $xc $y w 10 l 0.5 nf $fingers guard 0
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$xa + 0.145 + $k * 0.79}]
        if {$k % 2} {
            vias via1 [expr {$x - 0.13}] [expr {$y - 4.75}] [expr {$x + 0.13}] [expr {$y - 0.55}]
        } else {
            vias via1 [expr {$x - 0.13}] [expr {$y + 0.55}] [expr {$x + 0.13}] [expr {$y + 4.75}]
        }
    }
    rect m2 [expr {$xa - 1.3}] [expr {$y - 4.8}] $xb [expr {$y - 0.5}]
    rect m2 $xa [expr {$y + 0.5}] $xb [expr {$y + 4.8}]
    rect m1 [expr {$xa - 1.3}] [expr {$y + 5.16}] $xb [expr {$y + 5.66}]
    rect m1 [expr {$xa - 1.3}] [expr {$y - 5.66}] $xb [expr {$y - 5.16}]
    rect m2 [expr {$xa - 1.3}] [expr {$y - 5.66}] [expr {$xa - 0.7}] [expr {$y + 5.66}]
    vias via1 [expr {$xa - 1.13}] [expr {$y + 5.28}] [expr {$xa - 0.87}] [expr {$y + 5.54}]
    vias via1 [expr {$xa - 1.13}] [expr {$y - 5.54}] [expr {$xa - 0.87}] [expr {$y - 5.28}]
}
for {set r 0} {$r <= 3} {incr r} {
    islands $mx1 $mx2 [expr {$my1 + $r * $pitch}]
}
rect m1 $mx1 $my1 [expr {$mx1 + 0.5}] $my2
vias via1 [expr {$mx1 - 0.4}] [expr {$my1 - 0.13}] [expr {$mx1 + 0.9}] [expr {$my1 + 0.13}]
rect m2 [expr {$mx1 - 0.4}] $yr [expr {$mx1 + 0.9}] $my1

# its guard ring is an n-well on VR, which collects what the LX drains inject into the
# substrate whenever LX falls below VSS
set gy1 [expr {$my1 - 3.0}]
wellring [expr {$mx1 - 3.0}] $gy1 [expr {$mx2 + 3.0}] [expr {$my2 + 3.0}] 1.8

# its LX and VR on third metal; VR runs down to the bus
set straps 8
set width [expr {($xb - $xa - ($straps - 1) * 0.4) / $straps}]
for {set i 0} {$i < $straps} {incr i} {
    set sa [expr {$xa + $i * ($width + 0.4)}]
    set sb [expr {$sa + $width}]
    if {$i % 2} {
        rect m3 $sa [expr {$yv - 0.5}] $sb [expr {$my2 - 1.45}]
        vias mcon [expr {$sa + 0.3}] [expr {$gy1 - 0.085}] [expr {$sb - 0.3}] [expr {$gy1 + 0.085}]
        vias via1 [expr {$sa + 0.3}] [expr {$gy1 - 0.13}] [expr {$sb - 0.3}] [expr {$gy1 + 0.13}]
        vias via2 [expr {$sa + 0.3}] [expr {$gy1 - 0.14}] [expr {$sb - 0.3}] [expr {$gy1 + 0.14}]
    } else {
        rect m3 $sa [expr {$my1 + 1.45}] $sb [expr {$my2 - 1.45}]
        vias via3 [expr {$sa + 0.05}] [expr {$my1 + 1.5}] [expr {$sb - 0.05}] [expr {$my2 - 1.5}]
    }
    for {set r 0} {$r < 3} {incr r} {
        set y [expr {$my1 + ($r + 0.5) * $pitch}]
        if {$i % 2} {
            vias via2 [expr {$sa + 0.05}] [expr {$y + 0.55}] [expr {$sb - 0.05}] [expr {$y + 4.75}]
        } else {
            vias via2 [expr {$sa + 0.05}] [expr {$y - 4.75}] [expr {$sb - 0.05}] [expr {$y - 0.55}]
        }
    }
}
rect m4 $xa [expr {$my1 + 1.45}] $xb [expr {$my2 - 1.45}]
vias via4 [expr {$xa + 0.2}] [expr {$my1 + 1.65}] [expr {$xb - 0.2}] [expr {$my2 - 1.65}]

# LX clamp to VSS: ten n+ strips of 4 x 45 um with p+ strips on VSS between them, so that
# no part of the junction lies more than 2.3 um from a tap. As one square in a ring, its
# anode reached VSS through about 400 ohm of p-well sheet in the extraction.
set strips 10
set spacing 4.85
set hx [expr {$strips * $spacing / 2.0}]
set hy 23.01
set xd [expr {$mx2 + 6.0 + $hx + 4.0}]
set yd [expr {$my1 - 1.5 + $hy + 4.0}]
place diode_pw2nd_05v5 $xd $yd w 4 l 45 nx $strips ny 1 doverlap 1
for {set k 0} {$k < $strips} {incr k} {
    set x [expr {$xd + ($k - ($strips - 1) / 2.0) * $spacing}]
    vias via1 [expr {$x - 1.7}] [expr {$yd - 22.2}] [expr {$x + 1.7}] [expr {$yd + 22.2}]
}
for {set k 0} {$k <= $strips} {incr k} {
    set x [expr {$xd - $hx + $k * $spacing}]
    vias mcon [expr {$x - 0.085}] [expr {$yd - $hy + 0.5}] [expr {$x + 0.085}] [expr {$yd + $hy - 0.5}]
    rect m1 [expr {$x - 0.115}] [expr {$yd - $hy}] [expr {$x + 0.115}] [expr {$yd + $hy}]
}
foreach y [list [expr {$yd - $hy}] [expr {$yd + $hy}]] {
    vias mcon [expr {$xd - $hx + 0.5}] [expr {$y - 0.085}] [expr {$xd + $hx - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$xd - $hx - 0.115}] [expr {$y - 0.13}] [expr {$xd + $hx + 0.115}] [expr {$y + 0.13}]
}
rect m2 [expr {$xd - $hx + 0.3}] [expr {$yd - 22.25}] [expr {$xd + $hx - 0.3}] [expr {$yd + 22.25}]
foreach kind {via2 via3 via4} {
    vias $kind [expr {$xd - $hx + 0.9}] [expr {$yd - 21.9}] [expr {$xd + $hx - 0.9}] [expr {$yd + 21.9}]
}
set xv [expr {$xd - $hx - 0.4}]
rect m1 [expr {$xv - 0.2}] [expr {$yd - $hy + 0.5}] [expr {$xd - $hx + 0.115}] [expr {$yd + $hy - 0.5}]
vias via1 [expr {$xv - 0.13}] [expr {$yd - $hy + 0.5}] [expr {$xv + 0.13}] [expr {$yd + $hy - 0.5}]
vias via2 [expr {$xv - 0.14}] [expr {$yd - $hy + 0.5}] [expr {$xv + 0.14}] [expr {$yd + $hy - 0.5}]
rect m3 [expr {$xv - 0.4}] [expr {$yd - $hy + 0.45}] [expr {$xv + 0.4}] [expr {$yd + $hy - 0.45}]
vias via1 [expr {$xd - $hx + 0.5}] [expr {$yd - $hy - 0.13}] [expr {$xd - 10.0}] [expr {$yd - $hy + 0.13}]
rect m2 [expr {$xd - $hx + 0.5}] $yr [expr {$xd - $hx + 2.5}] [expr {$yd - $hy}]
set wx [expr {$hx + 3.0}]
set wy [expr {$hy + 3.0}]
wellring [expr {$xd - $wx}] [expr {$yd - $wy}] [expr {$xd + $wx}] [expr {$yd + $wy}] 1.8
vias mcon [expr {$xd + 2.0}] [expr {$yd - $wy - 0.085}] [expr {$xd + 20.0}] [expr {$yd - $wy + 0.085}]
vias via1 [expr {$xd + 2.0}] [expr {$yd - $wy - 0.13}] [expr {$xd + 20.0}] [expr {$yd - $wy + 0.13}]
vias via2 [expr {$xd + 2.0}] [expr {$yd - $wy - 0.14}] [expr {$xd + 20.0}] [expr {$yd - $wy + 0.14}]
rect m3 [expr {$xd + 2.0}] [expr {$yv - 0.5}] [expr {$xd + 20.0}] [expr {$yd - $wy + 0.2}]

# LX on fifth metal over the upper half of the switch and both clamps
set ytop [expr {$yd + $wy + 1.0}]
rect m5 $left [expr {$mid + 1.0}] [expr {$xd + $hx - 0.66}] $ytop
set ybot [expr {$y1 - 6.5}]
rect m5 $left $ybot $right [expr {$mid - 1.0}]

# ports
set xm [expr {($left + $right) / 2.0}]
pin LX 1 m5 [expr {$xm - 10.0}] [expr {$ytop - 2.0}] [expr {$xm + 10.0}] $ytop
pin PZN 2 m5 [expr {$xm - 10.0}] $ybot [expr {$xm + 10.0}] [expr {$ybot + 2.0}]
pin GX 3 m2 [expr {$left - 9.0}] [expr {$top + 4.66}] [expr {$left - 8.0}] [expr {$top + 5.66}]
pin GN 4 m2 [expr {$right + 8.0}] -5.66 [expr {$right + 9.0}] -4.66
pin S 5 m4 [expr {$x1 - 3.0}] $y1 [expr {$x1 - 1.0}] [expr {$y1 + 2.0}]
pin VR 6 m4 [expr {$x1 - 2.5}] [expr {$yv - 0.5}] [expr {$x1 - 0.5}] [expr {$yv + 0.5}]
pin VSS 7 m3 [expr {$xv - 0.4}] [expr {$yd - 1.0}] [expr {$xv + 0.4}] [expr {$yd + 1.0}]

gds write flip_sw.gds

select top cell
drc style drc(full)
drc check
drc catchup
puts "flip_sw: [drc list count total] drc errors"
quit -noprompt
