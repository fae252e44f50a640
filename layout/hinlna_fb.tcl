# feedback follower MF with its sink RS and the feedback resistor RF

set mf_width 120
set mf_length 0.15
set mf_fingers 24
set strap 1.0
set rs_width 5.73
set rs_length 22
set rf_width 5.73
set rf_length 1.4
set gap 1.0

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

check_sizes [file normalize [file join $here .. build xschem hinlna_fb.spice]] [list \
    XMF [list W $mf_width L $mf_length nf $mf_fingers] \
    XRS [list W $rs_width L $rs_length] \
    XRF [list W $rf_width L $rf_length]]

load hinlna_fb
set mf [follower $mf_width $mf_length $mf_fingers $strap]
well_report hinlna_fb $mf

# RS beside the source strap, RF beyond it
lassign [dict get $mf source] sx1 sy1 sx2 sy2
lassign [dict get $mf outer] ox1 oy1 ox2 oy2
set cy [expr {($sy1 + $sy2) / 2.0}]
set rs [resistor hinlna_fb_rs $rs_width $rs_length [expr {$ox2 + $gap}] $cy right]
set rf [resistor hinlna_fb_rf $rf_width $rf_length [expr {[lindex [dict get $rs extent] 2] + $gap}] $cy {}]

# fs: source strap onto the left end of RS
source_to_resistor [dict get $mf source] $rs

# vss: rail under both rings
lassign [vss_rail $rs $rf] rail_x1 rail_y
resistor_to_rail $rs

# rfin on met3 at the right end of RF
lassign [dict get $rf right] qx1 qy1 qx2 qy2
set rfin_x [expr {($qx1 + $qx2) / 2.0}]
stack $rfin_x $cy m1 m3
rect m3 [expr {$rfin_x - 0.5}] [expr {$cy - 0.5}] [expr {$rfin_x + 0.5}] [expr {$cy + 0.5}]

# ports
lassign [dict get $mf gate] gx1 gy1 gx2 gy2
pin out m3 $gx1 $gy1 $gx2 $gy2
lassign [dict get $mf drain] dx1 dy1 dx2 dy2
pin vdda m2 [expr {$dx2 - 0.5}] $dy1 $dx2 $dy2
pin fs m2 $sx2 $sy1 [expr {$sx2 + 0.5}] $sy2
lassign [dict get $rf left] fx1 fy1 fx2 fy2
pin fbk m1 $fx1 $fy1 $fx2 $fy2
pin rfin m3 [expr {$rfin_x - 0.5}] [expr {$cy - 0.5}] [expr {$rfin_x + 0.5}] [expr {$cy + 0.5}]
pin vss m1 $rail_x1 [expr {$rail_y - 0.185}] [expr {$rail_x1 + 1}] [expr {$rail_y + 0.185}]

cd $out
gds write hinlna_fb
quit -noprompt
