# nvc: cross-coupled negative voltage converter; writes nvc.gds and quits

drc off
snap internal
source ../../layout/draw.tcl
load nvc
box values 0 0 0 0

# PZP column on the left, PZN column on the right
set xl 9.5
set xr 28.5

# nmos pair, gates up
transistor XM1 nfet_g5v0d10v5 $xl 5.0 10 0.5 6 1
transistor XM2 nfet_g5v0d10v5 $xr 5.0 10 0.5 6 1

# pmos pair, gates down
transistor XM3 pfet_g5v0d10v5 $xl 24.5 10 0.5 20 -1
transistor XM4 pfet_g5v0d10v5 $xr 24.5 10 0.5 20 -1

# drains below, sources above, on second metal across the fingers
foreach x [list $xl $xr] {
    rect m2 [expr {$x - 2.6}] 0.3 [expr {$x + 2.6}] 4.6
    strap $x 0.5 6 1 0.4 4.5
    strap $x 0.5 6 0 5.5 9.6
    rect m1 [expr {$x - 2.205}] 10.16 [expr {$x + 2.205}] 10.56

    rect m2 [expr {$x - 7.3}] 19.8 [expr {$x + 7.3}] 24.1
    strap $x 0.5 20 1 19.9 24.0
    strap $x 0.5 20 0 25.0 29.1
    rect m1 [expr {$x - 7.735}] 18.9 [expr {$x + 7.735}] 19.295
}

# PZP and PZN swing below VSS, so the nmos sit in a p+ ring on VSS inside an n-well ring
tapring 5.6 -1.5 32.4 11.5
rect m2 5.3 5.4 32.7 9.7
foreach x {5.6 32.4} {ringtap $x 5.5 9.6 m2}
wellring 3.1 -3.8 34.9 14.0 1.8

# pmos well and its ring on VNVC
ring mvnwell_draw 0.2 18.1 37.8 30.8
rect m2 -0.1 24.9 38.1 29.2
foreach x {0.2 37.8} {ringtap $x 19.5 29.1 m2}

# n-well ring of the nmos to VNVC
ringtap 3.1 2.0 12.0
path m1 0.6 3.1 2.0 3.1 16.0 0.2 16.0 0.2 19.5

# gates crossed: each gate pair joins the other column's drains through a channel track
rect m2 6.9 15.2 31.1 16.7
rect m2 6.9 17.1 31.1 18.6
foreach dx {-1.5 0.0 1.5} {
    set x [expr {$xl + $dx}]
    rect m1 [expr {$x - 0.3}] 10.16 [expr {$x + 0.3}] 19.295
    vias via1 [expr {$x - 0.13}] 17.2 [expr {$x + 0.13}] 18.5
    set x [expr {$xr + $dx}]
    rect m1 [expr {$x - 0.3}] 10.16 [expr {$x + 0.3}] 19.295
    vias via1 [expr {$x - 0.13}] 15.3 [expr {$x + 0.13}] 16.6
}

# drain straps on third metal, one a column
rect m3 [expr {$xl - 2.5}] 0.3 [expr {$xl + 2.5}] 24.1
rect m3 [expr {$xr - 2.5}] 0.3 [expr {$xr + 2.5}] 24.1
foreach {x y1 y2} [list $xl 0.4 4.5 $xl 15.3 16.6 $xl 19.9 24.0 $xr 0.4 4.5 $xr 17.2 18.5 $xr 19.9 24.0] {
    vias via2 [expr {$x - 2.4}] $y1 [expr {$x + 2.4}] $y2
}

# balance capacitor on PZP, six 30 um units; bottom plates on VSS
device CBAL cap_mim_m3_1 0 48.99 71.6 w 30 l 30 nx 3 ny 2

# PZP up its third-metal column to the first top plate
rect m3 [expr {$xl - 2.5}] 24.1 [expr {$xl + 2.5}] 38.0
vias via3 [expr {$xl - 2.3}] 35.0 [expr {$xl + 2.3}] 37.8
rect m4 [expr {$xl - 2.5}] 34.8 [expr {$xl + 2.5}] 45.0

# top plates joined on fifth metal
rect m5 0.4 69.5 96.2 74.5
foreach x1 {0.395 33.455 66.515} {
    vias via4 [expr {$x1 + 1.5}] 70.0 [expr {$x1 + 28.1}] 74.0
}

# bottom-plate strips joined above the array, down the right side to the VSS bar
foreach x1 {31.34 64.4 97.46} {
    rect m4 $x1 103.0 [expr {$x1 + 0.52}] 107.0
}
rect m4 31.34 106.0 102.0 108.0
rect m4 100.0 5.4 102.0 108.0
rect m3 100.0 5.4 102.0 9.7
vias via3 100.2 5.6 101.8 9.5
vias via2 100.2 5.6 101.8 9.5
rect m2 32.7 5.4 102.0 9.7

pin PZP 1 m3 [expr {$xl - 2.5}] 12.0 [expr {$xl + 2.5}] 14.0
pin PZN 2 m3 [expr {$xr - 2.5}] 12.0 [expr {$xr + 2.5}] 14.0
pin VNVC 3 m2 17.5 24.9 20.5 29.2
pin VSS 4 m2 17.5 5.4 20.5 9.7

gds write nvc.gds
quit -noprompt
