# ad_pass: pass device of the active diode with its body switches; writes ad_pass.gds and quits

drc off
snap internal
source ../../layout/draw.tcl
load ad_pass
box values 0 0 0 0

# pass device, gates up
set xp 13.5
transistor XMP1 pfet_g5v0d10v5 $xp 5.0 10 0.5 30 1

# body switches beside it, both in the same well
set xa 28.0
set xb 30.5
transistor XMB1 pfet_g5v0d10v5 $xa 5.0 2 0.5 1 -1
transistor XMB2 pfet_g5v0d10v5 $xb 5.0 2 0.5 1 1

# VR below, VNVC above, on second metal across the fingers
rect m2 1.0 0.3 31.2 4.6
rect m2 1.0 5.4 31.2 9.7
strap $xp 0.5 30 1 0.4 4.5
strap $xp 0.5 30 0 5.5 9.6
rect m1 [expr {$xp - 11.685}] 10.205 [expr {$xp + 11.685}] 10.6

# xmb1: source to VNVC, gate to VR
vias via1 [expr {$xa - 0.525}] 5.5 [expr {$xa - 0.265}] 5.9
rect m1 [expr {$xa - 0.15}] 3.0 [expr {$xa + 0.15}] 3.795
vias via1 [expr {$xa - 0.13}] 3.0 [expr {$xa + 0.13}] 3.4

# xmb2: source to VR, gate to VNVC
vias via1 [expr {$xb + 0.265}] 4.1 [expr {$xb + 0.525}] 4.5
rect m1 [expr {$xb - 0.15}] 6.205 [expr {$xb + 0.15}] 7.3
vias via1 [expr {$xb - 0.13}] 6.8 [expr {$xb + 0.13}] 7.2

# drains of both switches to the well ring
rect m1 [expr {$xa + 0.28}] 4.8 [expr {$xb - 0.28}] 5.2
rect m1 29.05 4.8 29.45 11.6
ring mvnwell_draw 0.2 -1.3 32.4 11.5
vias mcon 28.9 11.415 29.6 11.585

# substrate ring on VSS around the well
tapring -2.3 -3.8 34.9 14.0
ringtap -2.3 2.0 8.0

pin VNVC 1 m2 1.0 5.4 3.0 9.7
pin VR 2 m2 1.0 0.3 3.0 4.6
pin GATE 3 m1 [expr {$xp - 1.0}] 10.205 [expr {$xp + 1.0}] 10.6
pin VSS 4 m1 -2.415 3.0 -2.185 7.0
pin BODY 5 m1 29.05 8.0 29.45 10.0

gds write ad_pass.gds
quit -noprompt
