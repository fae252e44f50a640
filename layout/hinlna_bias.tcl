# replica bias: MND and M1R interleaved, R1R in ten units, MPD between dummies,
# the decoupling down the left side

set mirror_length 0.5
set unit_width 1
set mnd_fingers 2
set m1r_fingers 18
set m2r_width 2.5
set m2r_length 0.15
set mpd_width 4.31
set mpd_length 0.15
set r1r_width 1.41
set r1r_length 10.88
set r1r_units 10
set cap_length 4
set cap_fingers 8
set cbp_width 160
set ccs_width 160
set cbn_width 40
set stack_width 4
set stack_length 0.5
set switch_width 2
set fast_width 4
set short_length 0.15
set thin_width 0.69
set rc_length 100
set rc_legs 8
set rfn_length 24
set rf_length 12
set gap 1.0

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

set expected [list \
    XMND [list W [expr {$unit_width * $mnd_fingers}] L $mirror_length nf $mnd_fingers] \
    XM1R [list W [expr {$unit_width * $m1r_fingers}] L $mirror_length nf $m1r_fingers] \
    XM2R [list W $m2r_width L $m2r_length] \
    XMPD [list W $mpd_width L $mpd_length nf 1] \
    XRC [list W $thin_width L $rc_length] \
    XMCA [list W $stack_width L $stack_length] \
    XMCB [list W $stack_width L $stack_length] \
    XCBP [list W $cbp_width L $cap_length] \
    XCBN [list W $cbn_width L $cap_length] \
    XCCS [list W $ccs_width L $cap_length] \
    XSN [list W $switch_width L $short_length] \
    XSC [list W $switch_width L $short_length] \
    XSP [list W $switch_width L $short_length] \
    XFN [list W $fast_width L $short_length] \
    XFC [list W $fast_width L $short_length] \
    XFP [list W $fast_width L $short_length] \
    XRFN [list W $thin_width L $rfn_length] \
    XRFC [list W $thin_width L $rf_length] \
    XRFP [list W $thin_width L $rf_length]]
for {set k 1} {$k <= $r1r_units} {incr k} {
    lappend expected XR1R$k [list W $r1r_width L $r1r_length]
}
check_sizes [file normalize [file join $here .. build xschem hinlna_bias.spice]] $expected

set nfet sky130_fd_pr__nfet_01v8
set lvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8

# resistor units side by side in one guard ring, or the legs of one snake,
# turned by 0, 90 or 180 degrees. Returns the unit centres and, for each unit,
# its two heads as li boxes, lower then upper before turning, empty where none
proc res_array {cell size w l units snake x y turn} {
    set generator sky130_fd_pr__res_high_po_$size
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l nx $units snake $snake guard 1 viagl 100 viagr 100]]
    set extent [draw_device $cell $generator $params]
    lassign $extent lx1 ly1 lx2 ly2
    box values 0 0 0 0
    if {$turn} {
        getcell $cell $turn
    } else {
        getcell $cell
    }
    lassign [bbox_um] gx1 gy1 gx2 gy2
    move e [on_grid [expr {$x - $gx1}]]um
    move n [on_grid [expr {$y - $gy1}]]um
    select clear
    set width [expr {$gx2 - $gx1}]
    set height [expr {$gy2 - $gy1}]

    # the cell is symmetric about its origin, so a point maps by the turn alone
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y + $height / 2.0}]
    set ox [expr {($lx1 + $lx2) / 2.0}]
    set oy [expr {($ly1 + $ly2) / 2.0}]
    switch -- $turn {
        0 {set m {1 0 0 1}}
        90 {set m {0 1 -1 0}}
        180 {set m {-1 0 0 -1}}
    }
    lassign $m a b c d
    set to_parent [list apply {{cx cy ox oy a b c d u v} {
        set u [expr {$u - $ox}]
        set v [expr {$v - $oy}]
        return [list [expr {$cx + $a * $u + $b * $v}] [expr {$cy + $c * $u + $d * $v}]]
    }} $cx $cy $ox $oy $a $b $c $d]
    set box_to_parent [list apply {{to x1 y1 x2 y2} {
        lassign [{*}$to $x1 $y1] xa ya
        lassign [{*}$to $x2 $y2] xb yb
        return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
    }} $to_parent]

    set pitch [expr {$w + 0.48}]
    set top [cellname list self]
    load $cell
    lassign [layer_bbox li -100 -100 100 100] rx1 ry1 rx2 ry2
    set centres {}
    set heads {}
    for {set k 0} {$k < $units} {incr k} {
        set ux [expr {($k - ($units - 1) / 2.0) * $pitch}]
        lappend centres [lindex [{*}$to_parent $ux 0] 0]
        set found {}
        foreach y1 [list [expr {$ry1 + 0.5}] 0] y2 [list 0 [expr {$ry2 - 0.5}]] {
            lassign [layer_bbox xpc [expr {$ux - 0.05}] $y1 [expr {$ux + 0.05}] $y2] - hy1 - hy2
            if {$hy2 - $hy1 < 0.5} {
                lappend found {}
            } else {
                lappend found [{*}$box_to_parent [expr {$ux - $w / 2.0}] $hy1 [expr {$ux + $w / 2.0}] $hy2]
            }
        }
        lappend heads $found
    }
    load $top
    return [dict create centres $centres heads $heads pitch $pitch metal [expr {$snake ? "li" : "m1"}] \
        ring [{*}$box_to_parent [expr {$rx1 + 0.085}] [expr {$ry1 + 0.085}] [expr {$rx2 - 0.085}] [expr {$ry2 - 0.085}]] \
        x1 $x y1 $y x2 [expr {$x + $width}] y2 [expr {$y + $height}]]
}

# a head is reached on its own met1, or for a snake, whose heads carry no
# met1, on li just beyond the poly contact, because a cut painted over the
# contact breaks it in two and shortens the extracted resistor
proc head_point {r unit side} {
    set pair [lsort -real -index 1 [lsearch -all -inline -not [lindex [dict get $r heads] $unit] {}]]
    set box [lindex $pair [expr {$side eq "high" ? "end" : 0}]]
    lassign [head_centre $box] x y
    if {[dict get $r metal] eq "m1"} {
        return [list $x $y m1]
    }
    lassign $box x1 y1 x2 y2
    if {$side eq "high"} {
        set y [expr {$y2 + 0.095}]
        paint_rect li $x1 $y2 $x2 [expr {$y + 0.085}]
    } else {
        set y [expr {$y1 - 0.095}]
        paint_rect li $x1 [expr {$y - 0.085}] $x2 $y1
    }
    return [list $x $y li]
}

proc head_centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a via stack whose upper landings are large enough for met3 and met4
proc lift {x y from to} {
    stack $x $y $from $to
    set order {li m1 m2 m3 m4}
    foreach layer {m3 m4} {
        set k [lsearch $order $layer]
        if {$k > [lsearch $order $from] && $k <= [lsearch $order $to]} {
            paint_rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# met1 to met2 cut on a stripe or a guard ring side at height y
proc via_at {x y} {
    stripe_vias $x [expr {$y - 0.16}] [expr {$y + 0.16}]
}

# a stripe taken up to met3 beside its device: cut, met2 jog, met3 landing
proc jog {x y to} {
    via_at $x $y
    path m2 0.32 [list $x $y $to $y]
    lift $to $y m2 m3
    return [list $to $y]
}

# met3 riser from a landing to a met4 track
proc riser {point track} {
    lassign $point x y
    path m3 0.4 [list $x $y $x $track]
    lift $x $track m3 m4
}

# the gate pad of a one-finger device taken up to met3 above it
proc gate_lift {g} {
    lassign [dict get $g top_pad] px1 py1 px2 py2
    set x [expr {($px1 + $px2) / 2.0}]
    paint_rect m1 [expr {$x - 0.185}] $py1 [expr {$x + 0.185}] [expr {$py2 + 0.385}]
    lift $x [expr {$py2 + 0.2}] m1 m3
    return [list $x [expr {$py2 + 0.2}]]
}

# li from a guard ring side to the stripe next to it, at mid height
proc ring_tie {g stripe side} {
    set mid [expr {([dict get $g stripe_y1] + [dict get $g stripe_y2]) / 2.0}]
    set ring [dict get $g ring_$side]
    paint_rect li [expr {min($ring, [sx $g $stripe]) - 0.085}] [expr {$mid - 0.5}] \
        [expr {max($ring, [sx $g $stripe]) + 0.085}] [expr {$mid + 0.5}]
}

# decoupling with gate bars at both ends joined by a riser over the right
# ring side, and every stripe on a met2 strap tied to the left ring side
proc decap {g} {
    set nf [dict get $g nf]
    set riser [dict get $g ring_x2]
    lassign [dict get $g top_pad] tx1 ty1 - ty2
    lassign [dict get $g bottom_pad] bx1 by1 - by2
    paint_rect m1 $tx1 $ty1 [expr {$riser + 0.15}] $ty2
    paint_rect m1 $bx1 $by1 [expr {$riser + 0.15}] $by2
    paint_rect m1 [expr {$riser - 0.15}] $by1 [expr {$riser + 0.15}] $ty2
    set mid [expr {([dict get $g stripe_y1] + [dict get $g stripe_y2]) / 2.0}]
    strap $g [terminals 0 $nf 1] [expr {$mid - 0.25}] [expr {$mid + 0.25}]
    set ring [dict get $g ring_x1]
    paint_rect m2 [expr {$ring - 0.16}] [expr {$mid - 0.25}] [sx $g 0] [expr {$mid + 0.25}]
    stripe_vias $ring [expr {$mid - 0.25}] [expr {$mid + 0.25}]
    return [list $riser $mid]
}

load hinlna_bias

# placement: decoupling in the left column; on the right from the bottom the
# mirror row, R1R, the other resistors and the small devices
set ccs [mos hinlna_bias_ccs $lvt $ccs_width $cap_fingers $cap_length 0 0 {viagl 100}]
set cbn [mos hinlna_bias_cbn $lvt $cbn_width $cap_fingers $cap_length 0 [expr {[dict get $ccs y2] + $gap}] {viagl 100}]
set cbp [mos hinlna_bias_cbp $pfet $cbp_width $cap_fingers $cap_length 0 [expr {[dict get $cbn y2] + $gap}] {viagl 100}]
set right [expr {[dict get $cbp x2] + 2.0}]

set units [expr {$mnd_fingers + $m1r_fingers + 2}]
set mirror [mos hinlna_bias_mirror $lvt [expr {$unit_width * $units}] $units $mirror_length $right 0 \
    {doverlap 0 viagl 100 viagr 100}]
set m2r [mos hinlna_bias_m2r $lvt $m2r_width 1 $m2r_length [expr {[dict get $mirror x2] + $gap}] 0 {viagr 100 botc 0}]
set r1r [res_array hinlna_bias_r1r 1p41 $r1r_width $r1r_length [expr {$r1r_units + 2}] 0 \
    $right [expr {[dict get $m2r y2] + 2.0}] 0]

# RFN lies along the row above R1R; it is straight, because the extracted
# length of a short snake is several percent off its drawn one
set row [expr {[dict get $r1r y2] + $gap}]
set rfn [res_array hinlna_bias_rfn 0p69 $thin_width $rfn_length 1 0 $right $row 90]
set row [expr {[dict get $rfn y2] + $gap}]
set rfc [res_array hinlna_bias_rfc 0p69 $thin_width $rf_length 1 0 $right $row 0]
set rfp [res_array hinlna_bias_rfp 0p69 $thin_width $rf_length 1 0 [expr {[dict get $rfc x2] + $gap}] $row 0]
set rc [res_array hinlna_bias_rc 0p69 $thin_width [expr {double($rc_length) / $rc_legs}] $rc_legs 1 \
    [expr {[dict get $rfp x2] + $gap}] $row 0]

# pfets abut, so that their n-wells merge
set row [expr {max([dict get $rc y2], [dict get $rfc y2]) + $gap}]
set mpd [mos hinlna_bias_mpd $pfet [expr {3 * $mpd_width}] 3 $mpd_length $right $row {}]
set fn [mos hinlna_bias_fn $pfet $fast_width 1 $short_length [dict get $mpd x2] $row {botc 0}]
set fc [mos hinlna_bias_fc $pfet $fast_width 1 $short_length [dict get $fn x2] $row {botc 0}]
set fp [mos hinlna_bias_fp $nfet $fast_width 1 $short_length [expr {[dict get $fc x2] + $gap}] $row {viagb 100 botc 0}]
set sp [mos hinlna_bias_sp $nfet $switch_width 1 $short_length [expr {[dict get $fp x2] + $gap}] $row {viagb 100 botc 0}]
set mcab [mos hinlna_bias_mcab $lvt [expr {2 * $stack_width}] 2 $stack_length [expr {[dict get $sp x2] + $gap}] $row {viagb 100}]
set sn [mos hinlna_bias_sn $nfet $switch_width 1 $short_length [expr {[dict get $mcab x2] + $gap}] $row {viagb 100 botc 0}]
set sc [mos hinlna_bias_sc $nfet $switch_width 1 $short_length [expr {[dict get $sn x2] + $gap}] $row {viagb 100 botc 0}]

# met3 spines over the decoupling and in the channel, met4 tracks across
set base [expr {[dict get $cbp ring_x2] - 4.7}]
set spine [dict create ibias $base vcas [expr {$base + 1}] vbp [expr {$base + 2}] vdda [expr {$base + 3}] \
    vss [expr {$right - 1.0}]]
set top_row 0
foreach g [list $mpd $fn $fc $sp $fp $mcab $sn $sc] {
    set top_row [expr {max($top_row, [dict get $g y2])}]
}
set track [dict create]
foreach net {vdda vbp vcas ibias pd} k {0 1 2 3 4} {
    dict set track $net [expr {$top_row + 0.7 + 0.8 * $k}]
}
set edge [expr {max([dict get $track pd] + 0.8, [dict get $cbp y2] + 0.5)}]
set reach [dict create]

proc to_spine {net y} {
    global spine
    lift [dict get $spine $net] $y m3 m4
    reach_to $net $y
}

proc reach_to {net y} {
    global reach
    if {![dict exists $reach $net] || $y < [dict get $reach $net]} {
        dict set reach $net $y
    }
}

proc track_to {net point} {
    global track spine
    set y [dict get $track $net]
    riser $point $y
    path m4 0.4 [list [dict get $spine $net] $y [lindex $point 0] $y]
}

foreach net {vdda vbp vcas ibias} {
    to_spine $net [dict get $track $net]
}

# decoupling
lassign [decap $ccs] riser mid
path m2 0.5 [list [sx $ccs $cap_fingers] $mid [dict get $spine vss] $mid]
lift [dict get $spine vss] $mid m2 m3
reach_to vss $mid
set hop [expr {$mid + 2.0}]
lift $riser $hop m1 m4
path m4 0.3 [list $riser $hop [dict get $spine vcas] $hop]
to_spine vcas $hop

lassign [decap $cbn] riser mid
path m2 0.5 [list [sx $cbn $cap_fingers] $mid [dict get $spine vss] $mid]
lift [dict get $spine vss] $mid m2 m3
set hop [expr {$mid - 1.5}]
lift $riser $hop m1 m4
path m4 0.3 [list $riser $hop [dict get $spine ibias] $hop]
to_spine ibias $hop

lassign [decap $cbp] riser mid
lift [dict get $spine vdda] $mid m2 m3
set hop [expr {$mid - 4.3}]
lift $riser $hop m1 m4
path m4 0.3 [list $riser $hop [dict get $spine vbp] $hop]
to_spine vbp $hop

# mirror row: one-finger islands, each with its source on the left, a dummy
# at each end; MND's two flank the middle unit, or the middle pair, so that both devices share
# a centroid. mos reads the pitch of a shared diffusion, so the island step
# is worked out from the span of the stripes
set s [expr {$mirror_length + 0.29}]
set step [expr {($units * [dict get $mirror pitch] - $s) / ($units - 1)}]
set x0 [dict get $mirror x0]
set middle [expr {$units / 2}]
if {$units % 2} {
    set mnd [list [expr {$middle - 1}] [expr {$middle + 1}]]
} else {
    set mnd [list [expr {$middle - 2}] [expr {$middle + 1}]]
}
set dummy [list 0 [expr {$units - 1}]]
lassign [dict get $mirror top_pad] - ty1 - ty2
lassign [dict get $mirror bottom_pad] - by1 - by2
set sy1 [dict get $mirror stripe_y1]
set sy2 [dict get $mirror stripe_y2]
set vss_y [expr {$sy1 + 0.16}]
set xr_y [expr {$sy2 - 0.16}]
proc unit_source {k} {
    global x0 step
    return [expr {$x0 + $k * $step}]
}
foreach k $dummy {
    set xs [unit_source $k]
    paint_rect m1 [expr {$xs - 0.115}] $by1 [expr {$xs + $s + 0.115}] [expr {$sy1 + 0.1}]
    via_at $xs $vss_y
    via_at [expr {$xs + $s}] $vss_y
}
for {set k 1} {$k < $units - 1} {incr k} {
    set xs [unit_source $k]
    via_at $xs $vss_y
    if {$k in $mnd} {
        paint_rect m1 [expr {$xs + $s - 0.115}] [expr {$sy2 - 0.1}] [expr {$xs + $s + 0.115}] [expr {$ty1 + 0.05}]
    } else {
        via_at [expr {$xs + $s}] $xr_y
    }
}
set gate_x1 [expr {[unit_source 1] + $s / 2.0 - 0.23}]
set gate_x2 [expr {[unit_source [expr {$units - 2}]] + $s / 2.0 + 0.23}]
paint_rect m1 $gate_x1 $ty1 $gate_x2 $ty2

# ibias from the gate bar over the middle unit
set ibias_x [expr {[unit_source $middle] + $s / 2.0}]
set ibias_y [expr {$ty2 + 0.25}]
paint_rect m1 [expr {$ibias_x - 0.2}] $ty1 [expr {$ibias_x + 0.2}] [expr {$ty2 + 0.45}]
lift $ibias_x $ibias_y m1 m4
path m4 0.3 [list [dict get $spine ibias] $ibias_y $ibias_x $ibias_y]
to_spine ibias $ibias_y

# vss strap from the channel across both rings and M2R's
paint_rect m2 [dict get $spine vss] [expr {$vss_y - 0.16}] [dict get $m2r ring_x2] [expr {$vss_y + 0.16}]
foreach x [list [dict get $mirror ring_x1] [dict get $mirror ring_x2] [dict get $m2r ring_x2]] {
    via_at $x $vss_y
}
lift [dict get $spine vss] $vss_y m2 m3
reach_to vss $vss_y

# xr strap over the M1R drains to M2R's source
set m2r_source [sx $m2r 0]
paint_rect m2 [expr {[unit_source 1] + $s - 0.16}] [expr {$xr_y - 0.16}] [expr {$m2r_source + 0.16}] [expr {$xr_y + 0.16}]
via_at $m2r_source $xr_y

# M2R: vcas on its gate, vbp from its drain, on tracks above the mirror's
set vbp_y [expr {$ibias_y + 0.8}]
set vcas_y [expr {$vbp_y + 0.8}]
set gate [gate_lift $m2r]
riser $gate $vcas_y
path m4 0.3 [list [dict get $spine vcas] $vcas_y [lindex $gate 0] $vcas_y]
to_spine vcas $vcas_y
set drain [jog [sx $m2r 1] [expr {[dict get $m2r stripe_y2] - 0.6}] [expr {[sx $m2r 1] + 0.75}]]
riser $drain $vbp_y
path m4 0.3 [list [dict get $spine vbp] $vbp_y [lindex $drain 0] $vbp_y]
to_spine vbp $vbp_y

# R1R: ten units in series, vdda and xr at the lower heads of the outer
# ones, a dummy each end tied to the ring
set centres [dict get $r1r centres]
set heads [dict get $r1r heads]
proc link {a b side} {
    global centres heads
    lassign [lindex $heads $a $side] - y1 - y2
    paint_rect m1 [lindex $centres $a] [expr {$y1 + 0.1}] [lindex $centres $b] [expr {$y2 - 0.1}]
}
for {set k 1} {$k < $r1r_units} {incr k} {
    link $k [expr {$k + 1}] [expr {$k % 2}]
}
lassign [dict get $r1r ring] rx1 ry1 rx2 ry2
foreach side {0 1} {
    lassign [lindex $heads 0 $side] - y1 - y2
    paint_rect m1 $rx1 [expr {$y1 + 0.1}] [lindex $centres 0] [expr {$y2 - 0.1}]
    lassign [lindex $heads end $side] - y1 - y2
    paint_rect m1 [lindex $centres end] [expr {$y1 + 0.1}] $rx2 [expr {$y2 - 0.1}]
}
lassign [head_centre [lindex $heads 1 0]] hx hy
lift $hx $hy m1 m4
path m4 0.4 [list [dict get $spine vdda] $hy $hx $hy]
to_spine vdda $hy
lassign [head_centre [lindex $heads $r1r_units 0]] hx hy
lift $hx $hy m1 m3
path m3 0.4 [list $hx $hy $hx $xr_y]
lift $hx $xr_y m2 m3
set ring_y [expr {($ry1 + $ry2) / 2.0}]
via_at $rx1 $ring_y
path m2 0.32 [list [dict get $spine vss] $ring_y $rx1 $ring_y]
lift [dict get $spine vss] $ring_y m2 m3

# the other resistors: vss rail over the rings, lower heads to the spines
set rail_y [expr {[dict get $rc y1] + 8.5}]
path m2 0.32 [list [dict get $spine vss] $rail_y [lindex [dict get $rc ring] 2] $rail_y]
lift [dict get $spine vss] $rail_y m2 m3
foreach r [list $rfc $rfp $rc] {
    lassign [dict get $r ring] x1 - x2 -
    via_at $x1 $rail_y
    via_at $x2 $rail_y
}

# RFN's ring carries its met1 on the lower and upper sides once turned
lassign [dict get $rfn ring] x1 y1 - -
via_at [expr {$x1 + 0.6}] $y1
path m2 0.32 [list [dict get $spine vss] $y1 [expr {$x1 + 0.6}] $y1]
lift [dict get $spine vss] $y1 m2 m3
set low [lindex [dict get $rc heads] 0 0]
set first [expr {[lindex $low 1] + 0.28}]
set lower [dict create vcas $first vbp [expr {$first + 0.8}] vdda [expr {$first + 1.6}]]
foreach {r unit net} [list $rfc 0 vcas $rfp 0 vbp $rc 0 vdda $rc [expr {$rc_legs - 1}] vcas] {
    lassign [head_point $r $unit low] hx hy metal
    set y [dict get $lower $net]
    lift $hx $hy $metal m3
    riser [list $hx $hy] $y
    path m4 0.3 [list [dict get $spine $net] $y $hx $y]
    to_spine $net $y
}

# MPD between dummies, its fingers turned as MP's, with stripes 0 and 1 on
# vdda and 2 and 3 on vbp, and each dummy's gate on the stripes beside it
set sy1 [dict get $mpd stripe_y1]
set sy2 [dict get $mpd stripe_y2]
lassign [dict get $mpd bottom_pad] - by1 - -
lassign [dict get $mpd top_pad] - ty1 - ty2
paint_rect m1 [expr {[sx $mpd 0] - 0.115}] $by1 [expr {[sx $mpd 1] + 0.115}] [expr {$sy1 + 0.2}]
paint_rect m1 [expr {[sx $mpd 2] - 0.115}] $by1 [expr {[sx $mpd 3] + 0.115}] [expr {$sy1 + 0.2}]
paint_rect m1 [expr {[gx $mpd 1] - 0.145}] $ty1 [expr {[sx $mpd 3] + 0.115}] $ty2
paint_rect m1 [expr {[sx $mpd 3] - 0.115}] [expr {$sy2 - 0.1}] [expr {[sx $mpd 3] + 0.115}] $ty2
ring_tie $mpd 0 x1
set upper [expr {$sy2 - 0.35}]
track_to vdda [jog [sx $mpd 0] $upper [expr {[sx $mpd 0] - 0.75}]]
track_to vbp [jog [sx $mpd 3] $upper [expr {[sx $mpd 3] + 0.75}]]

# FN and FC with sources tied to their rings, rings joined on li to MPD's,
# and gates on one bar
foreach {a b} [list $mpd $fn $fn $fc] {
    set y [expr {([dict get $b stripe_y1] + [dict get $b stripe_y2]) / 2.0}]
    paint_rect li [expr {[dict get $a ring_x2] - 0.085}] [expr {$y - 0.3}] [expr {[dict get $b ring_x1] + 0.085}] [expr {$y + 0.3}]
}
foreach g [list $fn $fc] {
    ring_tie $g 0 x1
}
lassign [dict get $fn top_pad] px1 py1 - py2
lassign [dict get $fc top_pad] - - px2 -
paint_rect m1 $px1 $py1 $px2 $py2
set fcb_point [gate_lift $fc]

# fcc and fp drains down on met2 to the upper heads of RFC and RFP, fp
# lower in the heads, where its run passes under fcc's
proc drain_down {g r level} {
    set x [sx $g 1]
    set y [expr {[dict get $g stripe_y1] + 0.35}]
    lassign [head_point $r 0 high] hx -
    lassign [lindex [dict get $r heads] 0 1] - hy1 - hy2
    set hy [expr {$level eq "upper" ? $hy2 - 0.35 : $hy1 + 0.35}]
    via_at $x $y
    path m2 0.32 [list $x $y $x $hy $hx $hy]
    stack $hx $hy m1 m2
}
drain_down $fc $rfc upper
drain_down $fp $rfp lower

# RFN with ibias from its left head to the spine, and fn from its right head
# up the right side and across above the resistors to FN's drain
set ends [lsort -real -index 0 [lindex [dict get $rfn heads] 0]]
lassign [head_centre [lindex $ends 0]] hx hy
lift $hx $hy m1 m4
path m4 0.4 [list [dict get $spine ibias] $hy $hx $hy]
to_spine ibias $hy
lassign [head_centre [lindex $ends 1]] hx hy
set fn_y [expr {[dict get $rc y2] + $gap / 2.0}]
set x [sx $fn 1]
set y [expr {[dict get $fn stripe_y1] + 0.35}]
via_at $x $y
path m2 0.32 [list $x $y $x $fn_y]
lift $x $fn_y m2 m3
lift $hx $hy m1 m3
path m3 0.4 [list $x $fn_y $hx $fn_y $hx $hy]

# SP from vdda to vbp, gate on pd
set lower_y [expr {[dict get $sp stripe_y1] + 0.35}]
set upper_y [expr {[dict get $sp stripe_y2] - 0.35}]
track_to vdda [jog [sx $sp 0] $lower_y [expr {[sx $sp 0] - 0.75}]]
track_to vbp [jog [sx $sp 1] $upper_y [expr {[sx $sp 1] + 0.75}]]
set pd_points [list [gate_lift $sp]]

# FP with its source tied to its ring, gate on fc
ring_tie $fp 0 x1
set fc_point [gate_lift $fp]

# MCA over MCB, stripes on vcas, nca and vss, each gate on the stripe to its left
set sy1 [dict get $mcab stripe_y1]
set sy2 [dict get $mcab stripe_y2]
lassign [dict get $mcab bottom_pad] - by1 - -
lassign [dict get $mcab top_pad] - - - ty2
paint_rect m1 [expr {[sx $mcab 0] - 0.115}] $by1 [expr {[sx $mcab 0] + 0.5}] [expr {$sy1 + 0.2}]
paint_rect m1 [sx $mcab 1] [expr {$sy2 - 0.2}] [expr {[sx $mcab 1] + 0.5}] $ty2
ring_tie $mcab 2 x2
track_to vcas [jog [sx $mcab 0] [expr {$sy2 - 0.35}] [expr {[sx $mcab 0] - 0.75}]]

# SN and SC with sources tied to their rings, drains on ibias and vcas, gates on pd
foreach g [list $sn $sc] net {ibias vcas} {
    ring_tie $g 0 x1
    track_to $net [jog [sx $g 1] [expr {[dict get $g stripe_y2] - 0.35}] [expr {[sx $g 1] + 0.75}]]
    lappend pd_points [gate_lift $g]
}
set pd_y [dict get $track pd]
foreach point $pd_points {
    riser $point $pd_y
}
path m4 0.4 [list [lindex $pd_points 0 0] $pd_y [lindex $pd_points end 0] $pd_y]

# vss rail on the lower ring sides of the nfets, over to the channel on met4
set rail_y [dict get $sp ring_y1]
set rail_x [dict get $fp ring_x1]
paint_rect m1 $rail_x [expr {$rail_y - 0.15}] [dict get $sc ring_x2] [expr {$rail_y + 0.15}]
lift [expr {$rail_x + 0.3}] $rail_y m1 m4
path m4 0.4 [list [dict get $spine vss] $rail_y [expr {$rail_x + 0.3}] $rail_y]
lift [dict get $spine vss] $rail_y m3 m4

# spines, and the ports on the upper edge
dict for {net x} $spine {
    paint_rect m3 [expr {$x - 0.25}] [dict get $reach $net] [expr {$x + 0.25}] $edge
    pin $net m3 [expr {$x - 0.25}] [expr {$edge - 0.5}] [expr {$x + 0.25}] $edge
}
foreach {net point} [list pd [lindex $pd_points 1] fc $fc_point fcb $fcb_point] {
    lassign $point x y
    if {$net eq "pd"} {
        set y $pd_y
    }
    paint_rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $edge
    pin $net m3 [expr {$x - 0.2}] [expr {$edge - 0.5}] [expr {$x + 0.2}] $edge
}

select top cell
lassign [bbox_um] x1 y1 x2 y2
select clear
puts [format "hinlna_bias %.2f x %.2f um, area %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

cd $out
gds write hinlna_bias
quit -noprompt
