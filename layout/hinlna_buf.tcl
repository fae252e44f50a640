# output buffer follower MB with its sink RSB

set mb_width 50
set mb_length 0.15
set mb_fingers 10
set strap 1.0
set rsb_width 5.73
set rsb_length 14.6
set gap 1.0

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

check_sizes [file normalize [file join $here .. build xschem hinlna_buf.spice]] [list \
    XMB [list W $mb_width L $mb_length nf $mb_fingers] \
    XRSB [list W $rsb_width L $rsb_length]]

load hinlna_buf
set mb [follower $mb_width $mb_length $mb_fingers $strap]
well_report hinlna_buf $mb

# RSB beside the source strap
lassign [dict get $mb source] sx1 sy1 sx2 sy2
lassign [dict get $mb outer] ox1 oy1 ox2 oy2
set cy [expr {($sy1 + $sy2) / 2.0}]
set rsb [resistor hinlna_buf_rsb $rsb_width $rsb_length [expr {$ox2 + $gap}] $cy right]

# rfout: source strap onto the left end of RSB
source_to_resistor [dict get $mb source] $rsb

# vss: rail on the ring's lower side
lassign [vss_rail $rsb $rsb] rail_x1 rail_y
resistor_to_rail $rsb

# ports
lassign [dict get $mb gate] gx1 gy1 gx2 gy2
pin out m3 $gx1 $gy1 $gx2 $gy2
lassign [dict get $mb drain] dx1 dy1 dx2 dy2
pin vdda m2 [expr {$dx2 - 0.5}] $dy1 $dx2 $dy2
pin rfout m2 $sx2 $sy1 [expr {$sx2 + 0.5}] $sy2
pin vss m1 $rail_x1 [expr {$rail_y - 0.185}] [expr {$rail_x1 + 1}] [expr {$rail_y + 0.185}]

cd $out
gds write hinlna_buf
quit -noprompt
