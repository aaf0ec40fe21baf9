# device sizes, in um; every mos is drawn with the schematic's finger
# width and count unless its line says otherwise

# varactor sections of one tank side, top first: two mim units side by side
# over rows of pmos fingers
set varactor_sections {
    {name v0 cap 26.0 width 3.0 l 0.3 rows {58 58 58} res_w 0.5 res_l 3.8 bias vga}
    {name v1 cap 26.0 width 3.0 l 0.3 rows {61} res_w 0.5 res_l 5.7 bias vgb}
}

# pairs: eight two-finger units a device of 3.75 um fingers, against the
# schematic's 30 of 2 um, so that the units fall in whole abba groups
set pair {width 3.75 l 0.13 units {A B B A A B B A A B B A A B B A}}

# degeneration of each core: rsil above its pair, a mim unit on each side
# of the pair, centred offset um off the tank axis
set degeneration {rsil {5.0 31.0} cap 30.0 offset 34.5 yc -0.6}

# band capacitor and switch, 20 fingers of 2.5 um against the schematic's
# 25 of 2 um; the plate bias resistors are drawn as four straight segments
# in series
set band {cap 13.38 width 2.5 fingers 20 res_w 0.5 res_l 33.72 segments 4}

# fixed capacitor, four mim units over two rows; 2.98 um is the grid's
# nearest finger to the schematic's 164/55 um
set fixed {cap 18.6 width 2.98 l 0.5 rows {28 27} res_w 0.5 res_l 15.0}

# tail mirror; rref is drawn as two straight segments in series, and the
# mirror's 10 um fingers are two of the schematic's 5 um ones
set mirror {width 10.0 l 0.5 out_fingers 23 ref_fingers 1 rtail {9.2 21.59} rref {0.5 56.97} rref_segments 2}

# gate levels and capacitor bias; rbn is drawn as three segments
set capbias {rbc {0.5 12.6} rbn {0.5 30.0} rbn_segments 3 cdb 18.30}
set gatebias {mcl {width 6.0 l 2.0 fingers 4} rcl {4.0 10.0} rdb1 {1.0 5.7} rdb2 {1.0 5.7} cdb2 28.0}
set inverter {wp 1.0 wn 0.5 l 0.13}

# start gate, in the centre's side strips: the tail switch at the foot of
# rtail on the left, its replica at the foot of rref and the detector and
# latch on the right
set tail_switch {width 7.5 l 0.13 fingers 16 replica 2.6}
set start_gate {
    detector {1.0 0.5} rdet {0.5 15.0} rdet_segments 2 hold {0.5 10.0} hold_cap {6.0 6.0}
    pmos {2.0 0.13} nmos {0.5 0.13} run_pmos {0.5 0.8} drive_pmos {0.5 1.6}
}
set tailcap 6.00

# floorplan
set column_width 56.8
set outer_margin 2.4
set tank_gap 4.0
set mim_gap 1.8
set top_edge 16.0

# helpers

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via with a vertical lower pad and a horizontal upper pad
proc viav {level x y} {
    rect m$level [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# square via; a wider one becomes a cut array
proc via {level x y {half 0.1}} {
    set pad [expr {$half + 0.1}]
    rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m[expr {$level + 1}] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {from to x y {half 0.1}} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $half
    }
}

proc topvia1 {x y} {
    rect m5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

proc topvia2 {x y} {
    rect m6 [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}]
    rect m7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# a new cell, never read from disk
proc edit {name} {
    if {![cellname list exists $name]} { cellname create $name }
    load $name
}

proc gen {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

proc place {cell name x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    }
    identify $name
}

proc layer_bbox {cell layer x1 y1 x2 y2} {
    set current [cellname list self]
    load $cell
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    load $current
    return $bbox
}

proc cell_bbox {cell} {
    set current [cellname list self]
    load $cell
    select top cell
    set bbox [box values]
    select clear
    load $current
    return $bbox
}

proc label_port {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# mos rows

# one generated device; gates rise to metal3 buses above the ring and
# strips fall to buses below it, "-" leaves a gap between gate buses and a
# "dummy" gate is tied to its strips
proc mos_row {name device w l gates strips gatebus stripbus bulk {widths {}}} {
    set nf [llength $gates]
    set cell [gen $device w $w l $l nf $nf guard 1 viagate 0 viasrc 0 viadrn 0 \
        botc 0 topc 1 doports 0 conn_gates 0 set_y_to_guard 1.0]
    set contact [expr {$device eq "sg13_lv_pmos" ? "nsc" : "psc"}]
    set poly [layer_bbox $cell polycont -1000 0 1000 1000]
    set ring [layer_bbox $cell $contact -1000 -1000 1000 1000]
    set pcTop [lindex $poly 3]
    lassign $ring ringX1 ringY1 ringX2 ringY2
    edit $name
    place $cell device 0 0
    set pitch [expr {$l + 0.38}]

    set busY {}
    set busW {}
    set edge [expr {$ringY2 + 0.4}]
    foreach net $gatebus {
        if {$net eq "-"} {
            set edge [expr {$edge + 0.6}]
            continue
        }
        set width [expr {[dict exists $widths g:$net] ? [dict get $widths g:$net] : 0.4}]
        dict set busY g:$net [expr {$edge + $width / 2.0}]
        dict set busW g:$net $width
        set edge [expr {$edge + $width + 0.4}]
    }
    set edge [expr {$ringY1 - 0.4}]
    foreach net $stripbus {
        set width [expr {[dict exists $widths s:$net] ? [dict get $widths s:$net] : 0.4}]
        dict set busY s:$net [expr {$edge - $width / 2.0}]
        dict set busW s:$net $width
        set edge [expr {$edge - $width - 0.4}]
    }
    dict for {key y} $busY {
        set half [expr {[dict get $busW $key] / 2.0}]
        rect m3 [expr {$ringX1 - 0.3}] [expr {$y - $half}] [expr {$ringX2 + 0.3}] [expr {$y + $half}]
    }

    # gates
    set viaY [expr {$pcTop + 0.3}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        set net [lindex $gates $k]
        if {$net eq "dummy"} {
            # stopped short of the next gate's contact
            set neck [expr {$pcTop - 0.36}]
            rect m1 [expr {$x - $pitch / 2.0 - 0.1}] [expr {$w / 2.0 - 0.6}] [expr {$x + $pitch / 2.0 + 0.1}] $neck
            rect m1 [expr {$x - 0.13}] $neck [expr {$x + 0.13}] $pcTop
            continue
        }
        set y [dict get $busY g:$net]
        rect m1 [expr {$x - 0.13}] [expr {$pcTop - 0.16}] [expr {$x + 0.13}] [expr {$viaY + 0.15}]
        rect m2 [expr {$x - 0.13}] [expr {$viaY - 0.15}] [expr {$x + 0.13}] [expr {$viaY + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$viaY - 0.1}] [expr {$x + 0.1}] [expr {$viaY + 0.1}]
        rect m2 [expr {$x - 0.1}] $viaY [expr {$x + 0.1}] $y
        viav 2 $x $y
    }

    # sources and drains: metal1 only over the channel and via1 below it,
    # which takes a third off the drain to source coupling of the pairs
    set viaY [expr {-$w / 2.0 - 0.45}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        set y [dict get $busY s:[lindex $strips $k]]
        rect m1 [expr {$x - 0.13}] [expr {$viaY - 0.2}] [expr {$x + 0.13}] [expr {-$w / 2.0 + 0.3}]
        rect via1 [expr {$x - 0.1}] [expr {$viaY - 0.1}] [expr {$x + 0.1}] [expr {$viaY + 0.1}]
        rect m2 [expr {$x - 0.1}] [expr {$viaY + 0.2}] [expr {$x + 0.1}] $y
        viav 2 $x $y
    }

    # ring to the bulk bus
    set y [dict get $busY s:$bulk]
    foreach x [list [expr {$ringX1 + 0.08}] [expr {$ringX2 - 0.08}]] {
        rect m1 [expr {$x - 0.15}] -0.2 [expr {$x + 0.15}] 0.2
        rect m2 [expr {$x - 0.1}] -0.2 [expr {$x + 0.1}] 0.2
        rect via1 [expr {$x - 0.1}] -0.1 [expr {$x + 0.1}] 0.1
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
        viav 2 $x $y
    }
    return [dict create bus $busY width $busW ring $ring bbox [cell_bbox $name] \
        x1 [expr {$ringX1 - 0.3}] x2 [expr {$ringX2 + 0.3}]]
}

proc repeat {count value} { return [lrepeat $count $value] }

# count + 1 strips, a b a ...
proc alternate {count a b} {
    set result {}
    for {set k 0} {$k <= $count} {incr k} { lappend result [expr {$k % 2 ? $b : $a}] }
    return $result
}

# a child's point in the parent, for magic's orientations
proc xform {orient x y px py} {
    switch -- $orient {
        ""  { set p [list $x $y] }
        h   { set p [list [expr {-$x}] $y] }
        v   { set p [list $x [expr {-$y}]] }
        90  { set p [list $y [expr {-$x}]] }
        270 { set p [list [expr {-$y}] $x] }
        180 { set p [list [expr {-$x}] [expr {-$y}]] }
    }
    return [list [expr {[lindex $p 0] + $px}] [expr {[lindex $p 1] + $py}]]
}

# resistors; nothing may be painted over a head from above (magic refuses
# contacts that partly overlap across cells), so connections land on a
# metal2 stub beyond it
proc resistor {type w l} {
    set cell [gen $type w $w l $l bar 0 guard 0 doports 0]
    set top [layer_bbox $cell m2 -100 0 100 100]
    set bottom [layer_bbox $cell m2 -100 -100 100 0]
    return [dict create cell $cell top $top bottom $bottom]
}

proc res_end {rc end orient px py} {
    lassign [dict get $rc $end] x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set half [expr {max(0.2, ($x2 - $x1) / 2.0)}]
    if {$end eq "top"} {
        set corners [list [expr {$xm - $half}] $y1 [expr {$xm + $half}] [expr {$y2 + 0.55}]]
        set point [list $xm [expr {$y2 + 0.35}]]
    } else {
        set corners [list [expr {$xm - $half}] [expr {$y1 - 0.55}] [expr {$xm + $half}] $y2]
        set point [list $xm [expr {$y1 - 0.35}]]
    }
    lassign [xform $orient {*}[lrange $corners 0 1] $px $py] ax ay
    lassign [xform $orient {*}[lrange $corners 2 3] $px $py] bx by
    rect m2 $ax $ay $bx $by
    return [xform $orient {*}$point $px $py]
}

proc mim {side} {
    return [gen cap_cmim w $side l $side doports 0]
}

# full-width metal4 buses, and the metal4 pads that they must miss
set buses {}
set pads4 {}

proc reserve_bus {net y half} {
    global buses
    lappend buses [list $net $y $half]
}

proc reserve_pad {x y half} {
    global pads4
    lappend pads4 [list $x $y $half]
}

# topmetal2 onto a mim top plate, whose contact already holds topmetal1
proc plate_via {x y} {
    rect m7 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# tank side

# mims over their own mos rows and gate resistor: the bottom plate is the
# mos gate net, so the plate tap drops straight down beside the rows; via4
# must keep 0.81 um off the mim, hence the tap on the outer side
proc cap_section {parent name top align spec} {
    global column_width outer_margin
    dict with spec {}
    lassign $units nx ny
    set span_x [expr {$nx * $side + ($nx - 1) * 0.6}]
    set span_y [expr {$ny * $side + ($ny - 1) * 0.6}]
    set plate_w [expr {$span_x + 1.2}]
    set plate_h [expr {$span_y + 1.2}]
    if {$align eq "outer"} {
        set xp1 [expr {-$column_width + $outer_margin}]
    } else {
        set xp1 [expr {-0.6 - $plate_w}]
    }
    set xc [expr {$xp1 + $plate_w / 2.0}]
    set yc [expr {$top - $plate_h / 2.0}]

    # mim units, topmetal1 filled between them
    set cell [mim $side]
    set index 0
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            load $parent
            set dx [expr {($i - ($nx - 1) / 2.0) * ($side + 0.6)}]
            set dy [expr {($j - ($ny - 1) / 2.0) * ($side + 0.6)}]
            place $cell ${name}_c$index [expr {$xc + $dx}] [expr {$yc + $dy}]
            incr index
        }
    }
    load $parent
    set half_x [expr {$span_x / 2.0 - 0.2}]
    set half_y [expr {$span_y / 2.0 - 0.2}]
    if {$nx == 2} { rect m6 [expr {$xc - 0.5}] [expr {$yc - $half_y}] [expr {$xc + 0.5}] [expr {$yc + $half_y}] }
    if {$ny == 2} { rect m6 [expr {$xc - $half_x}] [expr {$yc - 0.5}] [expr {$xc + $half_x}] [expr {$yc + 0.5}] }

    # rows, alternately upright and flipped: a flipped row shares its strip
    # buses with the row above and its gate buses with the row below
    set cells {}
    foreach count [lsort -unique -integer $rows] {
        dict set cells $count [mos_row ${name}_row$count $device $w $l [repeat $count g] \
            [repeat [expr {$count + 1}] s] {g} {s} s]
    }
    load $parent
    set row [dict get $cells [lindex $rows 0]]
    set gateY [dict get $row bus g:g]
    set stripY [dict get $row bus s:s]
    set rowTop [lindex [dict get $row bbox] 3]
    set rowX1 0
    foreach count [dict keys $cells] { set rowX1 [expr {min($rowX1, [dict get $cells $count x1])}] }
    set ys 0.0
    set y 0.0
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set y [expr {$k % 2 ? $y + 2.0 * $stripY - 0.8 : $y - 2.0 * $gateY - 0.8}]
        lappend ys $y
    }
    set last [expr {[llength $rows] - 1}]
    set lastBottom [expr {$last % 2 ? $y - $rowTop : $y + $stripY - 0.2}]
    set height [expr {$rowTop - $lastBottom + 1.6}]
    set shift [expr {$yc + $height / 2.0 - $rowTop}]

    set rc [resistor $res $res_w $res_l]
    set xs [expr {$xc + $rowX1 - 0.7}]
    set xt [expr {$xp1 - 1.0}]
    set yR [expr {$shift + $lastBottom - 1.0}]
    set gateYs {}
    set wellY1 1e9
    set wellY2 -1e9
    for {set k 0} {$k <= $last} {incr k} {
        set count [lindex $rows $k]
        set y0 [expr {[lindex $ys $k] + $shift}]
        set info [dict get $cells $count]
        lassign [dict get $info ring] ringX1 ringY1 ringX2 ringY2
        if {$k % 2} {
            place ${name}_row$count ${name}_$k $xc $y0 v
            set yg [expr {$y0 - $gateY}]
            set wellY1 [expr {min($wellY1, $y0 - $ringY2)}]
            set wellY2 [expr {max($wellY2, $y0 - $ringY1)}]
        } else {
            place ${name}_row$count ${name}_$k $xc $y0
            set yg [expr {$y0 + $gateY}]
            set wellY1 [expr {min($wellY1, $y0 + $ringY1)}]
            set wellY2 [expr {max($wellY2, $y0 + $ringY2)}]
        }
        lappend gateYs $yg
        set x1 [expr {$xc + [dict get $info x1]}]
        set x2 [expr {$xc + [dict get $info x2]}]
        set left [expr {$k == 0 ? $xt : $xs}]
        rect m3 [expr {$left - 0.2}] [expr {$yg - 0.2}] $x1 [expr {$yg + 0.2}]
        viav 2 $xs $yg

        # strip bus, shared by an upright row and the flipped one below it
        if {$k % 2} continue
        set yStrip [expr {$y0 + $stripY}]
        for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
            via 3 $x $yStrip
            if {$k < $last} { via 3 $x [expr {$yStrip - 0.8}] }
        }
        if {$k < $last} {
            reserve_bus $strip [expr {$yStrip - 0.4}] 0.6
        } else {
            reserve_bus $strip $yStrip 0.3
        }
    }
    if {$device eq "sg13_lv_pmos" && [llength $rows] > 1} {
        # one well: two wells this close count as two nets (nw.b1)
        rect nwell [expr {$xc + $ringX1}] $wellY1 [expr {$xc + $ringX2}] $wellY2
    }

    # plate tap on the top gate bus, gate resistor below the rows
    set yAg [lindex $gateYs 0]
    rect m2 [expr {$xs - 0.1}] $yR [expr {$xs + 0.1}] $yAg
    rect m5 [expr {$xt - 0.5}] [expr {$yAg - 0.6}] [expr {$xp1 + 0.1}] [expr {$yAg + 0.6}]
    stack 3 5 $xt $yAg
    reserve_pad $xt $yAg 0.2

    set bottomEnd [expr {[lindex [dict get $rc bottom] 1] - 0.35}]
    set xr [expr {$xs - $bottomEnd}]
    place [dict get $rc cell] ${name}_r $xr $yR 90
    res_end $rc bottom 90 $xr $yR
    lassign [res_end $rc top 90 $xr $yR] xe ye
    stack 2 4 $xe $ye
    reserve_bus $bias $yR 0.3
    return [dict create xc $xc yc $yc plate_w $plate_w plate_h $plate_h \
        bottom [expr {$top - $plate_h}] yAg $yAg yR $yR strip [expr {$shift + $stripY - 0.4}]]
}

# the varactor sections span the column, under the tank spine
proc varactor_network {parent top} {
    global varactor_sections mim_gap
    set result {}
    foreach section $varactor_sections {
        dict with section {}
        set spec [dict create units {2 1} side $cap device sg13_lv_pmos w $width l $l \
            rows $rows strip vtune bias $bias res rppd res_w $res_w res_l $res_l]
        set info [cap_section $parent $name $top inner $spec]
        lappend result $info
        set top [expr {[dict get $info bottom] - $mim_gap}]
    }
    return [list $top $result]
}

# band section on the inner side, beside the fixed capacitor
proc band_section {parent top outer} {
    global band
    dict with band {}
    set plate [expr {$cap + 1.2}]
    # 0.6 um off the fixed capacitor's plate: both metal5 plates are wider
    # than 10 um and face each other over more than 10 um (rule M5.f), so
    # the band plate may stand nearer the axis than the varactor plates
    set fixedEdge [expr {[dict get $outer xc] + [dict get $outer plate_w] / 2.0}]
    set xb [expr {$fixedEdge + 0.6 + $plate / 2.0}]
    set yb [expr {$top - $plate / 2.0}]
    load $parent
    place [mim $cap] band_c $xb $yb

    # topmetal1 from the fixed capacitor's plates onto the band plate
    set outerRight [expr {[dict get $outer xc] + [dict get $outer plate_w] / 2.0 - 0.8}]
    set half [expr {$cap / 2.0 - 0.2}]
    rect m6 $outerRight [expr {$yb - $half}] [expr {$xb - $half}] [expr {$yb + $half}]

    set row [mos_row band_row sg13_lv_nmos $width 0.13 [repeat $fingers band] \
        [alternate $fingers vss ipb] {band} {vss ipb} vss]
    load $parent
    set rowTop [lindex [dict get $row bbox] 3]
    set yM [expr {$top - 1.2 - $rowTop}]
    place band_row band_m $xb $yM
    set yBand [expr {$yM + [dict get $row bus g:band]}]
    set yVss [expr {$yM + [dict get $row bus s:vss]}]
    set yIpb [expr {$yM + [dict get $row bus s:ipb]}]
    for {set x [expr {$xb + [dict get $row x1] + 0.4}]} {$x < $xb + [dict get $row x2] - 0.3} {set x [expr {$x + 2.0}]} {
        via 3 $x $yBand
    }
    reserve_bus band $yBand 0.3

    # plate tap below the plate
    set yt [expr {$top - $plate - 0.5}]
    rect m5 [expr {$xb - 0.6}] [expr {$yt - 0.6}] [expr {$xb + 0.6}] [expr {$top - $plate + 0.1}]
    stack 2 5 $xb $yt
    reserve_pad $xb $yt 0.2
    rect m3 [expr {$xb - 0.2}] $yt [expr {$xb + 0.2}] $yIpb

    # plate bias segments
    set rc [resistor rhigh $res_w [expr {$res_l / $segments}]]
    set ys [expr {$yt - 1.8 - [lindex [dict get $rc top] 3]}]
    set count [expr {2 * $segments}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$xb + ($k - ($count - 1) / 2.0) * 1.8}]
        lappend xs $x
        place [dict get $rc cell] band_r$k $x $ys
        set yTop [lindex [res_end $rc top "" $x $ys] 1]
        set yBottom [lindex [res_end $rc bottom "" $x $ys] 1]
    }

    # jumpers; the two chains meet at the middle top
    for {set k 0} {$k < $count - 1} {incr k} {
        if {$k == $segments - 1} {
            set y $yTop
        } elseif {$k < $segments} {
            set y [expr {$k % 2 ? $yTop : $yBottom}]
        } else {
            set y [expr {($k - $segments) % 2 ? $yTop : $yBottom}]
        }
        rect m2 [expr {[lindex $xs $k] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs $k+1] + 0.2}] [expr {$y + 0.2}]
    }
    rect m2 [expr {$xb - 0.1}] $yTop [expr {$xb + 0.1}] $yt

    # chain ends and switch source, onto the fixed capacitor's vss strip bus
    set yVssBus [dict get $outer strip]
    set yBandb [expr {$yVssBus - 1.3}]
    set x0 [expr {[lindex $xs 0] - 0.9}]
    set x1 [expr {[lindex $xs end] + 0.9}]
    rect m2 $x0 [expr {$yTop - 0.2}] [lindex $xs 0] [expr {$yTop + 0.2}]
    rect m2 [expr {$x0 - 0.1}] $yBandb [expr {$x0 + 0.1}] $yTop
    stack 2 4 $x0 $yBandb
    reserve_bus bandb $yBandb 0.3
    rect m2 [lindex $xs end] [expr {$yTop - 0.2}] $x1 [expr {$yTop + 0.2}]
    rect m2 [expr {$x1 - 0.1}] $yVssBus [expr {$x1 + 0.1}] [expr {max($yTop, $yVss)}]
    stack 2 4 $x1 $yVssBus
    rect m3 [expr {$xb + [dict get $row x2] - 0.2}] [expr {$yVss - 0.2}] [expr {$x1 + 0.2}] [expr {$yVss + 0.2}]
    viav 2 $x1 $yVss
    return [dict create xb $xb yb $yb]
}

# the spine itself is drawn by the top cell, which gets the plate points
proc tank_side {} {
    global fixed mim_gap
    edit tank_side
    lassign [varactor_network tank_side 0.0] top sections
    dict with fixed {}
    set spec [dict create units {2 2} side $cap device sg13_lv_nmos w $width l $l \
        rows $rows strip vss bias capbias res rhigh res_w $res_w res_l $res_l]
    set info [cap_section tank_side fixed $top outer $spec]
    set bandInfo [band_section tank_side $top $info]
    load tank_side

    set points [list [dict get $bandInfo yb]]
    foreach section [lreverse $sections] { lappend points [dict get $section yc] }
    return [dict create bottom [dict get $info bottom] spine -4.5 points $points]
}

# cross-coupled pair

# one row of abba units, a with its drains on ip and b on in, drawn for the
# i core on its tank axis; the q core is the same cell mirrored
proc pair_cell {} {
    global pair tank_gap
    dict with pair {}
    set gates dummy
    set strips {si si}
    foreach unit $units {
        set gate [expr {$unit eq "A" ? "in" : "ip"}]
        set drain [expr {$unit eq "A" ? "ip" : "in"}]
        lappend gates $gate $gate
        lappend strips $drain si
    }
    lappend gates dummy
    lappend strips si
    set widths {s:si 1.0 s:ip 0.6 s:in 0.6}
    # the gap between the gate buses halves their coupling, which the tank
    # sees twice over
    set row [mos_row pair_row sg13_lv_nmos $width $l $gates $strips {in - ip} {si ip in vss} vss $widths]
    edit pair
    place pair_row row 0 0
    set bus [dict get $row bus]
    set x2 [dict get $row x2]

    # tank nets up to the spines
    set xs [expr {$tank_gap / 2.0 + 4.5}]
    foreach {key x} [list g:ip -$xs s:ip -$xs g:in $xs s:in $xs] {
        set y [dict get $bus $key]
        stack 3 5 $x $y
        topvia1 $x $y
        topvia2 $x $y
    }

    # common source out at both ends on metal5, to the degeneration
    set ySi [dict get $bus s:si]
    set xSi [expr {$x2 + 1.8}]
    set x1 [dict get $row x1]
    rect m3 $x2 [expr {$ySi - 0.5}] [expr {$xSi + 0.6}] [expr {$ySi + 0.5}]
    rect m3 [expr {-$xSi - 0.6}] [expr {$ySi - 0.5}] $x1 [expr {$ySi + 0.5}]
    stack 3 5 $xSi $ySi 0.4
    stack 3 5 [expr {-$xSi}] $ySi 0.4

    # ring to the full-width vss bus
    set yVss [dict get $bus s:vss]
    for {set x [expr {[dict get $row x1] + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via 3 $x $yVss
    }
    return [dict create bus $bus xSi $xSi ySi $ySi bbox [cell_bbox pair]]
}

# degeneration

# drawn for the i core about its tank axis; the rsil runs from the left
# bottom plate to the right top plate, and the top plates join over the
# pair, under the tank spines
proc degeneration_cell {ySi xSi} {
    global degeneration
    dict with degeneration {}
    lassign $rsil w l
    set res [resistor rsil $w $l]
    set unit [mim $cap]
    edit degeneration
    place $unit cap_left [expr {-$offset}] $yc
    place $unit cap_right $offset $yc
    set inner [expr {$offset - $cap / 2.0}]
    set plateEdge [expr {$inner - 0.6}]
    set plateTop [expr {$inner + 0.2}]

    # common source onto the bottom plates
    foreach side {-1 1} {
        rect m5 [expr {$side * ($xSi - 0.6)}] [expr {$ySi - 0.6}] [expr {$side * ($plateEdge + 0.1)}] [expr {$ySi + 0.6}]
    }

    # rsil, turned to lie along x over the pair
    set yR 3.5
    lassign [place_res $res rsil 0 $yR 90] a b
    if {[lindex $a 0] > [lindex $b 0]} { lassign [list $a $b] b a }
    lassign $a xa ya
    lassign $b xb yb
    stack 2 5 $xa $ya 0.4
    rect m5 [expr {-$plateEdge - 0.1}] [expr {$ya - 0.6}] [expr {$xa + 0.5}] [expr {$ya + 0.6}]
    stack 2 5 $xb $yb 0.4
    topvia1 $xb $yb
    rect m6 [expr {$xb - 1.0}] [expr {$yb - 1.0}] [expr {$plateTop + 0.5}] [expr {$yb + 1.0}]

    # top plates joined above the rsil
    set yJoin [expr {$yR + $w / 2.0 + 4.5}]
    rect m6 [expr {-$plateTop - 0.5}] [expr {$yJoin - 1.0}] [expr {$plateTop + 0.5}] [expr {$yJoin + 1.0}]
    return [dict create outer [expr {$offset + $cap / 2.0 - 0.2}]]
}

# tail mirror

# the reference finger between two output halves, each row with its own
# dummies and ring and all three with the same buses, drawn along x and
# placed turned
proc mirror_cell {} {
    global mirror
    dict with mirror {}
    set gates [concat dummy [repeat $out_fingers iref] dummy]
    set strips [concat ntail [alternate $out_fingers ntail tail] tail]
    set buses {ntail tail nref iref vss}
    set widths {s:ntail 1.2 s:tail 1.2}
    set out [mos_row mirror_out sg13_lv_nmos $width $l $gates $strips {iref} $buses vss $widths]
    set gates [concat dummy [repeat $ref_fingers iref] dummy]
    set strips [concat nref [alternate $ref_fingers nref iref] iref]
    set ref [mos_row mirror_ref sg13_lv_nmos $width $l $gates $strips {iref} $buses vss $widths]
    edit mirror
    set shift [expr {[dict get $ref x2] + 0.4 - [dict get $out x1]}]
    place mirror_ref ref 0 0
    place mirror_out left [expr {-$shift}] 0 h
    place mirror_out right $shift 0
    set x1 [expr {-$shift - [dict get $out x2]}]
    set x2 [expr {$shift + [dict get $out x2]}]
    dict for {key y} [dict get $out bus] {
        set half [expr {[dict get $out width $key] / 2.0}]
        rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    set bus [dict get $out bus]

    # reference gate to its drain
    set xj [expr {$x2 + 0.6}]
    foreach key {g:iref s:iref} {
        set y [dict get $bus $key]
        rect m3 $x2 [expr {$y - 0.2}] [expr {$xj + 0.2}] [expr {$y + 0.2}]
        viav 2 $xj $y
    }
    rect m2 [expr {$xj - 0.1}] [dict get $bus s:iref] [expr {$xj + 0.1}] [dict get $bus g:iref]
    return [dict create bus $bus x1 $x1 x2 $x2 xj $xj bbox [cell_bbox mirror]]
}

# centre

set trunk_nets {vss vdd vtune band bandb capbias vgb vga iref}
set centre_width 76.0

# metal3 trunks along both edges of the centre, outermost first; every net
# has one on each side, so that the halves stay mirror images
proc trunk_x {net side} {
    global trunk_nets centre_width
    set k [lsearch $trunk_nets $net]
    return [expr {$side * ($centre_width / 2.0 - 0.5 - 0.8 * $k)}]
}

proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# metal4 hop to a trunk
set hops {}
proc hop4 {net side from x y} {
    global hops
    set xt [trunk_x $net $side]
    stack $from 4 $x $y
    rect m4 $x [expr {$y - 0.2}] $xt [expr {$y + 0.2}]
    via 3 $xt $y
    lappend hops [list $side $y $net]
    reserve_pad $xt $y 0.2
}

proc place_res {rc name x y {orient ""}} {
    place [dict get $rc cell] $name $x $y $orient
    return [list [res_end $rc top $orient $x $y] [res_end $rc bottom $orient $x $y]]
}

# metal2 stub from a resistor end, so that its hop gets a row of its own
proc stub {point dy} {
    lassign $point x y
    rect m2 [expr {$x - 0.1}] [expr {min($y, $y + $dy)}] [expr {$x + 0.1}] [expr {max($y, $y + $dy)}]
    return [list $x [expr {$y + $dy}]]
}

proc jumper {a b} {
    lassign $a xa ya
    lassign $b xb yb
    rect m2 [expr {min($xa, $xb) - 0.2}] [expr {min($ya, $yb) - 0.2}] [expr {max($xa, $xb) + 0.2}] [expr {max($ya, $yb) + 0.2}]
}

# a resistor of rhigh cut into KEY_segments straight segments side by side,
# 1.8 um apart from x0, their tops 0.9 um below yt, joined end to end by
# jumpers that start at end FIRST (0 top, 1 bottom) of the first segment;
# returns the ends of each segment
proc res_chain {params key x0 yt first} {
    lassign [dict get $params $key] w l
    set segments [dict get $params ${key}_segments]
    set rc [resistor rhigh $w [expr {$l / $segments}]]
    set y [expr {$yt - 0.9 - [lindex [dict get $rc top] 3]}]
    set ends {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend ends [place_res $rc ${key}_$k [expr {$x0 + 1.8 * $k}] $y]
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {($first + $k) % 2}]
        jumper [lindex $ends $k $end] [lindex $ends $k+1 $end]
    }
    return $ends
}

# capacitor bias divider and band inverter, below rtail
proc capbias_block {yt} {
    global capbias inverter
    lassign [dict get $capbias rbc] w l
    set rbc [resistor rhigh $w $l]
    set y [expr {$yt - 0.9 - [lindex [dict get $rbc top] 3]}]
    lassign [place_res $rbc rbc -11.8 $y] top bottom
    hop4 vdd -1 2 {*}$top

    set segments [dict get $capbias rbn_segments]
    set ends [res_chain $capbias rbn -10.0 $yt 0]
    jumper $bottom [lindex $ends 0 1]
    set tap [stub $bottom -0.7]
    hop4 capbias -1 2 {*}$tap
    set end [expr {1 - $segments % 2}]
    hop4 vss -1 2 {*}[stub [lindex $ends end $end] [expr {$end ? -0.7 : 0.7}]]

    # inverter, its two rows joined at the bus ends
    set nrow [mos_row inv_n sg13_lv_nmos [dict get $inverter wn] [dict get $inverter l] \
        band {vss bandb} {band} {bandb vss} vss]
    set prow [mos_row inv_p sg13_lv_pmos [dict get $inverter wp] [dict get $inverter l] \
        band {vdd bandb} {band} {bandb vdd} vdd]
    load qvco_core
    set xi -3.4
    set yn [expr {$yt - 0.2 - [lindex [dict get $nrow bbox] 3]}]
    set yp [expr {$yn + [lindex [dict get $nrow bbox] 1] - 0.6 - [lindex [dict get $prow bbox] 3]}]
    place inv_n inv_n $xi $yn
    place inv_p inv_p $xi $yp
    set left [expr {$xi + min([dict get $nrow x1], [dict get $prow x1]) - 0.4}]
    set right [expr {$xi + max([dict get $nrow x2], [dict get $prow x2]) + 0.4}]
    foreach key {g:band s:bandb} x [list $left $right] {
        set y1 [expr {$yn + [dict get $nrow bus $key]}]
        set y2 [expr {$yp + [dict get $prow bus $key]}]
        foreach y [list $y1 $y2] {
            rect m3 [expr {min($x, $xi) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $xi) + 0.2}] [expr {$y + 0.2}]
            viav 2 $x $y
        }
        rect m2 [expr {$x - 0.1}] $y2 [expr {$x + 0.1}] $y1
    }
    set x1 [expr {$xi + [dict get $prow x1] + 0.3}]
    hop4 band -1 3 $x1 [expr {$yp + [dict get $prow bus g:band]}]
    hop4 bandb -1 3 $x1 [expr {$yp + [dict get $prow bus s:bandb]}]
    hop4 vdd -1 3 $x1 [expr {$yp + [dict get $prow bus s:vdd]}]
    hop4 vss -1 3 [expr {$xi + [dict get $nrow x1] + 0.3}] [expr {$yn + [dict get $nrow bus s:vss]}]
    return [expr {min($yp + [lindex [dict get $prow bbox] 1], [lindex $tap 1] - 0.2)}]
}

# varactor gate levels: the vtune follower for vga and the vdd divider for
# vgb; the resistors reach the follower's buses on metal2 between its strips
proc gatebias_block {yt} {
    global gatebias
    set mcl [dict get $gatebias mcl]
    set fingers [dict get $mcl fingers]
    set row [mos_row follower sg13_lv_nmos [dict get $mcl width] [dict get $mcl l] \
        [repeat $fingers vtune] [alternate $fingers vdd vga] {vtune} {vga vdd vss} vss]
    load qvco_core
    set xm 5.6
    set ym [expr {$yt - [lindex [dict get $row bbox] 3]}]
    place follower follower $xm $ym
    set x2 [expr {$xm + [dict get $row x2] - 0.3}]
    foreach key {g:vtune s:vga s:vdd s:vss} net {vtune vga vdd vss} {
        hop4 $net 1 3 $x2 [expr {$ym + [dict get $row bus $key]}]
    }
    set yr [expr {$ym + [lindex [dict get $row bbox] 1] - 0.9}]
    set pitch [expr {[dict get $mcl l] + 0.38}]
    set gap [list [expr {$xm - 1.5 * $pitch}] [expr {$xm - 0.5 * $pitch}] [expr {$xm + 1.5 * $pitch}]]

    lassign [dict get $gatebias rdb1] w l
    set rdb1 [resistor rppd $w $l]
    lassign [dict get $gatebias rdb2] w l
    set rdb2 [resistor rppd $w $l]
    lassign [dict get $gatebias rcl] w l
    set rcl [resistor rppd $w $l]
    set lowest 0
    foreach rc [list $rdb1 $rdb2 $rcl] name {rdb1 rdb2 rcl} x $gap key {s:vdd s:vss s:vga} {
        set y [expr {$yr - [lindex [dict get $rc top] 3]}]
        lassign [place_res $rc $name $x $y] top bottom
        dict set ends $name $bottom
        set yBus [expr {$ym + [dict get $row bus $key]}]
        rect m2 [expr {$x - 0.1}] [lindex $top 1] [expr {$x + 0.1}] $yBus
        viav 2 $x $yBus
        set lowest [expr {min($lowest, [lindex $bottom 1])}]
    }
    jumper [dict get $ends rdb1] [dict get $ends rdb2]
    hop4 vgb 1 2 {*}[stub [dict get $ends rdb1] -2.0]
    hop4 vss 1 2 {*}[stub [dict get $ends rcl] -0.8]
    return [expr {$lowest - 2.4}]
}

# bias mims over the mirror, because below it the centre is no taller than
# the columns; top plates to their trunks above or below, bottom plates to
# vss
proc bias_mim {name side x top net side_cap plate_tap vss_tap} {
    global hops
    set plate [expr {$side_cap + 1.2}]
    set yc [expr {$top - $plate / 2.0}]
    place [mim $side_cap] $name $x $yc
    set inner [expr {$side_cap / 2.0 - 0.2}]

    set xt [trunk_x $net $side]
    set yt [expr {$plate_tap eq "above" ? $top + 1.6 : $top - $plate - 1.6}]
    set yEdge [expr {$plate_tap eq "above" ? $yc + $inner : $yc - $inner}]
    set xa [expr {max($x - $inner, min($xt - 1.0, $x + $inner - 2.0))}]
    rect m6 $xa [expr {min($yEdge, $yt) - 1.0}] [expr {$xa + 2.0}] [expr {max($yEdge, $yt) + 1.0}]
    rect m6 [expr {min($xa, $xt - 1.0)}] [expr {$yt - 1.0}] [expr {max($xa + 2.0, $xt + 1.0)}] [expr {$yt + 1.0}]
    topvia1 $xt $yt
    stack 3 5 $xt $yt
    reserve_pad $xt $yt 0.2
    lappend hops [list $side $yt $net]

    set xv [trunk_x vss $side]
    set yv [expr {$vss_tap eq "above" ? $top + 0.9 : $top - $plate - 0.9}]
    set yEdge [expr {$vss_tap eq "above" ? $top - 0.1 : $top - $plate + 0.1}]
    set xb [expr {max($x - $plate / 2.0, min($xv - 0.6, $x + $plate / 2.0 - 1.2))}]
    rect m5 [expr {min($xb, $xv - 0.6)}] [expr {min($yv - 0.6, $yEdge)}] [expr {max($xb + 1.2, $xv + 0.6)}] [expr {max($yv + 0.6, $yEdge)}]
    stack 3 5 $xv $yv
    reserve_pad $xv $yv 0.2
    lappend hops [list $side $yv vss]
    return [expr {$top - $plate}]
}

# start gate

# a row of the start gate with its top left corner at (xLeft, yTop); buses
# in absolute coordinates
proc gate_row {name device size gates strips gatebus stripbus bulk xLeft yTop {widths {}}} {
    lassign $size w l
    set row [mos_row $name $device $w $l $gates $strips $gatebus $stripbus $bulk $widths]
    load qvco_core
    lassign [dict get $row bbox] bx1 by1 bx2 by2
    set x [expr {$xLeft - $bx1}]
    set y [expr {$yTop - $by2}]
    place $name $name $x $y
    set bus {}
    dict for {key yb} [dict get $row bus] { dict set bus $key [expr {$y + $yb}] }
    return [dict create bus $bus x1 [expr {$x + [dict get $row x1]}] x2 [expr {$x + [dict get $row x2]}] \
        bottom [expr {$y + $by1}] right [expr {$x + $bx2}]]
}

# the signal nets of the right strip run on metal2 columns in a channel
# beside the rows; a bus reaches its column on metal3
set columns {}
proc to_column {net y x0} {
    global columns
    set x [dict get $columns $net x]
    rect m3 $x0 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    viav 2 $x $y
    dict set columns $net low [expr {min([dict get $columns $net low], $y)}]
    dict set columns $net high [expr {max([dict get $columns $net high], $y)}]
}

proc channel {row nets} {
    foreach net $nets {
        foreach key [list g:$net s:$net] {
            if {[dict exists $row bus $key]} {
                to_column $net [dict get $row bus $key] [dict get $row x2]
            }
        }
    }
}

# supplies and iref on metal2 columns left of the rows, each joined to its
# trunk where metal4 is free
set supply_columns {}
proc supplies {row nets} {
    global supply_columns
    foreach net $nets {
        set x [dict get $supply_columns $net x]
        foreach key [list g:$net s:$net] {
            if {![dict exists $row bus $key]} continue
            set y [dict get $row bus $key]
            rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [dict get $row x1] [expr {$y + 0.2}]
            viav 2 $x $y
            dict set supply_columns $net low [expr {min([dict get $supply_columns $net low], $y)}]
            dict set supply_columns $net high [expr {max([dict get $supply_columns $net high], $y)}]
        }
    }
}

# the highest y at or below yHigh where a hop on this side clears every
# other hop and full-width bus
proc free_y {side yHigh yLow allBuses} {
    global hops
    for {set y $yHigh} {$y >= $yLow} {set y [expr {$y - 0.05}]} {
        set clear 1
        foreach hop $hops {
            lassign $hop s yh
            if {$s == $side && abs($yh - $y) < 0.7} { set clear 0; break }
        }
        foreach bus $allBuses {
            lassign $bus net yb hb
            if {abs($yb - $y) < $hb + 0.5} { set clear 0; break }
        }
        if {$clear} { return $y }
    }
    error "no free metal4 row between $yLow and $yHigh"
}

# tail switch left of rtail, its tail_foot bus level with the via row at
# the foot of rtail and its vss bus taken to the vss trunk with a wide strap
proc tail_switch_block {xRight yBot xFoot allBuses} {
    global tail_switch hops
    dict with tail_switch {}
    set strips [concat [alternate $fingers vss tail_foot]]
    set row [mos_row tail_switch sg13_lv_nmos $width $l [repeat $fingers tail_on] $strips \
        {tail_on} {vss tail_foot} vss {s:tail_foot 1.2 s:vss 1.2}]
    load qvco_core
    set x [expr {$xRight - [dict get $row x2]}]
    set y [expr {$yBot - [dict get $row bus s:tail_foot]}]
    place tail_switch tail_switch $x $y
    set x1 [expr {$x + [dict get $row x1]}]
    set x2 [expr {$x + [dict get $row x2]}]

    wide_via 3 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $yBot
    rect m4 [expr {$x1 + 0.2}] [expr {$yBot - 0.5}] $xFoot [expr {$yBot + 0.5}]
    reserve_pad [expr {($x1 + $xFoot) / 2.0}] $yBot 0.5

    set yVss [expr {$y + [dict get $row bus s:vss]}]
    set xv [trunk_x vss -1]
    wide_via 3 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $yVss
    rect m4 [expr {$xv - 0.2}] [expr {$yVss - 0.5}] [expr {$x2 - 0.2}] [expr {$yVss + 0.5}]
    set onBus 0
    foreach bus $allBuses {
        lassign $bus net yb hb
        if {$net eq "vss" && abs($yb - $yVss) < $hb + 0.5} { set onBus 1 }
    }
    if {!$onBus} {
        via 3 $xv [expr {$yVss - 0.25}]
        via 3 $xv [expr {$yVss + 0.25}]
    }
    lappend hops [list -1 $yVss vss]
    reserve_pad [expr {($x1 + $x2) / 2.0}] $yVss 0.5
    return [list $x2 [expr {$y + [dict get $row bus g:tail_on]}] [expr {$y + [lindex [dict get $row bbox] 1]}]]
}

# detector, latch and driver stacked in the right strip, the replica at the
# foot of rref; returns the lowest point and the columns that leave the strip
proc start_gate_block {xLeft yTop foot tailOn allBuses} {
    global start_gate tail_switch columns hops supply_columns
    set gap 0.6
    set x [expr {$xLeft - 0.5}]
    foreach net {vdd vss iref} {
        dict set supply_columns $net [dict create x $x low 1e9 high -1e9]
        set x [expr {$x - 0.65}]
    }
    set y $yTop
    set rows {}

    # replica first, its ref_foot taken down to the foot of rref on metal3
    # beside rref
    lassign $foot xf yf
    set rep [list [dict get $tail_switch replica] [dict get $tail_switch l]]
    set row [gate_row gate_replica sg13_lv_nmos $rep {vdd} {ref_foot vss} {vdd} {ref_foot vss} vss $xLeft $y]
    set replica $row
    set yRep [dict get $row bus s:ref_foot]
    set xr [expr {$xf + 0.6}]
    rect m3 [expr {$xr - 0.2}] [expr {$yRep - 0.2}] [dict get $row x1] [expr {$yRep + 0.2}]
    rect m3 [expr {$xr - 0.2}] $yf [expr {$xr + 0.2}] $yRep
    viav 2 $xr $yf
    rect m2 [expr {$xf - 0.1}] [expr {$yf - 0.2}] $xr [expr {$yf + 0.2}]
    set y [expr {[dict get $row bottom] - 1.6}]

    # one row a line: name, device, size key, gates, strips, gate buses,
    # strip buses, bulk, and the space below it (wider below the pMOS rows
    # for the n-well)
    foreach spec {
        {gate_p1 sg13_lv_pmos pmos {ok start run} {vdd run_b latch_p vdd}
            {ok start run} {run_b latch_p vdd} vdd gap}
        {gate_p2 sg13_lv_pmos pmos {sense} {ok vdd} {sense} {ok vdd} vdd gap}
        {gate_p3 sg13_lv_pmos run_pmos {run_b} {run vdd} {run_b} {run vdd} vdd gap}
        {gate_p4 sg13_lv_pmos drive_pmos {run_b} {tail_on vdd} {run_b} {tail_on vdd} vdd well}
        {gate_n1 sg13_lv_nmos nmos {start run_b run_b run_b run_b run_b run_b run ok}
            {latch_n vss run vss tail_on vss tail_on vss latch_n run_b}
            {start run_b run ok} {latch_n run tail_on run_b vss} vss gap}
        {gate_det sg13_lv_nmos detector {iref} {sense vss} {iref} {sense vss} vss gap}
        {gate_cap sg13_lv_nmos hold_cap {ok} {vss vss} {ok} {vss} vss gap}
        {gate_hold sg13_lv_nmos hold {ok} {ok vss} {ok} {ok vss} vss gap}
        {gate_set sg13_lv_nmos hold {run_b} {ok vss} {run_b} {ok vss} vss gap}
    } {
        lassign $spec name device key gates strips gatebus stripbus bulk below
        lappend rows [gate_row $name $device [dict get $start_gate $key] $gates \
            $strips $gatebus $stripbus $bulk $xLeft $y]
        set space [expr {$below eq "well" ? 1.6 : $gap}]
        set y [expr {[dict get [lindex $rows end] bottom] - $space}]
    }

    # channel right of the widest row
    set right 0
    foreach row $rows { set right [expr {max($right, [dict get $row x2])}] }
    set x [expr {$right + 0.7}]
    foreach net {ok start run run_b tail_on sense} {
        dict set columns $net [dict create x $x low 1e9 high -1e9]
        set x [expr {$x + 0.65}]
    }
    if {$x - 0.65 > [trunk_x iref 1] - 0.65} {
        error "start gate channel reaches the trunks"
    }
    foreach row $rows {
        channel $row {ok start run run_b tail_on sense}
        supplies $row {vdd vss iref}
    }

    supplies $replica {vdd vss}

    # rdet as straight segments in series; the first top to vdd, the last
    # to sense
    set segments [dict get $start_gate rdet_segments]
    set ends [res_chain $start_gate rdet [expr {$xLeft + 1.0}] $y 1]
    lassign [lindex $ends 0 0] xs ys
    set ys [expr {$ys + 0.7}]
    rect m2 [expr {$xs - 0.1}] [lindex $ends 0 0 1] [expr {$xs + 0.1}] $ys
    viav 2 $xs $ys
    supplies [dict create bus [dict create s:vdd $ys] x1 $xs] vdd
    set end [expr {$segments % 2 ? 1 : 0}]
    lassign [lindex $ends end $end] xs ys
    set ys [expr {$end ? $ys - 0.7 : $ys + 0.7}]
    rect m2 [expr {$xs - 0.1}] [expr {min($ys, [lindex $ends end $end 1])}] [expr {$xs + 0.1}] [expr {max($ys, [lindex $ends end $end 1])}]
    viav 2 $xs $ys
    to_column sense $ys $xs
    set lowest [expr {min($ys, [lindex $ends 0 1 1]) - 1.0}]

    # tail_on across the centre on metal5 to the switch's gate bus
    lassign $tailOn xg yg
    to_column tail_on $yg [expr {[dict get $columns tail_on x] - 0.3}]
    set xt [dict get $columns tail_on x]
    stack 3 5 $xt $yg
    stack 3 5 $xg $yg
    rect m5 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xt + 0.2}] [expr {$yg + 0.2}]
    lappend hops [list -1 $yg tail_on] [list 1 $yg tail_on]
    reserve_pad $xt $yg 0.2
    reserve_pad $xg $yg 0.2

    dict for {net column} $columns {
        dict with column {}
        if {$high > $low} {
            rect m2 [expr {$x - 0.1}] [expr {$low - 0.2}] [expr {$x + 0.1}] [expr {$high + 0.2}]
        }
    }
    dict for {net column} $supply_columns {
        dict with column {}
        set yHop [free_y 1 [expr {$high + 3.0}] [expr {$low - 3.0}] $allBuses]
        rect m2 [expr {$x - 0.1}] [expr {min($low, $yHop) - 0.2}] [expr {$x + 0.1}] [expr {max($high, $yHop) + 0.2}]
        hop4 $net 1 2 $x $yHop
    }
    return $lowest
}

# top cell

proc check_metal4 {allBuses allPads} {
    global hops
    set clashes {}
    foreach bus $allBuses {
        lassign $bus net yb hb
        foreach pad $allPads {
            lassign $pad x yp hp
            if {abs($yb - $yp) < $hb + $hp + 0.25} { lappend clashes "bus $net at $yb, pad at ($x, $yp)" }
        }
    }
    foreach a $hops {
        foreach b $hops {
            if {$a eq $b} continue
            lassign $a sa ya na
            lassign $b sb yb nb
            if {$sa == $sb && $na ne $nb && abs($ya - $yb) < 0.65} { lappend clashes "hops $na and $nb at $ya" }
        }
    }
    if {[llength $clashes]} {
        puts stderr "metal4 clashes:\n[join [lsort -unique $clashes] \n]"
        exit 1
    }
}

proc wide_via {level x1 x2 y} {
    rect m$level [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
    rect m[expr {$level + 1}] [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x2 + 0.1}] [expr {$y + 0.25}]
    rect via$level $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# tank spine on topmetal2, over the plates it lands on
proc tank_spine {x points} {
    global top_edge
    foreach y $points { plate_via $x $y }
    rect m7 [expr {$x - 1.5}] [tcl::mathfunc::min {*}$points] [expr {$x + 1.5}] $top_edge
}

proc qvco_core {} {
    global column_width tank_gap centre_width buses pads4 trunk_nets mirror tailcap hops capbias gatebias columns top_edge
    set W $column_width
    set g $tank_gap
    set xI [expr {-($centre_width / 2.0 + 1.0 + $W + $g / 2.0)}]
    set pairInfo [pair_cell]
    set yPair -8.0
    set degenerationInfo [degeneration_cell [expr {$yPair + [dict get $pairInfo ySi]}] [dict get $pairInfo xSi]]
    set sideInfo [tank_side]
    set sideBottom [lindex [cell_bbox tank_side] 1]
    set mirrorInfo [mirror_cell]
    edit qvco_core

    # halves, the q half mirrored
    set yCol [expr {$yPair + [lindex [dict get $pairInfo bbox] 1] - 1.2}]
    place pair pair_i $xI $yPair
    place pair pair_q [expr {-$xI}] $yPair h
    place degeneration degeneration_i $xI 0
    place degeneration degeneration_q [expr {-$xI}] 0 h
    place tank_side side_ip [expr {$xI - $g / 2.0}] $yCol
    place tank_side side_in [expr {$xI + $g / 2.0}] $yCol h
    place tank_side side_qn [expr {-$xI - $g / 2.0}] $yCol
    place tank_side side_qp [expr {-$xI + $g / 2.0}] $yCol h
    set xRight [expr {-$xI + $g / 2.0 + $W}]
    set xLeft [expr {-$xRight}]

    set allBuses {}
    foreach bus $buses {
        lassign $bus net y half
        lappend allBuses [list $net [expr {$y + $yCol}] $half]
    }
    lappend allBuses [list vss [expr {$yPair + [dict get $pairInfo bus s:vss]}] 0.3]
    set columnPads {}
    foreach pad $pads4 {
        lassign $pad x y half
        lappend columnPads [list $x [expr {$y + $yCol}] $half]
    }
    set pads4 {}

    # tank spines
    set offset [expr {$g / 2.0 - [dict get $sideInfo spine]}]
    set spines [dict create ip [expr {$xI - $offset}] in [expr {$xI + $offset}] \
        qp [expr {-$xI + $offset}] qn [expr {-$xI - $offset}]]
    set points {}
    foreach y [dict get $sideInfo points] { lappend points [expr {$y + $yCol}] }
    dict for {net x} $spines {
        tank_spine $x $points
    }

    # si and sq from the degeneration's top plates to the tail capacitor on
    # the axis, si on its top plate and sq on its bottom plate
    set ySi [expr {$yPair + [dict get $pairInfo ySi]}]
    set xSi [expr {$xI + [dict get $degenerationInfo outer] - 1.0}]
    place [mim $tailcap] tail_c 0 $ySi
    set plateTop [expr {$tailcap / 2.0 - 0.2}]
    set plateEdge [expr {$tailcap / 2.0 + 0.6}]
    set xSq [expr {$plateTop + 2.8}]
    rect m6 [expr {$xSi - 1.0}] [expr {$ySi - 1.0}] [expr {-$plateTop}] [expr {$ySi + 1.0}]
    rect m6 [expr {$xSq - 1.0}] [expr {$ySi - 1.0}] [expr {-$xSi + 1.0}] [expr {$ySi + 1.0}]
    rect m5 $plateEdge [expr {$ySi - 0.6}] [expr {$xSq + 0.6}] [expr {$ySi + 0.6}]
    topvia1 $xSq $ySi
    both m6 -15.0 $ySi -13.0 $top_edge

    # tail: two branches, so that it crosses si and sq alike
    set mirrorX1 [dict get $mirrorInfo x1]
    set bus [dict get $mirrorInfo bus]
    set yTail -17.2
    set yM [expr {$yTail + $mirrorX1 - 1.2}]
    place mirror mirror 0 $yM 90
    set xTail [dict get $bus s:tail]
    rect m3 [expr {$xTail - 0.6}] [expr {$yM - $mirrorX1}] [expr {$xTail + 0.6}] [expr {$yTail + 0.5}]
    stack 3 5 $xTail $yTail 0.4
    topvia1 $xTail $yTail
    topvia2 $xTail $yTail
    reserve_pad $xTail $yTail 0.5
    rect m7 [expr {$xTail - 1.5}] [expr {$yTail - 1.5}] [expr {-$xTail + 1.5}] [expr {$yTail + 1.5}]
    both m7 [expr {$xTail - 1.5}] $yTail [expr {$xTail + 1.5}] $top_edge
    rect m7 [expr {$xTail - 1.5}] [expr {$top_edge - 3.0}] [expr {-$xTail + 1.5}] $top_edge

    # mirror ends
    set yEnd [expr {$yM - [dict get $mirrorInfo x2]}]
    set xNtail [dict get $bus s:ntail]
    lassign [dict get $mirror rtail] w l
    set rtail [resistor rsil $w $l]
    set yStub -76.4
    set yR [expr {$yStub - 0.35 - [lindex [dict get $rtail top] 3]}]
    lassign [place_res $rtail rtail $xNtail $yR] top bottom
    # the via row onto rtail stays clear of the nref bus, which passes over
    rect m3 [expr {$xNtail - 0.6}] [expr {[lindex $top 1] - 0.25}] [expr {$xNtail + 0.6}] $yEnd
    wide_via 2 [expr {$xNtail - 1.0}] [expr {$xNtail + 4.5}] [lindex $top 1]
    set yBot [lindex $bottom 1]
    wide_via 2 [expr {$xNtail - 4.5}] [expr {$xNtail + 4.5}] $yBot
    wide_via 3 [expr {$xNtail - 4.5}] [expr {$xNtail + 4.5}] $yBot
    rect m4 [expr {$xNtail - 4.6}] [expr {$yBot - 0.5}] [expr {$xNtail + 4.6}] [expr {$yBot + 0.5}]
    reserve_pad 0 $yBot 0.5

    # rref beside the mirror, where the bias mims cover it
    set xNref [dict get $bus s:nref]
    lassign [dict get $mirror rref] w l
    set segments [dict get $mirror rref_segments]
    set rref [resistor rsil $w [expr {$l / $segments}]]
    set yJog -77.8
    set yRef [expr {$yJog + 0.35 - [lindex [dict get $rref bottom] 1]}]
    lassign [place_res $rref rref_a 8.6 $yRef] at ab
    lassign [place_res $rref rref_b 10.4 $yRef] bt bb
    rect m3 [expr {$xNref - 0.2}] [expr {$yJog - 0.2}] [expr {$xNref + 0.2}] $yEnd
    viav 2 $xNref $yJog
    rect m2 $xNref [expr {$yJog - 0.2}] [expr {[lindex $ab 0] + 0.2}] [expr {$yJog + 0.2}]
    jumper $at $bt

    set yIref [expr {$yM - [dict get $mirrorInfo xj]}]
    hop4 iref -1 2 [dict get $bus s:iref] $yIref
    hop4 iref 1 2 [dict get $bus g:iref] $yIref

    # bias
    set yt [expr {$yBot - 1.2}]
    set lowest [capbias_block $yt]
    set lowest [expr {min($lowest, [gatebias_block [expr {$yJog - 1.0}]])}]

    # vdd has no full-width bus, so its trunks meet here
    set yVdd -56.0
    rect m4 [trunk_x vdd -1] [expr {$yVdd - 0.2}] [trunk_x vdd 1] [expr {$yVdd + 0.2}]
    foreach side {-1 1} {
        via 3 [trunk_x vdd $side] $yVdd
        lappend hops [list $side $yVdd vdd]
    }
    reserve_pad 0 $yVdd 0.2

    # start gate in the strips beside the bias
    set tailOn [tail_switch_block [expr {$xNtail - 5.8}] $yBot [expr {$xNtail - 4.6}] $allBuses]
    set lowest [expr {min($lowest, [lindex $tailOn 2])}]
    set lowest [expr {min($lowest, [start_gate_block 14.0 -19.6 $bb [lrange $tailOn 0 1] $allBuses])}]
    load qvco_core
    set bottom [bias_mim cdb2 1 2.0 -21.8 vgb [dict get $gatebias cdb2] above below]
    bias_mim cdb -1 -9.0 [expr {$bottom - 2.0}] capbias [dict get $capbias cdb] below above
    set yBottom [expr {min($yCol + $sideBottom, $lowest)}]

    # full-width buses
    foreach bus $allBuses {
        lassign $bus net y half
        rect m4 $xLeft [expr {$y - $half}] $xRight [expr {$y + $half}]
        foreach side {-1 1} { via 3 [trunk_x $net $side] $y }
    }
    check_metal4 $allBuses [concat $columnPads $pads4]

    # trunks
    set tops {}
    foreach bus $allBuses { lassign $bus net y; dict lappend tops $net $y }
    foreach hop $hops { lassign $hop side y net; dict lappend tops $net $y }
    foreach net $trunk_nets {
        set top [tcl::mathfunc::max {*}[dict get $tops $net]]
        foreach side {-1 1} {
            set x [trunk_x $net $side]
            rect m3 [expr {$x - 0.2}] $yBottom [expr {$x + 0.2}] [expr {$top + 0.2}]
        }
    }

    # ports, in the schematic's order
    foreach net {vdd vss iref vtune band} {
        set x [trunk_x $net -1]
        label_port $net m3 [expr {$x - 0.2}] $yBottom [expr {$x + 0.2}] [expr {$yBottom + 1.0}]
    }
    set x [dict get $columns start x]
    rect m2 [expr {$x - 0.1}] $yBottom [expr {$x + 0.1}] [dict get $columns start low]
    label_port start m2 [expr {$x - 0.1}] $yBottom [expr {$x + 0.1}] [expr {$yBottom + 1.0}]
    foreach net {ip in qp qn} {
        set x [dict get $spines $net]
        label_port $net m7 [expr {$x - 1.5}] [expr {$top_edge - 3.0}] [expr {$x + 1.5}] $top_edge
    }
    label_port si m6 -15.0 [expr {$top_edge - 2.0}] -13.0 $top_edge
    label_port sq m6 13.0 [expr {$top_edge - 2.0}] 15.0 $top_edge
    label_port tail m7 -1.5 [expr {$top_edge - 3.0}] 1.5 $top_edge
    return [list $xLeft $yBottom $xRight $top_edge]
}

drc off
if {[catch {
    qvco_core
    load qvco_core
    gds write build/layout/qvco_core_magic.gds
} message]} {
    puts stderr "qvco_core: $message"
    exit 1
}
quit -noprompt
