# deep n-well test cell: one small follower in its own p-well, with a substrate tap

set width 4
set length 0.15
set fingers 2
set strap 0.5

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

load dnwtest
set geometry [follower $width $length $fingers $strap]

# substrate tap below the deep n-well
lassign [dict get $geometry outer] ox1 oy1 ox2 oy2
set tap_y [expr {$oy1 - 1.0}]
rect psd -0.3 [expr {$tap_y - 0.2}] 0.3 [expr {$tap_y + 0.2}]
rect psc -0.085 [expr {$tap_y - 0.085}] 0.085 [expr {$tap_y + 0.085}]
rect li -0.085 [expr {$tap_y - 0.2}] 0.085 [expr {$tap_y + 0.2}]
stack 0 $tap_y li m1

# ports
lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
pin g m3 $gx1 $gy1 $gx2 $gy2
lassign [dict get $geometry drain] dx1 dy1 dx2 dy2
pin vdd m2 [expr {$dx2 - 0.5}] $dy1 $dx2 $dy2
lassign [dict get $geometry source] sx1 sy1 sx2 sy2
pin s m2 [expr {$sx2 - 0.5}] $sy1 $sx2 $sy2
pin vss m1 -0.185 [expr {$tap_y - 0.185}] 0.185 [expr {$tap_y + 0.185}]

well_report dnwtest $geometry
cd $out
gds write dnwtest
quit -noprompt
