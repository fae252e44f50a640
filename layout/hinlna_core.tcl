# gain stage: M1 input, M2 cascode, MP load, R1 boost, RL and CL at out

set m1_width 480
set m1_length 0.15
set m1_fingers 96
set m2_width 100
set m2_length 0.15
set m2_fingers 20
set mp_width 200
set mp_length 0.15
set mp_fingers 40
set cl_width 90
set cl_length 4
set cl_fingers 9
set res_width 5.73
set r1_length 11
set rl_length 4.5
set vdda_strap 1.0
set rf_strap 0.6
set m1_strap 1.0
set r1_link 1.3
set links 3
set link_width 0.6
set gap 1.0
set stack_gap 0.0

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

check_sizes [file normalize [file join $here .. build xschem hinlna_core.spice]] [list \
    XM1 [list W $m1_width L $m1_length nf $m1_fingers] \
    XM2 [list W $m2_width L $m2_length nf $m2_fingers] \
    XMP [list W $mp_width L $mp_length nf $mp_fingers] \
    XCL [list W $cl_width L $cl_length nf $cl_fingers] \
    XR1 [list W $res_width L $r1_length] \
    XRL [list W $res_width L $rl_length]]

proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    rect $layer [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
}

# met1 to met2 cuts along a vertical stripe
proc stripe_vias {x y1 y2} {
    paint_rect m1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    paint_rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    paint_rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# a wire of one width through a list of points, turning at right angles
proc path {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        paint_rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

proc bbox_um {} {
    return [lmap v [select bbox] {magic::i2u $v}]
}

# a generator device in its own cell; returns the cell's bounding box
proc draw_device {cell generator params} {
    set top [cellname list self]
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw $params
    select top cell
    set extent [bbox_um]
    select clear
    load $top
    return $extent
}

# places a drawn cell with its bounding box at (x, y); returns the offset of its frame
proc place_cell {cell extent x y} {
    lassign $extent lx1 ly1
    box values 0 0 0 0
    getcell $cell
    lassign [bbox_um] gx1 gy1
    move e [on_grid [expr {$x - $gx1}]]um
    move n [on_grid [expr {$y - $gy1}]]um
    select clear
    return [list [expr {$x - $lx1}] [expr {$y - $ly1}]]
}

# geometry of a generated transistor, read from its own cell and moved into the top cell
proc mos {cell generator w nf l x y extra} {
    set params [dict merge [sky130::${generator}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 1] $extra]
    set extent [draw_device $cell $generator $params]
    lassign [place_cell $cell $extent $x $y] dx dy
    lassign $extent lx1 ly1 lx2 ly2
    set width [expr {$lx2 - $lx1}]
    set height [expr {$ly2 - $ly1}]
    set top [cellname list self]
    load $cell
    set contact [expr {[string match *pfet* $generator] ? "pdiffc" : "ndiffc"}]
    lassign [layer_bbox $contact -100 -100 100 100] sx1 cy1 sx2 cy2
    set pitch [expr {($sx2 - $sx1 - 0.17) / $nf}]
    set x0 [expr {$sx1 + 0.085}]
    set sy1 [expr {$cy1 - 0.06}]
    set sy2 [expr {$cy2 + 0.06}]
    lassign [layer_bbox li -100 -100 100 100] rx1 ry1 rx2 ry2
    set g [dict create pitch $pitch nf $nf \
        x0 [expr {$x0 + $dx}] stripe_y1 [expr {$sy1 + $dy}] stripe_y2 [expr {$sy2 + $dy}] \
        ring_x1 [expr {$rx1 + 0.085 + $dx}] ring_x2 [expr {$rx2 - 0.085 + $dx}] \
        ring_y1 [expr {$ry1 + 0.085 + $dy}] ring_y2 [expr {$ry2 - 0.085 + $dy}] \
        x1 $x y1 $y x2 [expr {$x + $width}] y2 [expr {$y + $height}]]
    foreach side {top bottom} y1 {0 -100} y2 {100 0} {
        if {![catch {layer_bbox polycont -100 $y1 100 $y2} pads]} {
            lassign $pads px1 py1 px2 py2
            dict set g ${side}_pad [list [expr {$px1 - 0.06 + $dx}] [expr {$py1 - 0.03 + $dy}] \
                [expr {$px2 + 0.06 + $dx}] [expr {$py2 + 0.03 + $dy}]]
        }
    }
    load $top
    return $g
}

# width of a transistor's cell, drawn once in a scratch cell
proc device_width {generator w nf l extra} {
    set params [dict merge [sky130::${generator}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 1] $extra]
    lassign [draw_device hinlna_core_scratch $generator $params] x1 - x2 -
    set top [cellname list self]
    load hinlna_core_scratch
    select top cell
    delete
    load $top
    return [expr {$x2 - $x1}]
}

proc centred {x width generator w nf l extra} {
    return [expr {$x + ($width - [device_width $generator $w $nf $l $extra]) / 2.0}]
}

proc sx {g i} {
    return [expr {[dict get $g x0] + $i * [dict get $g pitch]}]
}

proc gx {g j} {
    return [expr {[sx $g $j] + [dict get $g pitch] / 2.0}]
}

# m2 strap over the listed stripes, with cuts on each
proc strap {g terminals y1 y2} {
    foreach i $terminals {
        stripe_vias [sx $g $i] $y1 $y2
    }
    paint_rect m2 [expr {[sx $g [lindex $terminals 0]] - 0.16}] $y1 \
        [expr {[sx $g [lindex $terminals end]] + 0.16}] $y2
}

# strap heights inside the stripes
proc lower_strap {g height} {
    set y1 [expr {[dict get $g stripe_y1] + 0.1}]
    return [list $y1 [expr {min($y1 + $height, ([dict get $g stripe_y1] + [dict get $g stripe_y2]) / 2.0 - 0.15)}]]
}

proc upper_strap {g height} {
    set y2 [expr {[dict get $g stripe_y2] - 0.1}]
    return [list [expr {max($y2 - $height, ([dict get $g stripe_y1] + [dict get $g stripe_y2]) / 2.0 + 0.15)}] $y2]
}

# percentage of a finger that a strap's met1 covers
proc cover {height fingers width} {
    return [expr {int(ceil(100.0 * ($height + 0.15) * $fingers / $width))}]
}

# m2 links of one width spread evenly between x1 and x2
proc links {count width x1 x2 y1 y2} {
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x1 + $width / 2.0 + $k * ($x2 - $x1 - $width) / max(1, $count - 1)}]
        paint_rect m2 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    }
}

proc terminals {first last step} {
    set list {}
    for {set i $first} {$i <= $last} {incr i $step} {
        lappend list $i
    }
    return $list
}

# gate bars: with interleaved contacts the even fingers have theirs below
proc gate_bars {g x_left} {
    set nf [dict get $g nf]
    lassign [dict get $g top_pad] - ty1 - ty2
    lassign [dict get $g bottom_pad] - by1 - by2
    set last_top [expr {$nf % 2 ? $nf - 2 : $nf - 1}]
    set last_bottom [expr {$nf % 2 ? $nf - 1 : $nf - 2}]
    paint_rect m1 $x_left $ty1 [expr {[gx $g $last_top] + 0.145}] $ty2
    paint_rect m1 $x_left $by1 [expr {[gx $g $last_bottom] + 0.145}] $by2
    paint_rect m1 $x_left $by1 [expr {$x_left + 0.3}] $ty2
}

# resistor with a dummy on each side, drawn and measured in its own frame
proc resistor3 {cell w l} {
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
        [list w $w l $l nx 3 guard 1 viagl 100 viagr 100]]
    set extent [draw_device $cell sky130_fd_pr__res_high_po_5p73 $params]
    set top [cellname list self]
    load $cell
    set half [expr {$w / 2.0}]
    lassign [layer_bbox m1 -100 -100 100 100] ring_x1 - ring_x2 -
    lassign [layer_bbox m1 -$half 0 $half 100] hx1 hy1 hx2 hy2
    lassign [layer_bbox m1 $half 0 [expr {$ring_x2 - 0.6}] 100] - - dummy_x2 -
    load $top
    return [dict create cell $cell extent $extent pitch [expr {$dummy_x2 - $hx2}] \
        ring [list $ring_x1 $ring_x2] head [list $hx1 $hy1 $hx2 $hy2]]
}

# places it, ties the dummy heads to the ring's side metal, returns the real heads
proc place_resistor {r x y} {
    lassign [place_cell [dict get $r cell] [dict get $r extent] $x $y] dx dy
    lassign [dict get $r head] hx1 hy1 hx2 hy2
    lassign [dict get $r ring] ring_x1 ring_x2
    set pitch [dict get $r pitch]
    foreach ring [list $ring_x1 $ring_x2] edge [list [expr {$hx1 - $pitch}] [expr {$hx2 + $pitch}]] {
        foreach ya [list $hy1 [expr {-$hy2}]] yb [list $hy2 [expr {-$hy1}]] {
            paint_rect m1 [expr {$edge + $dx}] [expr {$ya + $dy}] [expr {$ring + $dx}] [expr {$yb + $dy}]
        }
    }
    lassign [dict get $r extent] lx1 ly1 lx2 ly2
    set head_y [expr {($hy1 + $hy2) / 2.0 + $dy}]
    return [dict create \
        left_dummy [list [expr {($hx1 + $hx2) / 2.0 - $pitch + $dx}] $head_y] \
        right_dummy [list [expr {($hx1 + $hx2) / 2.0 + $pitch + $dx}] $head_y] \
        top [list [expr {$hx1 + $dx}] [expr {$hy1 + $dy}] [expr {$hx2 + $dx}] [expr {$hy2 + $dy}]] \
        bottom [list [expr {$hx1 + $dx}] [expr {-$hy2 + $dy}] [expr {$hx2 + $dx}] [expr {-$hy1 + $dy}]] \
        x1 $x y1 $y x2 [expr {$x + $lx2 - $lx1}] y2 [expr {$y + $ly2 - $ly1}]]
}

load hinlna_core

# placement: M1 alone in the lower row; R1, M2 under MP, RL and CL directly above it
set dummies [expr {$m1_fingers + 2}]
set m1 [mos hinlna_core_m1 sky130_fd_pr__nfet_01v8_lvt [expr {$m1_width * $dummies / double($m1_fingers)}] \
    $dummies $m1_length 0 0 [list viadrn -[cover $m1_strap $m1_fingers $m1_width]]]
set row [expr {[dict get $m1 y2] + $stack_gap}]
set r1 [place_resistor [resistor3 hinlna_core_r1 $res_width $r1_length] 0 $row]

# out drains and the other terminals keep their met1 to opposite ends of the
# fingers, so that the drain and source stripes do not face each other on met1.
# M1 does the same for x only: its sources keep full met1, because li over the
# rest of a finger would add source resistance that a C-only extraction hides
set column_x1 [expr {[dict get $r1 x2] + $gap}]
set m2_split [list viasrc -[cover $rf_strap $m2_fingers $m2_width] viadrn +[cover $rf_strap $m2_fingers $m2_width]]
set mp_split [list viasrc +[cover $vdda_strap $mp_fingers $mp_width] viadrn -[cover $rf_strap $mp_fingers $mp_width] viagt 100]
set m2_cell_width [device_width sky130_fd_pr__nfet_01v8_lvt $m2_width $m2_fingers $m2_length $m2_split]
set column_width [expr {max($m2_cell_width, [device_width sky130_fd_pr__pfet_01v8 $mp_width $mp_fingers $mp_length $mp_split])}]
set column_x2 [expr {$column_x1 + $column_width}]

# M2 sits on M1 at the column's right side, next to RL
set m2 [mos hinlna_core_m2 sky130_fd_pr__nfet_01v8_lvt $m2_width $m2_fingers $m2_length \
    [expr {$column_x2 - $m2_cell_width}] $row $m2_split]
set mp [mos hinlna_core_mp sky130_fd_pr__pfet_01v8 $mp_width $mp_fingers $mp_length \
    [centred $column_x1 $column_width sky130_fd_pr__pfet_01v8 $mp_width $mp_fingers $mp_length $mp_split] \
    [expr {[dict get $m2 y2] + $stack_gap}] $mp_split]
lassign [upper_strap $m2 $rf_strap] d2_y1 d2_y2
set out_y [expr {($d2_y1 + $d2_y2) / 2.0}]

# RL just above M2's drain strap, so that out enters its lower head from
# below rather than along the dummy's tie to the ring
set rl [resistor3 hinlna_core_rl $res_width $rl_length]
set rl_y [expr {max($row, $out_y + $link_width / 2.0 + 0.2)}]
set rl [place_resistor $rl [expr {$column_x2 + $gap}] $rl_y]
set cl [mos hinlna_core_cl sky130_fd_pr__nfet_01v8_lvt $cl_width $cl_fingers $cl_length \
    [expr {[dict get $rl x2] + $gap}] $row {topc 0 botc 1 viagt 100}]

# M1: dummy fingers at both ends, gates on vss; the outer stripes carry
# their met1 at the drain end, so they get contacts at the source strap
set n $dummies
set last_real [expr {$n - 2}]
lassign [dict get $m1 top_pad] - ty1 - ty2
lassign [dict get $m1 bottom_pad] - by1 - by2
paint_rect m1 [expr {[sx $m1 0] - 0.115}] $by1 [expr {[sx $m1 1] + 0.115}] [expr {[dict get $m1 stripe_y1] + 0.3}]
paint_rect m1 [expr {[sx $m1 [expr {$n - 1}]] - 0.115}] [expr {[dict get $m1 stripe_y2] - 0.3}] \
    [expr {[sx $m1 $n] + 0.115}] $ty2

# p-ring to the dummy stripes on li
set mid [expr {([dict get $m1 stripe_y1] + [dict get $m1 stripe_y2]) / 2.0}]
paint_rect li [dict get $m1 ring_x1] [expr {$mid - 0.5}] [sx $m1 0] [expr {$mid + 0.5}]
paint_rect li [sx $m1 $n] [expr {$mid - 0.5}] [dict get $m1 ring_x2] [expr {$mid + 0.5}]

# rfin: a riser on met3 over the middle finger feeds both gate bars, so
# that each half of a bar is driven from its inner end
paint_rect m1 [expr {[gx $m1 1] - 0.145}] $ty1 [expr {[gx $m1 [expr {$last_real - 1}]] + 0.145}] $ty2
paint_rect m1 [expr {[gx $m1 2] - 0.145}] $by1 [expr {[gx $m1 $last_real] + 0.145}] $by2
set rfin_x [sx $m1 [expr {$n / 2}]]
set riser_y2 [expr {$ty1 + 0.185}]
set riser_y1 [expr {$by2 - 0.185}]
stack $rfin_x $riser_y2 m1 m3
stack $rfin_x $riser_y1 m1 m3
paint_rect m3 [expr {$rfin_x - 0.2}] $riser_y1 [expr {$rfin_x + 0.2}] $riser_y2

# M1 sources and dummies on vss over the lower half, drains on x above
lassign [lower_strap $m1 $m1_width] vss_y1 vss_y2
lassign [upper_strap $m1 $m1_strap] x_y1 x_y2
foreach i [list 0 $n] {
    paint_rect viali [expr {[sx $m1 $i] - 0.085}] [expr {$vss_y1 + 0.03}] [expr {[sx $m1 $i] + 0.085}] [expr {$vss_y2 - 0.03}]
}
strap $m1 [concat 0 [terminals 1 [expr {$n - 1}] 2] $n] $vss_y1 $vss_y2
strap $m1 [terminals 2 $last_real 2] $x_y1 $x_y2

# M2: sources on x below, drains on out above
gate_bars $m2 [expr {[dict get $m2 ring_x1] - 0.15}]
lassign [lower_strap $m2 $rf_strap] s2_y1 s2_y2
set nf2 [dict get $m2 nf]
strap $m2 [terminals 0 $nf2 2] $s2_y1 $s2_y2
strap $m2 [terminals 1 $nf2 2] $d2_y1 $d2_y2

# MP: drains on out below, sources on vdda above
gate_bars $mp [expr {[dict get $mp ring_x1] - 0.15}]
lassign [lower_strap $mp $rf_strap] dp_y1 dp_y2
lassign [upper_strap $mp $vdda_strap] sp_y1 sp_y2
set nfp [dict get $mp nf]
strap $mp [terminals 1 $nfp 2] $dp_y1 $dp_y2
strap $mp [terminals 0 $nfp 2] $sp_y1 $sp_y2

# x: M1 drains up to M2 sources and to R1
links $links $link_width [expr {[sx $m2 0] - 0.16}] [expr {[sx $m2 $nf2] + 0.16}] $x_y1 $s2_y2
lassign [dict get $r1 bottom] hx1 hy1 hx2 hy2
set r1_x [expr {($hx1 + $hx2) / 2.0}]
set half [expr {$r1_link / 2.0}]
paint_rect m2 [expr {$r1_x - $half}] $x_y1 [expr {$r1_x + $half}] $hy2
paint_rect via1 [expr {$r1_x - $half + 0.2}] [expr {$hy1 + 0.3}] [expr {$r1_x + $half - 0.2}] [expr {$hy2 - 0.3}]

# out: M2 drains up to MP drains, then along M2's drain strap to RL
set link_x1 [expr {max([sx $m2 1], [sx $mp 1]) - 0.16}]
set link_x2 [expr {min([sx $m2 [expr {$nf2 - 1 + $nf2 % 2}]], [sx $mp [expr {$nfp - 1 + $nfp % 2}]]) + 0.16}]
links $links $link_width $link_x1 $link_x2 $d2_y1 $dp_y2
lassign [dict get $rl bottom] hx1 hy1 hx2 hy2
set rl_x [expr {($hx1 + $hx2) / 2.0}]
set rl_head_y [expr {($hy1 + $hy2) / 2.0}]
path m2 $link_width [list [expr {$link_x2 - $link_width / 2.0}] $out_y $rl_x $out_y $rl_x $rl_head_y]
paint_rect m2 [expr {$rl_x - 0.5}] $hy1 [expr {$rl_x + 0.5}] $hy2
paint_rect via1 [expr {$rl_x - 0.3}] [expr {$hy1 + 0.3}] [expr {$rl_x + 0.3}] [expr {$hy2 - 0.3}]

# nl: RL's upper head to CL's gate bar
lassign [dict get $rl top] hx1 hy1 hx2 hy2
set nl_y [expr {($hy1 + $hy2) / 2.0}]
paint_rect m2 [expr {$rl_x - 0.5}] $hy1 [expr {$rl_x + 0.5}] $hy2
paint_rect via1 [expr {$rl_x - 0.3}] [expr {$hy1 + 0.3}] [expr {$rl_x + 0.3}] [expr {$hy2 - 0.3}]
lassign [dict get $cl bottom_pad] cx1 cy1 cx2 cy2
set bar_x [expr {[dict get $cl ring_x1] - 0.6}]
paint_rect m1 [expr {$bar_x - 0.185}] $cy1 $cx2 $cy2
set bar_y [expr {($cy1 + $cy2) / 2.0}]
stack $bar_x $bar_y m1 m2
path m2 0.6 [list $rl_x $nl_y $bar_x $nl_y $bar_x $bar_y]

# CL: every stripe up to the ring's top metal
for {set i 0} {$i <= [dict get $cl nf]} {incr i} {
    paint_rect m1 [expr {[sx $cl $i] - 0.115}] [dict get $cl stripe_y2] [expr {[sx $cl $i] + 0.115}] [dict get $cl ring_y2]
}

# vdda: MP sources to the ring's top metal, then over to R1's upper head
set rail_y [dict get $mp ring_y2]
set rail_x1 [expr {[sx $mp 0] - 0.16}]
set rail_x2 [expr {[sx $mp $nfp] + 0.16}]
paint_rect m2 $rail_x1 $sp_y1 $rail_x2 [expr {$rail_y + 0.5}]
paint_rect m1 $rail_x1 [expr {$rail_y - 0.16}] $rail_x2 [expr {$rail_y + 0.5}]
paint_rect via1 [expr {$rail_x1 + 0.03}] [expr {$rail_y - 0.13}] [expr {$rail_x2 - 0.03}] [expr {$rail_y + 0.47}]
lassign [dict get $r1 top] hx1 hy1 hx2 hy2
set column_x [expr {[dict get $r1 x2] + $gap / 2.0}]
set head_y [expr {($hy1 + $hy2) / 2.0}]
path m2 1.5 [list $rail_x1 [expr {$rail_y - 0.25}] $column_x [expr {$rail_y - 0.25}] $column_x $head_y $r1_x $head_y]
paint_rect m2 [expr {$r1_x - 1.0}] $hy1 [expr {$r1_x + 1.0}] $hy2
paint_rect via1 [expr {$r1_x - 0.8}] [expr {$hy1 + 0.3}] [expr {$r1_x + 0.8}] [expr {$hy2 - 0.3}]

# vss on met3: R1's and RL's dummies and CL join M1's sources. RL's dummy is
# reached at its lower head, because nl leaves by the upper heads
lassign [dict get $r1 left_dummy] xa ya
lassign [dict get $rl right_dummy] xb -
set yb $rl_head_y
set xc [expr {([sx $cl 0] + [sx $cl [dict get $cl nf]]) / 2.0}]
set yc [dict get $cl ring_y2]
set xd [expr {([dict get $rl x2] + [dict get $cl x1]) / 2.0}]
set yd [expr {($vss_y1 + $vss_y2) / 2.0}]
stack $xa $ya m1 m3
stack $xb $yb m1 m3
stack $xc $yc m1 m3
paint_rect m2 [sx $m1 $n] $vss_y1 [expr {$xd + 0.5}] $vss_y2
stack $xd $yd m2 m3
path m3 1.0 [list $xa $ya $xc $ya $xc $yc]
path m3 1.0 [list $xb $ya $xb $yb]
path m3 1.0 [list $xd $ya $xd $yd]

# ports and inner nets
pin rfin m3 [expr {$rfin_x - 0.2}] $riser_y1 [expr {$rfin_x + 0.2}] $riser_y2
pin out m2 [expr {$link_x2 - $link_width}] $d2_y1 $link_x2 $dp_y2
pin vbp m1 [expr {[dict get $mp ring_x1] - 0.15}] [dict get $mp stripe_y1] [expr {[dict get $mp ring_x1] + 0.15}] [dict get $mp stripe_y2]
pin vcas m1 [expr {[dict get $m2 ring_x1] - 0.15}] [dict get $m2 stripe_y1] [expr {[dict get $m2 ring_x1] + 0.15}] [dict get $m2 stripe_y2]
pin vdda m2 $rail_x1 [expr {$rail_y - 0.16}] $rail_x2 [expr {$rail_y + 0.5}]
pin vss m2 [dict get $m1 x2] $vss_y1 [expr {[dict get $m1 x2] + 1.0}] $vss_y2
um_box [expr {[sx $m2 0] - 0.16}] $s2_y1 [expr {[sx $m2 $nf2] + 0.16}] $s2_y2
label x c m2
um_box [expr {$bar_x - 0.3}] [expr {$nl_y - 0.3}] [expr {$bar_x + 0.3}] [expr {$nl_y + 0.3}]
label nl c m2

select top cell
lassign [bbox_um] x1 y1 x2 y2
select clear
puts [format "hinlna_core %.2f x %.2f um, area %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

cd $out
gds write hinlna_core
quit -noprompt
