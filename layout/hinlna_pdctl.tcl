# power-down control: enable buffer, one-shot, supply header MH and the vdda decap

set mh_width 4800
set mh_length 0.25
set mh_fingers 480
set mh_arrays 4
set cva_width 200
set cva_length 4
set cva_fingers 20
set cva_upper_fingers 15
set cd_width 16
set cd_length 8
set cd_fingers 2
set rd_width 0.35
set rd_length 150
set rd_segments 10
set logic_length 0.15
set header_strap 4.3
set spine 4.0
set gap 1.0
set column_gap 0.7
set track_pitch 1.0

# logic columns: pfet and nfet ("-" for none) with w and nf, gate, pfet drain, nfet drain
set columns {
    XI1P XI1N   2 1  1 1  en   enb  enb
    XI2P XI2N   4 1  2 1  enb  eni  eni
    XI3P XI3N   4 1  2 1  eni  pd   pd
    XI4P XI4N  16 4  8 2  eni  hg   hg
    -    XSD    - -  1 1  enb  -    dly
    XI5P XI5N   2 1  1 1  dly  dlyb dlyb
    XNBP XNBN   2 1  2 1  dlyb fcb  nn
    XNAP XNAN   2 1  2 1  eni  fcb  fcb
    XI6P XI6N   2 1  1 1  fcb  fc   fc
}

# the nand's upper nfet has its source on nn, not on the ring
set untied_sources {XNAN}

# channel tracks from the bottom; the pins leave downwards from the lowest row
set tracks {pins fcb dlyb dly eni enb hg}
set pins {en XI1N gate pd XI3N drain fcb XNAN drain fc XI6N drain}

set here [file dirname [info script]]
source [file join $here draw.tcl]
set out [lindex $argv end]

set expected [list \
    XMH [list W $mh_width L $mh_length nf $mh_fingers] \
    XCVA [list W $cva_width L $cva_length nf $cva_fingers] \
    XCD [list W $cd_width L $cd_length nf $cd_fingers] \
    XRD [list W $rd_width L $rd_length]]
foreach {pfet nfet pw pnf nw nnf gate pdrain ndrain} $columns {
    if {$pfet ne "-"} {
        lappend expected $pfet [list W $pw L $logic_length nf $pnf]
    }
    lappend expected $nfet [list W $nw L $logic_length nf $nnf]
}
check_sizes [file normalize [file join $here .. build xschem hinlna_pdctl.spice]] $expected

load hinlna_pdctl

# outer size of a generated device, drawn once in a scratch cell of its own;
# a scratch cell that is reused keeps the paint of every earlier device
proc device_size {generator w nf l extra} {
    set params [dict merge [sky130::${generator}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 1] $extra]
    set scratch [cellname list self]_size[incr ::scratch_count]
    lassign [draw_device $scratch $generator $params] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# geometry of a further placement of the same cell, dy above the first
proc shifted {g dy} {
    foreach key {stripe_y1 stripe_y2 ring_y1 ring_y2 y1 y2} {
        dict set g $key [expr {[dict get $g $key] + $dy}]
    }
    foreach key {top_pad bottom_pad} {
        if {[dict exists $g $key]} {
            lassign [dict get $g $key] x1 y1 x2 y2
            dict set g $key [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
        }
    }
    return $g
}

# a stripe tied to the guard ring beside it on li
proc ring_tie {g i} {
    set x [sx $g $i]
    set ring [expr {$i == 0 ? [dict get $g ring_x1] : [dict get $g ring_x2]}]
    set mid [expr {([dict get $g stripe_y1] + [dict get $g stripe_y2]) / 2.0}]
    set half [expr {min(0.5, ([dict get $g stripe_y2] - [dict get $g stripe_y1]) / 2.0 - 0.1)}]
    paint_rect li $ring [expr {$mid - $half}] $x [expr {$mid + $half}]
}

# every stripe on met1 to the ring's metal above or below
proc stripes_to_ring {g side} {
    for {set i 0} {$i <= [dict get $g nf]} {incr i} {
        if {$side eq "top"} {
            paint_rect m1 [expr {[sx $g $i] - 0.115}] [dict get $g stripe_y2] [expr {[sx $g $i] + 0.115}] [dict get $g ring_y2]
        } else {
            paint_rect m1 [expr {[sx $g $i] - 0.115}] [dict get $g ring_y1] [expr {[sx $g $i] + 0.115}] [dict get $g stripe_y1]
        }
    }
}

# a large via region inset from the metal around it
proc via_area {cut x1 y1 x2 y2} {
    paint_rect $cut [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# placement: logic band at the bottom, then CVA's larger part, then the header
set logic_x [expr {$spine + $gap + 1.2}]
set inner_x [expr {$spine + $gap}]
set cva_upper_width [expr {$cva_width * $cva_upper_fingers / double($cva_fingers)}]
set cva_lower_fingers [expr {$cva_fingers - $cva_upper_fingers}]
set cva_lower_width [expr {$cva_width - $cva_upper_width}]
set cva_lower_size [device_size sky130_fd_pr__nfet_01v8_lvt $cva_lower_width $cva_lower_fingers $cva_length {botc 0}]
set cd_size [device_size sky130_fd_pr__nfet_01v8_lvt $cd_width $cd_fingers $cd_length {botc 0}]
set band_top [expr {[lindex $cva_lower_size 1] + 0.6 + [lindex $cd_size 1]}]

# logic columns: nfets on the bottom rail, pfets under the top rail
set x $logic_x
set logic {}
foreach {pfet nfet pw pnf nw nnf gate pdrain ndrain} $columns {
    set column [dict create name $nfet gate $gate pdrain $pdrain ndrain $ndrain x $x]
    set width 0
    if {$pfet ne "-"} {
        lassign [device_size sky130_fd_pr__pfet_01v8 $pw $pnf $logic_length {topc 0}] pwidth pheight
        dict set column p [mos hinlna_pdctl_[string tolower $pfet] sky130_fd_pr__pfet_01v8 $pw $pnf $logic_length \
            $x [expr {$band_top - $pheight}] {topc 0 viagt 100}]
        set width $pwidth
    }
    dict set column n [mos hinlna_pdctl_[string tolower $nfet] sky130_fd_pr__nfet_01v8 $nw $nnf $logic_length \
        $x 0 {botc 0 viagb 100}]
    set width [expr {max($width, [dict get $column n x2] - $x)}]
    lappend logic $column
    set x [expr {$x + $width + $column_gap}]
}
set logic_x2 [expr {$x - $column_gap}]

# RD in ten segments in series, which lvs adds up to one length; the nine extra
# pairs of heads make the drawn RD about 6% above the schematic's (159 against
# 150 kOhm at tt). The lower heads are found above the ring's metal.
set rd_params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w $rd_width l [expr {double($rd_length) / $rd_segments}] nx $rd_segments guard 1 viagb 100]]
set rd_extent [draw_device hinlna_pdctl_rd sky130_fd_pr__res_high_po_0p35 $rd_params]
set rd_x [expr {$logic_x2 + $gap}]
lassign [place_cell hinlna_pdctl_rd $rd_extent $rd_x 0] rd_dx rd_dy
set rd_x2 [expr {$rd_x + [lindex $rd_extent 2] - [lindex $rd_extent 0]}]
set top [cellname list self]
load hinlna_pdctl_rd
set heads {}
lassign [layer_bbox xhrpoly -100 -100 100 100] poly_x1 - poly_x2 -
set rd_pitch [expr {($poly_x2 - $poly_x1 - $rd_width) / ($rd_segments - 1)}]
set window [expr {$rd_pitch / 2.0 - 0.01}]
for {set k 0} {$k < $rd_segments} {incr k} {
    set cx [expr {$poly_x1 + $rd_width / 2.0 + $k * $rd_pitch}]
    set upper [layer_bbox m1 [expr {$cx - $window}] 0.5 [expr {$cx + $window}] [expr {[lindex $rd_extent 3] - 0.5}]]
    set lower [layer_bbox m1 [expr {$cx - $window}] [expr {[lindex $rd_extent 1] + 0.5}] [expr {$cx + $window}] -0.5]
    lappend heads [list \
        [lmap v $upper d [list $rd_dx $rd_dy $rd_dx $rd_dy] {expr {$v + $d}}] \
        [lmap v $lower d [list $rd_dx $rd_dy $rd_dx $rd_dy] {expr {$v + $d}}]]
}
load $top

set cva_lower_x [expr {$rd_x2 + 1.2}]
set cva_lower [mos hinlna_pdctl_cvb sky130_fd_pr__nfet_01v8_lvt $cva_lower_width $cva_lower_fingers $cva_length \
    $cva_lower_x 0 {botc 0 viagt 100 viagb 100}]
set cd [mos hinlna_pdctl_cd sky130_fd_pr__nfet_01v8_lvt $cd_width $cd_fingers $cd_length \
    $cva_lower_x [expr {[dict get $cva_lower y2] + 0.6}] {botc 0 viagt 100 viagb 100}]

set cva_upper [mos hinlna_pdctl_cva sky130_fd_pr__nfet_01v8_lvt $cva_upper_width $cva_upper_fingers $cva_length \
    $inner_x [expr {$band_top + $gap}] {topc 0 viagt 100 viagb 100}]
set inner_x2 [expr {max([dict get $cva_upper x2], [dict get $cva_lower x2])}]

# header: arrays stacked so that neighbouring guard rings coincide
set array_fingers [expr {$mh_fingers / $mh_arrays}]
set array_width [expr {$mh_width / $mh_arrays}]
set mh_y [expr {[dict get $cva_upper y2] + $gap}]
set first [mos hinlna_pdctl_mh sky130_fd_pr__pfet_01v8 $array_width $array_fingers $mh_length $inner_x $mh_y {}]
set array_pitch [expr {[dict get $first ring_y2] - [dict get $first ring_y1]}]
set mh [list $first]
for {set k 1} {$k < $mh_arrays} {incr k} {
    place_cell hinlna_pdctl_mh {0 0 0 0} $inner_x [expr {$mh_y + $k * $array_pitch}]
    lappend mh [shifted $first [expr {$k * $array_pitch}]]
}
set block_top [dict get [lindex $mh end] y2]
set vdda_stack_x [expr {$inner_x2 + 0.8}]
set block_x2 [expr {$vdda_stack_x + 0.8 + $spine}]

# header gate: bars on every array, one column down the left rings
set nf_array [dict get $first nf]
foreach g $mh {
    gate_bars $g [expr {[dict get $g ring_x1] - 0.15}]
    ring_tie $g 0
    ring_tie $g $nf_array
}
set hg_x [dict get $first ring_x1]
set hg_bottom [lindex [dict get $first bottom_pad] 1]
paint_rect m1 [expr {$hg_x - 0.15}] $hg_bottom [expr {$hg_x + 0.15}] [lindex [dict get [lindex $mh end] top_pad] 3]

# header straps: sources (vdd) and drains (vdda) alternate from array to
# array, so that facing halves of neighbouring arrays share one band
set sources [terminals 0 $nf_array 2]
set drains [terminals 1 $nf_array 2]
set regions {}
set k 0
foreach g $mh {
    lassign [lower_strap $g $header_strap] ly1 ly2
    lassign [upper_strap $g $header_strap] uy1 uy2
    if {$k % 2 == 0} {
        strap $g $sources $ly1 $ly2
        strap $g $drains $uy1 $uy2
        lappend regions [list vdd $ly1 $ly2] [list vdda $uy1 $uy2]
    } else {
        strap $g $drains $ly1 $ly2
        strap $g $sources $uy1 $uy2
        lappend regions [list vdda $ly1 $ly2] [list vdd $uy1 $uy2]
    }
    incr k
}
set strap_x1 [expr {[sx $first 0] - 0.16}]
set strap_x2 [expr {[sx $first $nf_array] + 0.16}]
foreach region $regions {
    lassign $region net y1 y2
    via_area via2 [expr {[sx $first 1] - 0.16}] $y1 [expr {[sx $first [expr {$nf_array - 1}]] + 0.16}] $y2
}

# bands on met3 and met4 over the straps, vdd out to the left, vdda to the right
set bands {}
set open [lindex $regions 0]
foreach region [lrange $regions 1 end] {
    if {[lindex $region 0] eq [lindex $open 0]} {
        set open [list [lindex $open 0] [lindex $open 1] [lindex $region 2]]
    } else {
        lappend bands $open
        set open $region
    }
}
lappend bands $open
lset bands 0 1 $mh_y
lset bands end 2 $block_top
foreach band $bands {
    lassign $band net y1 y2
    if {$net eq "vdd"} {
        set x1 0
        set x2 $strap_x2
    } else {
        set x1 $strap_x1
        set x2 $block_x2
    }
    foreach layer {m3 m4} {
        paint_rect $layer $x1 $y1 $x2 $y2
    }

    # via3 only between the straps and clear of the spines: where via3 areas
    # overlap each other or via2, magic writes two offset grids of cuts
    set via_x1 [expr {$net eq "vdd" ? $spine + 0.3 : $x1}]
    set via_x2 [expr {$net eq "vdd" ? $x2 : $block_x2 - $spine - 0.3}]
    set free_y1 $y1
    foreach region $regions {
        lassign $region - ry1 ry2
        if {$ry1 >= $y1 && $ry2 <= $y2} {
            if {$ry1 - $free_y1 > 0.6} {
                via_area via3 $via_x1 $free_y1 $via_x2 $ry1
            }
            set free_y1 $ry2
        }
    }
    if {$y2 - $free_y1 > 0.6} {
        via_area via3 $via_x1 $free_y1 $via_x2 $y2
    }
    puts [format "hinlna_pdctl band %s y %.3f to %.3f, %.3f um wide" $net $y1 $y2 [expr {$y2 - $y1}]]
}

# spines on the block edges, met3 under met4
set vdd_y1 [expr {$band_top - 1.0}]
set vdda_y1 [expr {[lindex [dict get $cva_lower top_pad] 1] - 0.6}]
foreach spec [list [list 0 $vdd_y1 $spine] [list [expr {$block_x2 - $spine}] $vdda_y1 $block_x2]] {
    lassign $spec x1 y1 x2
    foreach layer {m3 m4} {
        paint_rect $layer $x1 $y1 $x2 $block_top
    }
    via_area via3 $x1 $y1 $x2 $block_top
}

# CVA: stripes on vss through the ring metal, gates on vdda at the right spine
stripes_to_ring $cva_upper top
stripes_to_ring $cva_lower bottom
foreach {g pad} [list $cva_upper bottom_pad $cva_lower top_pad] {
    lassign [dict get $g $pad] px1 py1 px2 py2
    set y [expr {($py1 + $py2) / 2.0}]
    paint_rect m1 $px1 $py1 [expr {$vdda_stack_x + 0.185}] $py2
    stack $vdda_stack_x $y m1 m3
    path m3 0.6 [list $vdda_stack_x $y [expr {$block_x2 - $spine / 2.0}] $y]
}

# CD: stripes to the ring below, gate bar out to the left for dly
stripes_to_ring $cd bottom
lassign [dict get $cd top_pad] px1 py1 px2 py2
set cd_gate_x [expr {[dict get $cd x1] - 0.5}]
set cd_gate_y [expr {($py1 + $py2) / 2.0}]
paint_rect m1 [expr {$cd_gate_x - 0.185}] $py1 $px2 $py2
stack $cd_gate_x $cd_gate_y m1 m3

# vss: CVA, CD and the lower CVA joined ring to ring
foreach {lower upper} [list $cva_lower $cd $cd $cva_upper] {
    set x1 [expr {[dict get $cd ring_x1] + 1.0}]
    set x2 [expr {[dict get $cd ring_x2] - 1.0}]
    paint_rect m1 $x1 [expr {[dict get $lower ring_y2] - 0.1}] $x2 [expr {[dict get $upper ring_y1] + 0.1}]
}

# RD: segments in series, heads joined alternately at the top and the bottom
for {set k 0} {$k < $rd_segments - 1} {incr k} {
    set end [expr {$k % 2 == 0 ? 0 : 1}]
    lassign [lindex $heads $k $end] ax1 ay1 ax2 ay2
    lassign [lindex $heads [expr {$k + 1}] $end] bx1 by1 bx2 by2
    paint_rect m1 $ax1 $ay1 $bx2 $ay2
}
set rd_ends {}
foreach k [list 0 [expr {$rd_segments - 1}]] {
    lassign [lindex $heads $k 1] hx1 hy1 hx2 hy2
    set hx [expr {($hx1 + $hx2) / 2.0}]
    set hy [expr {($hy1 + $hy2) / 2.0}]
    stripe_vias $hx $hy1 $hy2
    lappend rd_ends [list $hx $hy]
}

# rails: vss along the bottom under every ring, vdd over the pfet rings
set rail_x2 [dict get $cva_lower ring_x2]
paint_rect m1 $logic_x 0.1 $rail_x2 0.43
set pfets {}
foreach column $logic {
    if {[dict exists $column p]} {
        lappend pfets [dict get $column p]
    }
}
set vdd_rail_y [expr {$band_top - 0.265}]
paint_rect m1 [expr {$spine - 0.6}] [expr {$vdd_rail_y - 0.165}] [dict get [lindex $pfets end] ring_x2] [expr {$vdd_rail_y + 0.165}]
stack [expr {$spine - 0.4}] $vdd_rail_y m1 m3
set well_y1 [tcl::mathfunc::min {*}[lmap g $pfets {dict get $g y1}]]
paint_rect nwell [dict get [lindex $pfets 0] x1] $well_y1 [dict get [lindex $pfets end] x2] $band_top

# channel rows
set channel_y1 [expr {[tcl::mathfunc::max {*}[lmap c $logic {dict get $c n y2}]] + 0.5}]
set row 0
foreach track $tracks {
    dict set track_y $track [expr {$channel_y1 + 0.3 + $row * $track_pitch}]
    incr row
}

# logic columns: gate lines on met1 left of the devices, drain lines on met2
set taps {}
foreach column $logic {
    set name [dict get $column name]
    set n [dict get $column n]
    set x [dict get $column x]
    set gate_x [expr {$x + 0.335}]

    # nfet: sources to the ring, gates from the pads to the gate line
    set nnf [dict get $n nf]
    for {set i 0} {$i <= $nnf} {incr i 2} {
        if {$i > 0 && $i < $nnf} continue
        if {$i == 0 && $name in $untied_sources} continue
        ring_tie $n $i
    }
    set gate_y1 [lindex [dict get $n top_pad] 1]
    foreach pad {top_pad bottom_pad} {
        if {$pad eq "bottom_pad" && $nnf == 1} continue
        lassign [dict get $n $pad] px1 py1 px2 py2
        paint_rect m1 [expr {$gate_x - 0.15}] $py1 $px2 $py2
        set gate_y1 [expr {min($gate_y1, $py1)}]
    }
    set gate [dict get $column gate]
    set gate_y2 [dict get $track_y [expr {[dict exists $track_y $gate] ? $gate : "pins"}]]

    # pfet: the same, with its drains strapped low and its sources high
    if {[dict exists $column p]} {
        set p [dict get $column p]
        set pnf [dict get $p nf]
        ring_tie $p 0
        if {$pnf % 2 == 0} {
            ring_tie $p $pnf
        }
        foreach pad {bottom_pad top_pad} {
            if {$pad eq "top_pad" && $pnf == 1} continue
            lassign [dict get $p $pad] px1 py1 px2 py2
            paint_rect m1 [expr {$gate_x - 0.15}] $py1 $px2 $py2
            set gate_y2 [expr {max($gate_y2, $py2)}]
        }
        if {$pnf > 1} {
            lassign [upper_strap $p 1.0] sy1 sy2
            strap $p [terminals 0 $pnf 2] $sy1 $sy2
            lassign [lower_strap $p 1.0] dy1 dy2
            strap $p [terminals 1 $pnf 2] $dy1 $dy2
        } else {
            stripe_vias [sx $p 1] [dict get $p stripe_y1] [dict get $p stripe_y2]
            set dy1 [dict get $p stripe_y1]
        }
        set pdrain_x [sx $p 1]
    }
    paint_rect m1 [expr {$gate_x - 0.15}] $gate_y1 [expr {$gate_x + 0.15}] $gate_y2

    # nfet drains
    if {$nnf > 1} {
        lassign [upper_strap $n 1.0] ny1 ny2
        strap $n [terminals 1 $nnf 2] $ny1 $ny2
    } else {
        set ny1 [dict get $n stripe_y1]
        set ny2 [dict get $n stripe_y2]
        stripe_vias [sx $n 1] $ny1 $ny2
    }
    set ndrain_x [sx $n 1]

    # drain lines: one line where both drains share a net
    set pdrain [dict get $column pdrain]
    set ndrain [dict get $column ndrain]
    if {$pdrain eq $ndrain} {
        paint_rect m2 [expr {$ndrain_x - 0.16}] $ny1 [expr {$ndrain_x + 0.16}] $dy1
    } else {
        if {$pdrain ne "-"} {
            set y [dict get $track_y $pdrain]
            paint_rect m2 [expr {$pdrain_x - 0.16}] [expr {$y - 0.2}] [expr {$pdrain_x + 0.16}] $dy1
        }
        if {[dict exists $track_y $ndrain]} {
            set y [dict get $track_y $ndrain]
            paint_rect m2 [expr {$ndrain_x - 0.16}] $ny1 [expr {$ndrain_x + 0.16}] [expr {$y + 0.2}]
        }
    }

    # taps onto the tracks
    dict lappend taps [dict get $column gate] [list $gate_x m1]
    if {$pdrain ne "-" && $pdrain ne $ndrain} {
        dict lappend taps $pdrain [list $pdrain_x m2]
    }
    dict lappend taps $ndrain [list $ndrain_x m2]
    dict set column gate_x $gate_x
    dict set column drain_x $ndrain_x
    dict set placed $name $column
}

# the nand's nfets in series: NBN drain to NAN source on met1
set nbn [dict get $placed XNBN n]
set nan [dict get $placed XNAN n]
set mid [expr {([dict get $nan stripe_y1] + [dict get $nan stripe_y2]) / 2.0}]
paint_rect m1 [sx $nbn 1] [expr {$mid - 0.15}] [sx $nan 0] [expr {$mid + 0.15}]

# RD ends, CD's gate and the header gate join their tracks
lassign [lindex $rd_ends 0] ax ay
lassign [lindex $rd_ends 1] bx by
paint_rect m2 [expr {$ax - 0.16}] $ay [expr {$ax + 0.16}] [expr {[dict get $track_y eni] + 0.2}]
paint_rect m2 [expr {$bx - 0.16}] $by [expr {$bx + 0.16}] [expr {[dict get $track_y dly] + 0.2}]
dict lappend taps eni [list $ax m2]
dict lappend taps dly [list $bx m2]
path m3 0.4 [list $cd_gate_x $cd_gate_y $cd_gate_x [dict get $track_y dly]]
dict lappend taps dly [list $cd_gate_x m3]
paint_rect m2 [expr {$hg_x - 0.16}] [expr {[dict get $track_y hg] - 0.2}] [expr {$hg_x + 0.16}] $hg_bottom
stack $hg_x [expr {$hg_bottom + 0.12}] m1 m2
dict lappend taps hg [list $hg_x m2]

foreach track [lrange $tracks 1 end] {
    set y [dict get $track_y $track]
    set xs {}
    foreach tap [dict get $taps $track] {
        lassign $tap x layer
        if {$layer ne "m3"} {
            stack $x $y $layer m3
        }
        lappend xs $x
    }
    path m3 0.4 [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y]
}

# signal pins on met3 at the bottom edge
set pin_y [dict get $track_y pins]
foreach {net name terminal} $pins {
    set column [dict get $placed $name]
    if {$terminal eq "gate"} {
        set x [dict get $column gate_x]
        stack $x $pin_y m1 m3
    } else {
        set x [dict get $column drain_x]
        stack $x $pin_y m2 m3
    }
    paint_rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $pin_y
    pin $net m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6
}

# vss pin on met3 under the lower CVA
set vss_x1 [expr {[gx $cva_lower 0] - 0.3}]
set vss_x2 [expr {[gx $cva_lower [expr {$cva_lower_fingers - 1}]] + 0.3}]
for {set i 0} {$i < $cva_lower_fingers} {incr i} {
    stack [gx $cva_lower $i] 0.265 m1 m3
}
paint_rect m3 [expr {$vss_x1 - 0.3}] 0 [expr {$vss_x2 + 0.3}] 0.6
pin vss m3 [expr {$vss_x1 - 0.3}] 0 [expr {$vss_x2 + 0.3}] 0.6

# supply pins: the spines on met4
pin vdd m4 0 $vdd_y1 $spine $block_top
pin vdda m4 [expr {$block_x2 - $spine}] $vdda_y1 $block_x2 $block_top

select top cell
lassign [bbox_um] x1 y1 x2 y2
select clear
puts [format "hinlna_pdctl %.2f x %.2f um, area %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]

cd $out
gds write hinlna_pdctl
quit -noprompt
