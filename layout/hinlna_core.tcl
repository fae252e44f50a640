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
set r1_width 1.41
set r1_length 10.88
set r1_units 4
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
    XR1A [list W $r1_width L $r1_length] \
    XR1B [list W $r1_width L $r1_length] \
    XR1C [list W $r1_width L $r1_length] \
    XR1D [list W $r1_width L $r1_length] \
    XRL [list W $res_width L $rl_length]]

load hinlna_core

# placement: M1 alone in the lower row; R1, M2 under MP, RL and CL directly above it
set dummies [expr {$m1_fingers + 2}]
set m1 [mos hinlna_core_m1 sky130_fd_pr__nfet_01v8_lvt [expr {$m1_width * $dummies / double($m1_fingers)}] \
    $dummies $m1_length 0 0 [list viadrn -[cover $m1_strap $m1_fingers $m1_width]]]
set row [expr {[dict get $m1 y2] + $stack_gap}]
set r1 [place_units [resistor_units hinlna_core_r1 $r1_width $r1_length $r1_units] 0 $row]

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

# every real finger contacted at both ends: poly bands join the gates above
# and below the diffusion, and the fingers that the generator leaves open at
# an end get a contact there too. The first and last real fingers keep one
# contact each, because a contact beside a dummy's pad would be too close.
set top_cy [expr {($ty1 + $ty2) / 2.0}]
set bottom_cy [expr {($by1 + $by2) / 2.0}]
set band_x1 [expr {[gx $m1 1] - 0.075}]
set band_x2 [expr {[gx $m1 $last_real] + 0.075}]
paint_rect poly $band_x1 [expr {[dict get $m1 stripe_y2] + 0.075}] $band_x2 [expr {$top_cy + 0.165}]
paint_rect poly $band_x1 [expr {$bottom_cy - 0.165}] $band_x2 [expr {[dict get $m1 stripe_y1] - 0.075}]
paint_rect li [expr {[gx $m1 1] - 0.165}] [expr {$top_cy - 0.085}] [expr {[gx $m1 [expr {$last_real - 1}]] + 0.165}] [expr {$top_cy + 0.085}]
paint_rect li [expr {[gx $m1 2] - 0.165}] [expr {$bottom_cy - 0.085}] [expr {[gx $m1 $last_real] + 0.165}] [expr {$bottom_cy + 0.085}]
for {set j 2} {$j < $last_real} {incr j} {
    set cy [expr {$j % 2 ? $bottom_cy : $top_cy}]
    set x [gx $m1 $j]
    foreach layer {pc viali} {
        paint_rect $layer [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {$x + 0.085}] [expr {$cy + 0.085}]
    }
}

set rfin_x [sx $m1 [expr {$n / 2}]]
set riser_y2 [expr {$ty1 + 0.185}]
set riser_y1 [expr {$by2 - 0.185}]
stack $rfin_x $riser_y2 m1 m3
stack $rfin_x $riser_y1 m1 m3
paint_rect m3 [expr {$rfin_x - 0.2}] $riser_y1 [expr {$rfin_x + 0.2}] $riser_y2

# m3 bars over both gate rows, tied down about every 5 um, so that the m1
# bars' own resistance stays out of the gate's. Above M1 the m2 links of x to
# R1 and to M2 cross the top row, so the top bar is not tied down there, and
# it stops short of the vss drop on m3 between RL and CL.
set r1_heads [dict get $r1 bottoms]
set r1_centre [expr {([lindex $r1_heads 0 0] + [lindex $r1_heads end 2]) / 2.0}]
set crossings [list \
    [list [expr {$r1_centre - $r1_link / 2.0}] [expr {$r1_centre + $r1_link / 2.0}]] \
    [list [expr {$rfin_x + 0.6}] [expr {[sx $m2 $m2_fingers] + 0.16}]]]
set feed_x1 [gx $m1 1]
set feed_x2 [gx $m1 $last_real]
set vss_drop [expr {([dict get $rl x2] + [dict get $cl x1]) / 2.0}]
lappend crossings [list [expr {$vss_drop - 1.0}] 1e6]
paint_rect m3 $feed_x1 [expr {$riser_y2 - 0.3}] [expr {min($feed_x2, $vss_drop - 1.1)}] [expr {$riser_y2 + 0.3}]
paint_rect m3 $feed_x1 [expr {$riser_y1 - 0.3}] $feed_x2 [expr {$riser_y1 + 0.3}]
for {set j 5} {$j < $last_real} {incr j 10} {
    set x [gx $m1 $j]
    stack $x $riser_y1 m1 m3
    set clear 1
    foreach span $crossings {
        lassign $span c1 c2
        if {$x > $c1 - 0.6 && $x < $c2 + 0.6} {
            set clear 0
        }
    }
    if {$clear} {
        stack $x $riser_y2 m1 m3
    }
}

# M1 sources and dummies on vss over the lower half, drains on x above
lassign [lower_strap $m1 $m1_width] vss_y1 vss_y2
lassign [upper_strap $m1 $m1_strap] x_y1 x_y2
foreach i [list 0 $n] {
    paint_rect viali [expr {[sx $m1 $i] - 0.085}] [expr {$vss_y1 + 0.03}] [expr {[sx $m1 $i] + 0.085}] [expr {$vss_y2 - 0.03}]
}
strap $m1 [concat 0 [terminals 1 [expr {$n - 1}] 2] $n] $vss_y1 $vss_y2
strap $m1 [terminals 2 $last_real 2] $x_y1 $x_y2

# M2's guard ring onto M1's, which is on vss, so that the ring is not left to the substrate
foreach x [list [expr {[dict get $m2 ring_x1] + 0.5}] [expr {([dict get $m2 ring_x1] + [dict get $m2 ring_x2]) / 2.0}] [expr {[dict get $m2 ring_x2] - 0.5}]] {
    paint_rect li [expr {$x - 0.3}] [expr {[dict get $m1 ring_y2] - 0.085}] [expr {$x + 0.3}] [expr {[dict get $m2 ring_y1] + 0.085}]
}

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
# the links start right of the rfin riser, whose m2 pad lies under M2's column
links $links $link_width [expr {max([sx $m2 0] - 0.16, $rfin_x + 0.6)}] [expr {[sx $m2 $nf2] + 0.16}] $x_y1 $s2_y2
lassign [head_bar [dict get $r1 bottoms]] hx1 hy1 hx2 hy2
set r1_x [expr {($hx1 + $hx2) / 2.0}]
set half [expr {$r1_link / 2.0}]
paint_rect m2 [expr {$r1_x - $half}] $x_y1 [expr {$r1_x + $half}] $hy2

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
lassign [head_bar [dict get $r1 tops]] hx1 hy1 hx2 hy2
set column_x [expr {[dict get $r1 x2] + $gap / 2.0}]
set head_y [expr {($hy1 + $hy2) / 2.0}]
path m2 1.5 [list $rail_x1 [expr {$rail_y - 0.25}] $column_x [expr {$rail_y - 0.25}] $column_x $head_y $r1_x $head_y]

# vss on met3: RL's dummy and CL join M1's sources. RL's dummy is reached at
# its lower head, because nl leaves by the upper heads. The run stays right of
# MP, so that the macro can drop vdda onto MP's rail from above
lassign [dict get $rl right_dummy] xb ya
set yb $rl_head_y
set xc [expr {([sx $cl 0] + [sx $cl [dict get $cl nf]]) / 2.0}]
set yc [dict get $cl ring_y2]
set xd [expr {([dict get $rl x2] + [dict get $cl x1]) / 2.0}]
set yd [expr {($vss_y1 + $vss_y2) / 2.0}]
stack $xb $yb m1 m3
stack $xc $yc m1 m3
paint_rect m2 [sx $m1 $n] $vss_y1 [expr {$xd + 0.5}] $vss_y2
stack $xd $yd m2 m3
path m3 1.0 [list $xb $ya $xc $ya $xc $yc]
path m3 1.0 [list $xb $ya $xb $yb]
path m3 1.0 [list $xd $ya $xd $yd]

# R1's ring and dummies onto M1's ring on li
foreach x [list [expr {[dict get $r1 x1] + 1.0}] [expr {([dict get $r1 x1] + [dict get $r1 x2]) / 2.0}] [expr {[dict get $r1 x2] - 1.0}]] {
    paint_rect li [expr {$x - 0.3}] [expr {[dict get $m1 ring_y2] - 0.085}] [expr {$x + 0.3}] [expr {[dict get $r1 y1] + 0.35}]
}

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
