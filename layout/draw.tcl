# drawing helpers, the isolated source follower and the resistor with dummies
# every coordinate is in um

proc um_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

# bounding box of one layer's paint inside an area of the edit cell
proc layer_bbox {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq ""} {
        error "no $layer in $x1 $y1 $x2 $y2"
    }
    return [lmap v $found {magic::i2u $v}]
}

# contact squares centred on a point, from the lower layer to the upper
proc stack {x y from to} {
    set order {li m1 m2 m3 m4}
    set cuts {
        li {viali 0.17 0.17 0.37}
        m1 {via1 0.26 0.37 0.37}
        m2 {via2 0.28 0.40 0.40}
        m3 {via3 0.32 0.44 0.44}
    }
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        set lower [lindex $order $i]
        set upper [lindex $order [expr {$i + 1}]]
        lassign [dict get $cuts $lower] cut size below above
        foreach layer [list $lower $upper] half [list [expr {$below / 2.0}] [expr {$above / 2.0}]] {
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        set h [expr {$size / 2.0}]
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# nfet_01v8_lvt follower on the origin of the edit cell, in its own p-well and
# deep n-well; the generator's guard ring is the p-well tie, and the gate column
# runs on met3 so that the source strap on met2 reaches the leftmost source
proc follower {w l nf strap} {
    # sources carry met1 from the bottom of the fingers, drains only under the
    # drain strap at the top, about 0.4 um apart, so that the two never face each
    # other on met1. The generator's viadrn sets the even stripes, which are the
    # sources here. The li run costs the drain a few ohms, which a follower does
    # not feel, while the source keeps most of its metal because its resistance
    # adds to 1/gm.
    set finger [expr {double($w) / $nf}]
    set drain_cover [expr {int(ceil(100.0 * ($strap + 0.3) / $finger))}]
    set source_cover [expr {100 - $drain_cover - int(ceil(100.0 * 0.4 / $finger))}]
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        [list w $finger l $l nf $nf guard 1 viadrn +$source_cover viasrc -$drain_cover]]
    box values 0 0 0 0
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw $params

    # generator geometry
    lassign [layer_bbox pwell -100 -100 100 100] pw_x1 pw_y1 pw_x2 pw_y2
    lassign [layer_bbox ndiffc -100 -100 100 100] sd_x1 sd_y1 sd_x2 sd_y2
    lassign [layer_bbox polycont -100 0 100 100] gt_x1 gt_y1 gt_x2 gt_y2
    lassign [layer_bbox polycont -100 -100 100 0] gb_x1 gb_y1 gb_x2 gb_y2
    set ring [layer_bbox psubdiff -100 -100 100 100]
    set ring_x1 [lindex $ring 0]
    set ring_x2 [lindex $ring 2]
    set pitch [expr {($sd_x2 - $sd_x1 - 0.17) / $nf}]
    set x0 [expr {$sd_x1 + 0.085}]

    # gate bars and column
    set column_x1 [expr {$x0 - 0.2}]
    set column_x2 [expr {$x0 + 0.2}]
    set bar_x1 [expr {min($column_x1, $gt_x1, $gb_x1) - 0.06}]
    set top_y1 [expr {$gt_y1 - 0.03}]
    set top_y2 [expr {$top_y1 + 0.36}]
    set bottom_y2 [expr {$gb_y2 + 0.03}]
    set bottom_y1 [expr {$bottom_y2 - 0.36}]
    rect m1 $bar_x1 $top_y1 [expr {$gt_x2 + 0.06}] $top_y2
    rect m1 $bar_x1 $bottom_y1 [expr {$gb_x2 + 0.06}] $bottom_y2
    set top_via [expr {$top_y1 + 0.2}]
    set bottom_via [expr {$bottom_y2 - 0.2}]
    rect m3 $column_x1 [expr {$bottom_via - 0.2}] $column_x2 [expr {$top_via + 0.2}]
    stack $x0 $top_via m1 m3
    stack $x0 $bottom_via m1 m3

    # source and drain straps, exits to the right
    set strap_x1 [expr {$x0 - 0.185}]
    set exit_x [expr {$ring_x2 + 2.5}]
    set drain_y1 [expr {$sd_y2 - 0.1 - $strap}]
    set drain_y2 [expr {$sd_y2 - 0.1}]
    set source_y1 [expr {$sd_y1 + 0.1}]
    set source_y2 [expr {$sd_y1 + 0.1 + $strap}]
    rect m2 $strap_x1 $drain_y1 $exit_x $drain_y2
    rect m2 $strap_x1 $source_y1 $exit_x $source_y2
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2} {
            set y1 $drain_y1
            set y2 $drain_y2
        } else {
            set y1 $source_y1
            set y2 $source_y2
        }
        rect m1 [expr {$x - 0.185}] $y1 [expr {$x + 0.185}] $y2
        for {set y [expr {$y1 + 0.18}]} {$y <= $y2 - 0.18 + 1e-6} {set y [expr {$y + 0.5}]} {
            stack $x $y m1 m2
        }
    }

    # p-well tie: outermost sources to the guard ring on li
    set last [expr {$x0 + $nf * $pitch}]
    rect li [expr {$ring_x1 + 0.085}] -0.3 [expr {$x0 + 0.085}] 0.3
    rect li [expr {$last - 0.085}] -0.3 [expr {$ring_x2 - 0.085}] 0.3

    # deep n-well and its n-well ring, inner edge on the p-well
    set dnw_x1 [expr {$pw_x1 - 1.03}]
    set dnw_y1 [expr {$pw_y1 - 1.03}]
    set dnw_x2 [expr {$pw_x2 + 1.03}]
    set dnw_y2 [expr {$pw_y2 + 1.03}]
    um_box $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
    sky130::deep_nwell_draw

    # n-well ring to the drain strap on its right side
    set tap_x [expr {$dnw_x2 + 0.03}]
    rect m1 [expr {$tap_x - 0.185}] $drain_y1 [expr {$tap_x + 0.185}] $drain_y2
    for {set y [expr {$drain_y1 + 0.18}]} {$y <= $drain_y2 - 0.18 + 1e-6} {set y [expr {$y + 0.5}]} {
        stack $tap_x $y li m2
    }

    return [dict create \
        gate [list $column_x1 $bottom_via $column_x2 $top_via] \
        drain [list $strap_x1 $drain_y1 $exit_x $drain_y2] \
        source [list $strap_x1 $source_y1 $exit_x $source_y2] \
        pwell [list $pw_x1 $pw_y1 $pw_x2 $pw_y2] \
        dnwell [list $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2] \
        outer [list [expr {$dnw_x1 - 0.4}] [expr {$dnw_y1 - 0.4}] [expr {$dnw_x2 + 0.4}] [expr {$dnw_y2 + 0.4}]]]
}

proc well_report {name geometry} {
    foreach key {pwell dnwell} {
        lassign [dict get $geometry $key] x1 y1 x2 y2
        set area [expr {($x2 - $x1) * ($y2 - $y1)}]
        set perim [expr {2 * (($x2 - $x1) + ($y2 - $y1))}]
        puts [format "%s %s area %.2f um2 perimeter %.2f um" $name $key $area $perim]
    }
}

# res_high_po_5p73 between two dummies in its own guard ring, in cell $name,
# turned to run along x; dummy ends and the real ends named in ties go to the ring
proc resistor {name w l x_left cy ties} {
    set top [cellname list self]
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
        [list w $w l $l nx 3]]
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_5p73_draw $params
    set half [expr {$w / 2.0 + 0.24}]
    lassign [layer_bbox viali -$half 0 $half 100] pad_y1 pad_x1 pad_y2 pad_x2
    lassign [layer_bbox viali $half 0 100 100] dummy_x1 - dummy_x2 -
    lassign [layer_bbox pwell -100 -100 100 100] - - well_x well_y
    load $top
    set cx [expr {$x_left + $well_y}]

    # a quarter turn maps each of these symmetric shapes by swapping x and y
    um_box $cx $cy $cx $cy
    getcell $name 90
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1 x2 y2
    move e [expr {$cx - ($x1 + $x2) / 2.0}]um
    move n [expr {$cy - ($y1 + $y2) / 2.0}]um
    select clear

    set pitch [expr {($dummy_x1 + $dummy_x2) / 2.0}]
    set ring_end [expr {$well_y - 0.265}]
    set ring_side [expr {$well_x - 0.265}]

    # ends tied to the ring on li
    set tied [list [list -1 $pitch] [list 1 $pitch] [list -1 -$pitch] [list 1 -$pitch]]
    foreach side $ties {
        lappend tied [list [expr {$side eq "left" ? -1 : 1}] 0]
    }
    foreach end $tied {
        lassign $end sign offset
        set y [expr {$cy + $offset}]
        set inner [expr {$cx + $sign * ($pad_x2 - 0.3)}]
        set outer [expr {$cx + $sign * $ring_end}]
        rect li [expr {min($inner, $outer)}] [expr {$y - 0.5}] [expr {max($inner, $outer)}] [expr {$y + 0.5}]
    }

    return [dict create \
        left [list [expr {$cx - $pad_x2}] [expr {$cy + $pad_y1}] [expr {$cx - $pad_x1}] [expr {$cy + $pad_y2}]] \
        right [list [expr {$cx + $pad_x1}] [expr {$cy + $pad_y1}] [expr {$cx + $pad_x2}] [expr {$cy + $pad_y2}]] \
        ring_bottom [expr {$cy - $ring_side}] \
        extent [list [expr {$cx - $well_y}] [expr {$cy - $well_x}] [expr {$cx + $well_y}] [expr {$cy + $well_x}]]]
}

# sizes drawn against the schematic netlist, so that a size changed on one
# side only stops the layout with its name rather than at lvs
proc check_sizes {netlist expected} {
    set file [open $netlist]
    set text [regsub -all {\n\+} [read $file] " "]
    close $file
    foreach {device sizes} $expected {
        set line [lsearch -inline -regexp [split $text "\n"] "(?i)^$device "]
        if {$line eq ""} {
            error "$device is not in $netlist"
        }
        foreach {key value} $sizes {
            if {![regexp "(?i) $key=(\[0-9.eE+-\]+)" $line - found]} {
                error "$device has no $key in $netlist"
            }
            if {abs($found - $value) > 1e-6 * abs($value)} {
                error "$device $key is $found in $netlist and $value in the layout script"
            }
        }
    }
}

# source strap on met2 from the follower onto a resistor's left terminal, with
# via1 across the whole head, because a single column of cuts would carry
# more than the kit's 0.29 mA per cut at ff_hot
proc source_to_resistor {source resistor} {
    lassign $source sx1 sy1 sx2 sy2
    lassign [dict get $resistor left] px1 py1 px2 py2
    rect m2 $sx2 $sy1 $px2 $sy2
    rect m2 $px1 $py1 $px2 $py2
    rect via1 [expr {$px1 + 0.1}] [expr {$py1 + 0.1}] [expr {$px2 - 0.1}] [expr {$py2 - 0.1}]
}

# the grounded head of a sink resistor onto the vss rail on met1, through the
# lower dummy's head, which is on vss already
proc resistor_to_rail {resistor} {
    lassign [dict get $resistor right] px1 py1 px2 py2
    rect m1 $px1 [expr {[dict get $resistor ring_bottom] - 0.185}] $px2 $py2
}

# vss rail on met1 along the lower side of the resistor rings, tapped at both ends
# and the middle; returns its left end and height for the pin
proc vss_rail {first last} {
    set rail_y [dict get $first ring_bottom]
    set rail_x1 [expr {[lindex [dict get $first extent] 0] + 0.5}]
    set rail_x2 [expr {[lindex [dict get $last extent] 2] - 0.5}]
    rect m1 $rail_x1 [expr {$rail_y - 0.185}] $rail_x2 [expr {$rail_y + 0.185}]
    foreach x [list $rail_x1 [expr {($rail_x1 + $rail_x2) / 2.0}] $rail_x2] {
        stack $x $rail_y li m1
    }
    return [list $rail_x1 $rail_y]
}

# generator devices in cells of their own, placed and strapped in the edit cell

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
    set top [cellname list self]
    set scratch ${top}_scratch
    lassign [draw_device $scratch $generator $params] x1 - x2 -
    cellname delete $scratch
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

# a row of equal res_high_po units with a dummy at each end, in its own frame;
# the generator is the one named after the width (1.41 um gives _1p41)
proc resistor_units {cell w l count} {
    set generator sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    set nx [expr {$count + 2}]
    set params [dict merge [sky130::${generator}_defaults] \
        [list w $w l $l nx $nx guard 1 viagl 100 viagr 100]]
    set extent [draw_device $cell $generator $params]
    set top [cellname list self]
    load $cell
    lassign [layer_bbox xpc -100 0 100 100] hx1 hy1 hx2 hy2
    lassign [layer_bbox m1 -100 -100 100 100] ring_x1 - ring_x2 -
    load $top
    set pitch [expr {($hx2 - $hx1 - $w) / ($nx - 1)}]
    set centres {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend centres [expr {$hx1 + $w / 2.0 + $k * $pitch}]
    }
    return [dict create cell $cell extent $extent w $w centres $centres \
        ring [list $ring_x1 $ring_x2] head_y [list $hy1 $hy2]]
}

# places a row of units, ties the dummy heads to the ring's side metal, and
# returns the real heads as lists of boxes, top and bottom
proc place_units {r x y} {
    lassign [place_cell [dict get $r cell] [dict get $r extent] $x $y] dx dy
    lassign [dict get $r head_y] hy1 hy2
    lassign [dict get $r ring] ring_x1 ring_x2
    set half [expr {[dict get $r w] / 2.0}]
    set centres [dict get $r centres]
    set last [expr {[llength $centres] - 1}]
    foreach k [list 0 $last] ring [list $ring_x1 $ring_x2] {
        set c [lindex $centres $k]
        foreach ya [list $hy1 [expr {-$hy2}]] yb [list $hy2 [expr {-$hy1}]] {
            paint_rect m1 [expr {min($c, $ring) + $dx}] [expr {$ya + $dy}] [expr {max($c, $ring) + $dx}] [expr {$yb + $dy}]
        }
    }
    set tops {}
    set bottoms {}
    foreach c [lrange $centres 1 end-1] {
        lappend tops [list [expr {$c - $half + $dx}] [expr {$hy1 + $dy}] [expr {$c + $half + $dx}] [expr {$hy2 + $dy}]]
        lappend bottoms [list [expr {$c - $half + $dx}] [expr {-$hy2 + $dy}] [expr {$c + $half + $dx}] [expr {-$hy1 + $dy}]]
    }
    lassign [dict get $r extent] lx1 ly1 lx2 ly2
    return [dict create tops $tops bottoms $bottoms \
        x1 $x y1 $y x2 [expr {$x + $lx2 - $lx1}] y2 [expr {$y + $ly2 - $ly1}]]
}

# a row of heads joined by an m2 bar, with via1 over every head
proc head_bar {heads} {
    lassign [lindex $heads 0] x1 y1
    lassign [lindex $heads end] - - x2 y2
    paint_rect m2 $x1 $y1 $x2 $y2
    foreach head $heads {
        lassign $head hx1 hy1 hx2 hy2
        paint_rect via1 [expr {$hx1 + 0.1}] [expr {$hy1 + 0.3}] [expr {$hx2 - 0.1}] [expr {$hy2 - 0.3}]
    }
    return [list $x1 $y1 $x2 $y2]
}
