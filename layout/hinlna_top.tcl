# the macro: the five leaves placed and joined by explicit paths, no router
#
#   bias (turned over, pins down)
#   channel: bias and control tracks on met3
#   pdctl | core
#   channel: rfin on met3
#   pdctl | buf (mirrored) | fb
#   vss strap on met4 along the bottom edge

set margin 7.0
set gap 5.0
set track 0.9

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

foreach leaf {hinlna_pdctl hinlna_bias hinlna_core hinlna_fb hinlna_buf} {
    gds read [file join $out $leaf.gds]
}

# pin boxes and outline of a leaf, in its own um
proc leaf_pins {cell names} {
    load $cell
    select top cell
    set pins [dict create bbox [lmap v [select bbox] {magic::i2u $v}]]
    foreach name $names {
        findlabel $name
        dict set pins $name [lmap v [box values] {magic::i2u $v}]
    }
    select clear
    return $pins
}

# places a leaf with its outline's lower left at (x, y) and returns a
# transform for its pins: orientation 0, h (mirrored in x) or 180
proc put {cell orientation x y} {
    box values 0 0 0 0
    getcell $cell $orientation
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1
    move e [on_grid [expr {$x - $x1}]]um
    move n [on_grid [expr {$y - $y1}]]um
    select clear
    return [list $orientation [on_grid $x] [on_grid $y]]
}

proc at {placement pins name} {
    lassign $placement orientation x y
    lassign [dict get $pins bbox] bx1 by1 bx2 by2
    lassign [dict get $pins $name] x1 y1 x2 y2
    switch $orientation {
        0 {return [list [expr {$x + $x1 - $bx1}] [expr {$y + $y1 - $by1}] [expr {$x + $x2 - $bx1}] [expr {$y + $y2 - $by1}]]}
        h {return [list [expr {$x + $bx2 - $x2}] [expr {$y + $y1 - $by1}] [expr {$x + $bx2 - $x1}] [expr {$y + $y2 - $by1}]]}
        180 {return [list [expr {$x + $bx2 - $x2}] [expr {$y + $by2 - $y2}] [expr {$x + $bx2 - $x1}] [expr {$y + $by2 - $y1}]]}
    }
}

# a via stack whose met3 and met4 pads are large enough for their minimum area
proc tower {x y from to} {
    stack $x $y $from $to
    set order {li m1 m2 m3 m4}
    foreach layer {m3 m4} {
        set i [lsearch $order $layer]
        if {$i >= [lsearch $order $from] && $i <= [lsearch $order $to]} {
            rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# metal on every layer from one to another over a box, with the vias between
# painted as areas, so that magic fills each with an array of cuts
proc drop {x1 y1 x2 y2 from to} {
    set order {m1 m2 m3 m4 m5}
    set vias {m1 via1 m2 via2 m3 via3 m4 via4}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i $first} {$i <= $last} {incr i} {
        paint_rect [lindex $order $i] $x1 $y1 $x2 $y2
    }
    for {set i $first} {$i < $last} {incr i} {
        set inset [expr {[lindex $order $i] eq "m4" ? 0.32 : 0.1}]
        paint_rect [dict get $vias [lindex $order $i]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# pins of the leaves
set pdctl_pins [leaf_pins hinlna_pdctl {en pd fc fcb vss vdd vdda}]
set bias_pins [leaf_pins hinlna_bias {ibias vbp vcas pd fc fcb vdda vss}]
set core_pins [leaf_pins hinlna_core {rfin out vbp vcas vdda vss}]
set fb_pins [leaf_pins hinlna_fb {out fs fbk rfin vdda vss}]
set buf_pins [leaf_pins hinlna_buf {out rfout vdda vss}]
load hinlna_top

# floorplan: the core's vdda rail at the height of the header's vdda pin,
# buf and fb under the core with their gates on either side of out, and the
# deep n-wells at least the keep-out from the macro edge and from each other
lassign [dict get $pdctl_pins bbox] - py1 - py2
lassign [dict get $core_pins bbox] cx1 cy1 cx2 cy2
lassign [dict get $fb_pins bbox] fx1 fy1 fx2 fy2
lassign [dict get $buf_pins bbox] ux1 uy1 ux2 uy2
lassign [dict get $bias_pins bbox] bx1 by1 bx2 by2

set pdctl [put hinlna_pdctl 0 $margin $margin]
set pdctl_x2 [lindex [at $pdctl $pdctl_pins vdda] 2]
set column_x [expr {$pdctl_x2 + $gap}]
set follower_y [expr {$margin + 1.5}]
set follower_top [expr {$follower_y + max($fy2 - $fy1, $uy2 - $uy1)}]
set core_y [expr {$follower_top + $gap}]
set core_x [expr {$column_x + 2.5}]
set core [put hinlna_core 0 $core_x $core_y]
set out_x [lindex [centre [at $core $core_pins out]] 0]

# buf mirrored left of out, fb right of it, 7 um apart at their outlines
set buf [put hinlna_buf h [expr {$out_x - 3.5 - ($ux2 - $ux1)}] $follower_y]
set fb [put hinlna_fb 0 [expr {$out_x + 3.5}] $follower_y]
set core_top [expr {$core_y + $cy2 - $cy1}]
set channel_y [expr {$core_top + 0.6}]
set bias_y [expr {$core_top + 8 * $track + 1.5}]
set bias [put hinlna_bias 180 $core_x $bias_y]

set width [expr {max([lindex [at $fb $fb_pins bbox] 2], $core_x + $cx2 - $cx1) + $margin}]
set height [expr {max($bias_y + $by2 - $by1, $margin + $py2 - $py1) + $margin}]

# out: the core's output down to both follower gates
lassign [centre [at $core $core_pins out]] ox oy
lassign [centre [at $buf $buf_pins out]] gbx gy
lassign [centre [at $fb $fb_pins out]] gfx -
tower $ox $oy m2 m4
tower $gbx $gy m3 m4
tower $gfx $gy m3 m4
path m4 0.4 [list $ox $oy $ox $gy]
path m4 0.4 [list $gbx $gy $gfx $gy]

# fs and fbk joined over the follower
lassign [centre [at $fb $fb_pins fs]] -  fsy
set fsx [expr {[lindex [at $fb $fb_pins fs] 2] - 1.0}]
lassign [centre [at $fb $fb_pins fbk]] fbkx -
tower $fsx $fsy m2 m4
tower $fbkx $fsy m1 m4
path m4 0.6 [list $fsx $fsy $fbkx $fsy]

# rfin: edge pin on met3, over fb's rfin pad, then in the channel under the
# core on met3 and up onto the core's riser
lassign [centre [at $fb $fb_pins rfin]] rx ry
lassign [centre [at $core $core_pins rfin]] rcx rcy
set rfin_track [expr {$core_y - 1.5}]
paint_rect m3 $rx [expr {$ry - 0.5}] $width [expr {$ry + 0.5}]
tower $rx $ry m3 m4
path m4 0.6 [list $rx $ry $rx $rfin_track]
tower $rx $rfin_track m3 m4
path m3 0.6 [list $rx $rfin_track $rcx $rfin_track]
tower $rcx $rfin_track m3 m4
path m4 0.6 [list $rcx $rfin_track $rcx $rcy]
tower $rcx $rcy m3 m4
pin rfin m3 [expr {$width - 1.0}] [expr {$ry - 0.5}] $width [expr {$ry + 0.5}]

# rfout: buf's source strap straight down to the bottom edge on met3
set rfout_x [expr {[lindex [at $buf $buf_pins rfout] 0] + 1.0}]
set rfout_y [lindex [centre [at $buf $buf_pins rfout]] 1]
tower $rfout_x $rfout_y m2 m3
paint_rect m3 [expr {$rfout_x - 0.3}] 0 [expr {$rfout_x + 0.3}] $rfout_y
pin rfout m3 [expr {$rfout_x - 0.3}] 0 [expr {$rfout_x + 0.3}] 1.0

# vdd: the header's strip on its left edge, carried out to the macro edge on
# met4 over its whole length, so that the supply lands along all of it
lassign [at $pdctl $pdctl_pins vdd] vx1 - vx2 -
lassign [at $pdctl $pdctl_pins vdd] - vdd_y1 - vdd_y2
paint_rect m4 0 $vdd_y1 $vx2 $vdd_y2
pin vdd m4 0 $vdd_y1 1.0 $vdd_y2

# vdda: met5 from the header's vdda pin over the core's rail, dropped onto it
# between the vbp and vcas columns; a met4 column over the core's right part
# takes it down to a met5 strap over both followers' drain straps
lassign [at $pdctl $pdctl_pins vdda] ax1 ay1 ax2 ay2
lassign [at $core $core_pins vdda] rx1 ry1 rx2 ry2
lassign [at $core $core_pins vbp] vbp_x1 - vbp_x2 -
lassign [at $core $core_pins vcas] vcas_x1 - vcas_x2 -
lassign [at $buf $buf_pins vdda] bdx1 bdy1 bdx2 bdy2
lassign [at $fb $fb_pins vdda] fdx1 fdy1 fdx2 fdy2
set fb_drop [list [expr {$fdx2 - 7.0}] [expr {$fdx2 - 2.0}]]
lassign $fb_drop fdrop_x1 fdrop_x2
# the header's block is covered by its own met4 combs of vdd and vdda, so
# only via4 is added, along the whole vdda strip on its right edge
paint_rect m5 $ax1 $ay1 $ax2 $ay2
paint_rect via4 [expr {$ax1 + 0.3}] [expr {$ay1 + 0.3}] [expr {$ax2 - 0.3}] [expr {$ay2 - 0.3}]
set strap_y1 [expr {$ry1 - 5.0}]
set strap_y2 [expr {$bias_y - 0.3}]
paint_rect m5 [expr {$ax2 - 20.0}] $strap_y1 $fdrop_x2 $strap_y2
# over MP the rail and MP's source strap are one sheet of met2 about 2.4 um tall
set sheet_y1 [expr {$ry2 - 2.4}]
foreach span [list [list [expr {$rx1 + 2.0}] [expr {$vbp_x1 - 1.0}] $ry1] \
        [list [expr {$vbp_x2 + 1.0}] [expr {$vcas_x1 - 1.0}] $sheet_y1] \
        [list [expr {$vcas_x2 + 1.0}] [expr {$rx2 - 0.5}] $sheet_y1]] {
    lassign $span dx1 dx2 dy1
    if {$dx2 - $dx1 > 1.7} {
        drop $dx1 $dy1 $dx2 $ry2 m2 m4
        drop $dx1 [expr {$dy1 - 0.6}] $dx2 [expr {$ry2 + 0.6}] m4 m5
    }
}
drop $fdrop_x1 $fdy1 $fdrop_x2 $fdy2 m2 m4
drop $fdrop_x1 [expr {$fdy1 - 0.5}] $fdrop_x2 [expr {$fdy2 + 0.5}] m4 m5
paint_rect m4 $fdrop_x1 $fdy1 $fdrop_x2 [expr {$strap_y1 + 5.0}]
drop $fdrop_x1 $strap_y1 $fdrop_x2 [expr {$strap_y1 + 5.0}] m4 m5
set bdrop_x1 [expr {$bdx1 + 0.5}]
set bdrop_x2 [expr {$bdx1 + 5.0}]
drop $bdrop_x1 $bdy1 $bdrop_x2 $bdy2 m2 m4
drop $bdrop_x1 [expr {$bdy1 - 0.5}] $bdrop_x2 [expr {$bdy2 + 0.5}] m4 m5
paint_rect m5 $bdrop_x1 [expr {$fdy1 - 0.8}] $fdrop_x2 [expr {$fdy2 + 0.8}]

# vss: met4 along the bottom edge under every leaf's vss; the core's source
# strap is dropped to met5 wherever no met4 column crosses it, and met5 runs
# down over buf to the bottom strap
# the core's vss pin is the right end of M1's source strap, which runs from
# the core's left edge
lassign [at $core $core_pins vss] - qy1 qx2 qy2
set qx1 [expr {[lindex [at $core $core_pins bbox] 0] + 0.7}]
lassign [at $core $core_pins rfin] rfin_x1 - rfin_x2 -
set buf_x1 [lindex [at $buf $buf_pins bbox] 0]
set vss_x1 [expr {$buf_x1 + 3.0}]
set vss_x2 [expr {$bdrop_x1 - 2.0}]
set columns [list [list [expr {$rfin_x1 - 1.0}] [expr {$rfin_x2 + 1.0}]] \
    [list [expr {$ox - 1.2}] [expr {$ox + 1.2}]] \
    [list [expr {$fdrop_x1 - 1.0}] [expr {$fdrop_x2 + 1.0}]] \
    [list [expr {$qx2 - 4.0}] 1e6]]
set from [expr {$qx1 + 0.5}]
foreach column $columns {
    lassign $column c1 c2
    if {$c1 - $from > 1.7} {
        drop $from [expr {$qy1 + 0.35}] $c1 $qy2 m2 m5
    }
    set from $c2
}
paint_rect m5 [expr {$qx1 + 0.5}] [expr {$fdy2 + 2.5}] [expr {$qx2 - 0.5}] [expr {$qy2 + 0.5}]
paint_rect m5 $vss_x1 1.0 $vss_x2 [expr {$qy2 + 0.5}]
set strap_x1 [expr {$column_x - 1.2}]
set strap_x2 [expr {$width - $margin}]
set vss_top [lindex [at $fb $fb_pins vss] 3]
paint_rect m4 $strap_x1 0 $strap_x2 $vss_top
drop $vss_x1 1.0 $vss_x2 $vss_top m4 m5
# the followers' pins sit at the far end of their straps from the gate, and
# the followers' vss pins sit at the near end of their rails, which run away
# from the gate, rightwards in fb and leftwards in the mirrored buf
lassign [at $fb $fb_pins vss] lx1 ly1 lx2 ly2
drop $lx1 [expr {$ly1 - 1.0}] [expr {$lx1 + 4.0}] $ly2 m1 m4
lassign [at $buf $buf_pins vss] lx1 ly1 lx2 ly2
drop [expr {$lx2 - 4.0}] [expr {$ly1 - 1.0}] $lx2 $ly2 m1 m4
lassign [at $pdctl $pdctl_pins vss] sx1 sy1 sx2 sy2
paint_rect m3 $sx1 4.5 $sx2 $sy2
paint_rect m3 $sx1 4.5 [expr {$column_x + 2.0}] 6.5
drop $column_x 4.5 [expr {$column_x + 2.0}] 6.5 m3 m4
pin vss m4 $strap_x1 0 $strap_x2 1.0

# bias and control nets: each bias pin drops from the bias's lower edge to a
# track in the channel on met3; vbp and vcas go on down onto the core's gate bars
set tracks {vbp vcas pd fc fcb ibias vdda vss}
set k 0
foreach name $tracks {
    dict set track_y $name [expr {$channel_y + 0.6 + $k * $track}]
    incr k
}
proc to_track {placement pins name y} {
    lassign [at $placement $pins $name] x1 y1 x2 -
    set x [expr {($x1 + $x2) / 2.0}]
    tower $x [expr {$y1 + 0.3}] m3 m4
    path m4 0.3 [list $x [expr {$y1 + 0.3}] $x $y]
    tower $x $y m3 m4
    return $x
}
foreach name {vbp vcas} {
    set y [dict get $track_y $name]
    set x [to_track $bias $bias_pins $name $y]
    lassign [centre [at $core $core_pins $name]] tx ty
    path m3 0.3 [list $x $y $tx $y]
    tower $tx $y m3 m4
    path m4 0.3 [list $tx $y $tx $ty]
    tower $tx $ty m1 m4
}

# pd, fc and fcb from the header block's lower edge, along the bottom margin
# and up the column beside the header
# the leftmost pin takes the lowest run, so that no run crosses a later drop
set k 0
foreach name {pd fcb fc} {
    set y [dict get $track_y $name]
    set x [to_track $bias $bias_pins $name $y]
    lassign [at $pdctl $pdctl_pins $name] px1 py1 px2 -
    set px [expr {($px1 + $px2) / 2.0}]
    set low [expr {1.5 + $k * 1.2}]
    set up [expr {$column_x - 2.0 - $k * 1.0}]
    path m3 0.3 [list $px $py1 $px $low $up $low]
    tower $up $low m3 m4
    path m4 0.3 [list $up $low $up $y]
    tower $up $y m3 m4
    path m3 0.3 [list $up $y $x $y]
    incr k
}

# ibias to the right edge, vdda and vss of the bias onto the macro's
set y [dict get $track_y ibias]
set x [to_track $bias $bias_pins ibias $y]
paint_rect m3 $x [expr {$y - 0.15}] $width [expr {$y + 0.15}]
pin ibias m3 [expr {$width - 1.0}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
set y [dict get $track_y vdda]
set x [to_track $bias $bias_pins vdda $y]
set tap [expr {$core_x + 5.0}]
path m3 0.3 [list $x $y $tap $y]
tower $tap $y m3 m4
drop [expr {$tap - 1.1}] [expr {$y - 1.1}] [expr {$tap + 1.1}] [expr {$y + 1.1}] m4 m5
set y [dict get $track_y vss]
set x [to_track $bias $bias_pins vss $y]
set up [expr {$column_x - 0.8}]
path m3 0.3 [list $x $y $up $y]
tower $up $y m3 m4
path m4 0.4 [list $up $y $up 0.5 $strap_x1 0.5]

# en straight down to the bottom edge
lassign [at $pdctl $pdctl_pins en] ex1 ey1 ex2 -
paint_rect m3 $ex1 0 $ex2 $ey1
pin en m3 $ex1 0 $ex2 1.0

# pins for the abstract
foreach name {vdd} { port $name use power }
port vss use ground
foreach name {en ibias rfin} { port $name class input }
port rfout class output
# the outline in magic's database units of 10 nm, with the keep-out inside
property FIXED_BBOX [list 0 0 [expr {int(round($width * 100))}] [expr {int(round($height * 100))}]]
puts [format "hinlna_top %.2f x %.2f um, area %.1f um2" $width $height [expr {$width * $height}]]

cd $out
gds write hinlna_top
lef write hinlna_top -hide
quit -noprompt
