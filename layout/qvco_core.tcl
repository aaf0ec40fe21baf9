# device sizes, in um

# varactor sections of one tank side, top first; each pmos is drawn as two
# rows of the given fingers
set varactor_sections {
    {name v0 cap 31.70 width 3.5 l 0.3 fingers 30 res rppd res_w 0.5 res_l 12.38 bias vss}
    {name v1 cap 28.51 width 2.5 l 0.3 fingers 34 res rppd res_w 0.5 res_l 12.38 bias vghigh}
}

# threshold replica for the upper gate level
set replica {
    rd1 {1.5 5.0} rd2 {1.5 9.5} rd3 {1.5 8.0}
    mrh {width 5.0 fingers 4 l 0.3} msh {width 5.0 l 2.0} cdh 18.30
}

# pairs: eight two-finger units a device of 3.75 um fingers, against the
# schematic's 30 of 2 um, so that the units fall in whole abba groups
set pair {width 3.75 l 0.13 units {A B B A A B B A A B B A A B B A}}

# band capacitor and switch; the plate bias resistors are drawn as four
# straight segments in series
set band {cap 12.60 width 2.5 fingers 20 res_w 0.5 res_l 33.72 segments 4}

# fixed capacitor
set fixed {cap 23.35 width 3.0 fingers 43 l 0.5 res_w 0.5 res_l 15.0}

# tail mirror; rref is drawn as two straight segments in series, like rbn
# of the capacitor bias below
set mirror {width 10.0 l 0.5 out_fingers 25 ref_fingers 1 rtail {10.0 21.59} rref {0.5 56.97} rref_segments 2}

set capbias {rbc {0.5 10.4} rbn {0.5 30.0} rbn_segments 2 cdb 18.30}
set inverter {wp 1.0 wn 0.5 l 0.13}
set tailcap 6.00

# floorplan
set column_width 51.5
set outer_margin 2.4
set tank_gap 4.0
set mim_gap 1.8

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

# the generator stops at 30 um a side, below the 31.70 um coupling mim;
# its own limit is lifted, the kit's deck allows the size
proc mim {side} {
    return [gen cap_cmim w $side l $side doports 0 lmax 40 wmax 40]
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
    set plate [expr {$units * $side + ($units - 1) * 0.6 + 1.2}]
    if {$align eq "outer"} {
        set xp1 [expr {-$column_width + $outer_margin}]
    } else {
        set xp1 [expr {-0.6 - $plate}]
    }
    set xc [expr {$xp1 + $plate / 2.0}]
    set yc [expr {$top - $plate / 2.0}]

    # mim units, topmetal1 filled between them
    set cell [mim $side]
    set offsets 0
    if {$units == 2} { set offsets [list [expr {-($side + 0.6) / 2.0}] [expr {($side + 0.6) / 2.0}]] }
    set index 0
    foreach dx $offsets {
        foreach dy $offsets {
            load $parent
            place $cell ${name}_c$index [expr {$xc + $dx}] [expr {$yc + $dy}]
            incr index
        }
    }
    load $parent
    if {$units == 2} {
        set half [expr {$side + 0.1}]
        rect m6 [expr {$xc - 0.5}] [expr {$yc - $half}] [expr {$xc + 0.5}] [expr {$yc + $half}]
        rect m6 [expr {$xc - $half}] [expr {$yc - 0.5}] [expr {$xc - 0.5}] [expr {$yc + 0.5}]
        rect m6 [expr {$xc + 0.5}] [expr {$yc - 0.5}] [expr {$xc + $half}] [expr {$yc + 0.5}]
    }

    # two rows, the lower one flipped
    set row [mos_row ${name}_row $device $w $l [repeat $fingers g] \
        [repeat [expr {$fingers + 1}] s] {g} {s} s]
    load $parent
    set gateY [dict get $row bus g:g]
    set stripY [dict get $row bus s:s]
    set rowTop [lindex [dict get $row bbox] 3]
    set rowX1 [dict get $row x1]
    set rowX2 [dict get $row x2]
    set apart [expr {0.8 - 2.0 * $stripY}]
    set rc [resistor $res $res_w $res_l]
    set height [expr {2.0 * $rowTop + $apart + 1.6}]
    set yA [expr {$yc + $height / 2.0 - $rowTop}]
    set yB [expr {$yA - $apart}]
    set yR [expr {$yB - $rowTop - 1.0}]
    place ${name}_row ${name}_a $xc $yA
    place ${name}_row ${name}_b $xc $yB v
    if {$device eq "sg13_lv_pmos"} {
        # one well: two wells this close count as two nets (nw.b1)
        lassign [dict get $row ring] ringX1 ringY1 ringX2 ringY2
        rect nwell [expr {$xc + $ringX1}] [expr {$yB - $ringY1}] [expr {$xc + $ringX2}] [expr {$yA + $ringY1}]
    }

    # gates, plate tap and gate resistor
    set yAg [expr {$yA + $gateY}]
    set yBg [expr {$yB - $gateY}]
    set xs [expr {$xc + $rowX1 - 0.7}]
    set xt [expr {$xp1 - 1.0}]
    rect m3 [expr {$xt - 0.2}] [expr {$yAg - 0.2}] [expr {$xc + $rowX1}] [expr {$yAg + 0.2}]
    rect m3 [expr {$xs - 0.2}] [expr {$yBg - 0.2}] [expr {$xc + $rowX1}] [expr {$yBg + 0.2}]
    viav 2 $xs $yAg
    viav 2 $xs $yBg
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

    # strip bus
    set ys [expr {($yA + $yB) / 2.0}]
    for {set x [expr {$xc + $rowX1 + 0.4}]} {$x < $xc + $rowX2 - 0.3} {set x [expr {$x + 2.0}]} {
        via 3 $x [expr {$yA + $stripY}]
        via 3 $x [expr {$yB - $stripY}]
    }
    reserve_bus $strip $ys 0.6
    return [dict create xc $xc yc $yc plate $plate bottom [expr {$top - $plate}] yA $yA yAg $yAg yR $yR]
}

# the first section sits on the outer side to leave room for the band
# section, the others on the inner side under the tank spine
proc varactor_network {parent top} {
    global varactor_sections mim_gap
    set result {}
    set first 1
    foreach section $varactor_sections {
        set spec [dict create units 1 side [dict get $section cap] \
            device sg13_lv_pmos w [dict get $section width] l [dict get $section l] \
            fingers [dict get $section fingers] strip vtune bias [dict get $section bias] \
            res [dict get $section res] res_w [dict get $section res_w] res_l [dict get $section res_l]]
        set align [expr {$first ? "outer" : "inner"}]
        set info [cap_section $parent [dict get $section name] $top $align $spec]
        lappend result $info
        set top [expr {[dict get $info bottom] - $mim_gap}]
        set first 0
    }
    return [list $top $result]
}

# band section beside the first varactor section
proc band_section {parent top first} {
    global band
    dict with band {}
    set plate [expr {$cap + 1.2}]
    set xb [expr {-0.6 - $plate / 2.0}]
    set yb [expr {$top - $plate / 2.0}]
    load $parent
    place [mim $cap] band_c $xb $yb

    set varactorRight [expr {[dict get $first xc] + [dict get $first plate] / 2.0 - 0.8}]
    set half [expr {$cap / 2.0 - 0.2}]
    rect m6 $varactorRight [expr {$yb - $half}] [expr {$xb - $half}] [expr {$yb + $half}]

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

    # plate tap, clear of the varactor strip bus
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

    # chain ends and switch source
    set yVssBus [dict get $first yR]
    set yBandb [expr {$yVssBus - 1.0}]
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

proc tank_side {} {
    global fixed mim_gap
    edit tank_side
    lassign [varactor_network tank_side 0.0] top sections
    set bandInfo [band_section tank_side 0.0 [lindex $sections 0]]
    dict with fixed {}
    set spec [dict create units 2 side $cap device sg13_lv_nmos w $width l $l \
        fingers $fingers strip vss bias capbias res rhigh res_w $res_w res_l $res_l]
    set info [cap_section tank_side fixed $top outer $spec]
    load tank_side

    # tank spine
    set xs -4.5
    set points [list [dict get $bandInfo yb]]
    foreach section [lrange $sections 1 end] { lappend points [dict get $section yc] }
    set offset [expr {([dict get $fixed cap] + 0.6) / 2.0}]
    lappend points [expr {[dict get $info yc] + $offset}] [expr {[dict get $info yc] - $offset}]
    foreach y $points { plate_via $xs $y }
    rect m7 [expr {$xs - 1.5}] [lindex $points end] [expr {$xs + 1.5}] 0.0
    return [dict create bottom [dict get $info bottom]]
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

    # common source
    set ySi [dict get $bus s:si]
    set xSi [expr {$x2 + 1.8}]
    rect m3 $x2 [expr {$ySi - 0.5}] [expr {$xSi + 0.6}] [expr {$ySi + 0.5}]
    stack 3 5 $xSi $ySi 0.4
    topvia1 $xSi $ySi

    # ring to the full-width vss bus
    set yVss [dict get $bus s:vss]
    for {set x [expr {[dict get $row x1] + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via 3 $x $yVss
    }
    return [dict create bus $bus xSi $xSi ySi $ySi bbox [cell_bbox pair]]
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

set trunk_nets {vss vdd vtune band bandb capbias vghigh iref}
set centre_width 40.0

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

# metal4 link across to a metal3 bus
proc link4 {from x1 x2 y} {
    stack $from 4 $x1 $y
    rect m4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    via 3 $x2 $y
    reserve_pad $x1 $y 0.2
}

proc place_res {rc name x y {orient ""}} {
    place [dict get $rc cell] $name $x $y $orient
    return [list [res_end $rc top $orient $x $y] [res_end $rc bottom $orient $x $y]]
}

# capacitor bias divider and band inverter, under the left bias mim
proc capbias_block {yb} {
    global capbias inverter
    lassign [dict get $capbias rbc] w l
    set rbc [resistor rhigh $w $l]
    lassign [place_res $rbc rbc -12.4 [expr {$yb + 1.0}]] top bottom
    hop4 vdd -1 2 {*}$top
    hop4 capbias -1 2 {*}$bottom

    lassign [dict get $capbias rbn] w l
    set segments [dict get $capbias rbn_segments]
    set rbn [resistor rhigh $w [expr {$l / $segments}]]
    lassign [place_res $rbn rbn_a -10.6 $yb] at ab
    lassign [place_res $rbn rbn_b -8.8 $yb] bt bb
    lassign $ab xa ya
    lassign $bb xb y
    rect m2 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xb + 0.2}] [expr {$ya + 0.2}]
    lassign $at xa ya
    rect m2 [expr {$xa - 0.1}] $ya [expr {$xa + 0.1}] [expr {$ya + 0.7}]
    hop4 capbias -1 2 $xa [expr {$ya + 0.7}]
    lassign $bt xb yb2
    rect m2 [expr {$xb - 0.1}] $yb2 [expr {$xb + 0.1}] [expr {$yb2 + 1.4}]
    hop4 vss -1 2 $xb [expr {$yb2 + 1.4}]

    set nrow [mos_row inv_n sg13_lv_nmos [dict get $inverter wn] [dict get $inverter l] \
        band {vss bandb} {band} {bandb vss} vss]
    set prow [mos_row inv_p sg13_lv_pmos [dict get $inverter wp] [dict get $inverter l] \
        band {vdd bandb} {band} {bandb vdd} vdd]
    load qvco_core
    set xi -4.0
    set yn [expr {$yb + 2.5}]
    set yp [expr {$yb - 5.5}]
    place inv_n inv_n $xi $yn
    place inv_p inv_p $xi $yp
    foreach {row y} [list $nrow $yn $prow $yp] net {vss vdd} {
        set x1 [expr {$xi + [dict get $row x1] + 0.3}]
        foreach key [list g:band s:bandb s:$net] trunk [list band bandb $net] {
            hop4 $trunk -1 3 $x1 [expr {$y + [dict get $row bus $key]}]
        }
    }
}

# threshold replica, under the right bias mim
proc replica_block {yb} {
    global replica
    lassign [dict get $replica rd1] w l
    set rd1 [resistor rhigh $w $l]
    lassign [dict get $replica rd2] w l
    set rd2 [resistor rhigh $w $l]
    lassign [dict get $replica rd3] w l
    set rd3 [resistor rhigh $w $l]
    set x1 1.6
    set x3 4.2
    set y1 [expr {$yb + 9.0 - [lindex [dict get $rd1 top] 3]}]
    lassign [place_res $rd1 rd1 $x1 $y1] r1t r1b
    set y2 [expr {[lindex $r1b 1] - 0.9 - [lindex [dict get $rd2 top] 3]}]
    lassign [place_res $rd2 rd2 $x1 $y2] r2t r2b
    set y3 [expr {$yb + 3.0 - [lindex [dict get $rd3 top] 3]}]
    lassign [place_res $rd3 rd3 $x3 $y3] r3t r3b

    lassign $r1t x y
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.8}]
    hop4 vdd 1 2 $x [expr {$y + 0.8}]
    hop4 vss 1 2 {*}$r3b
    # vrefh on metal2, vrefl on metal3
    set half [expr {[lindex [dict get $rd1 bottom] 2]}]
    rect m2 [expr {$x1 - $half}] [lindex $r2t 1] [expr {$x1 + $half}] [lindex $r1b 1]
    via 2 {*}$r2b
    via 2 {*}$r3t
    set xm [expr {($x1 + $x3) / 2.0}]
    rect m3 [expr {$x1 - 0.2}] [expr {[lindex $r2b 1] - 0.2}] [expr {$xm + 0.2}] [expr {[lindex $r2b 1] + 0.2}]
    rect m3 [expr {$xm - 0.2}] [lindex $r2b 1] [expr {$xm + 0.2}] [lindex $r3t 1]
    rect m3 [expr {$xm - 0.2}] [expr {[lindex $r3t 1] - 0.2}] [expr {$x3 + 0.2}] [expr {[lindex $r3t 1] + 0.2}]

    set mrh [dict get $replica mrh]
    set fingers [dict get $mrh fingers]
    set prow [mos_row replica_p sg13_lv_pmos [dict get $mrh width] [dict get $mrh l] \
        [repeat $fingers vghigh] [alternate $fingers vrefh vghigh] {vghigh} {vrefh vghigh} vrefh]
    set msh [dict get $replica msh]
    set nrow [mos_row replica_n sg13_lv_nmos [dict get $msh width] [dict get $msh l] \
        vrefl {vss vghigh} {vrefl} {vghigh vss} vss]
    load qvco_core
    set xr 9.6
    set ypr [expr {$yb + 5.0}]
    set ynr [expr {$yb - 6.0}]
    place replica_p replica_p $xr $ypr
    place replica_n replica_n $xr $ynr
    set xe [expr {$xr + [dict get $prow x2] - 0.3}]
    foreach key {g:vghigh s:vghigh} {
        hop4 vghigh 1 3 $xe [expr {$ypr + [dict get $prow bus $key]}]
    }
    set xe [expr {$xr + [dict get $nrow x2] - 0.3}]
    foreach key {s:vghigh s:vss} net {vghigh vss} {
        hop4 $net 1 3 $xe [expr {$ynr + [dict get $nrow bus $key]}]
    }
    set xw [expr {$xr + [dict get $prow x1] + 0.3}]
    set yv [expr {$ypr + [dict get $prow bus s:vrefh]}]
    rect m2 [expr {$x1 - 0.2}] [expr {min($yv, [lindex $r2t 1]) - 0.2}] [expr {$x1 + 0.2}] [expr {max($yv, [lindex $r1b 1]) + 0.2}]
    link4 2 $x1 $xw $yv
    set xw [expr {$xr + [dict get $nrow x1] + 0.3}]
    set yg [expr {$ynr + [dict get $nrow bus g:vrefl]}]
    rect m3 [expr {$xm - 0.2}] [expr {min($yg, [lindex $r2b 1]) - 0.2}] [expr {$xm + 0.2}] [expr {max($yg, [lindex $r3t 1]) + 0.2}]
    link4 3 $xm $xw $yg
    return [dict create r1b $r1b r2t $r2t r2b $r2b r3t $r3t r3b $r3b yv $yv yg $yg]
}

# bias mims: top plates up and over to their trunks, bottom plates to vss
proc bias_mims {yb} {
    global capbias replica hops
    foreach side {-1 1} net {capbias vghigh} name {cdb cdh} {
        set side_cap [expr {$side < 0 ? [dict get $capbias cdb] : [dict get $replica cdh]}]
        set plate [expr {$side_cap + 1.2}]
        set xc [expr {$side * (0.25 + $plate / 2.0)}]
        place [mim $side_cap] $name $xc $yb
        set xt [trunk_x $net $side]
        set yt [expr {$yb + $plate / 2.0 + 1.6}]
        set half [expr {$side_cap / 2.0 - 0.2}]
        rect m6 [expr {$xt - 1.0}] [expr {$yb + $half}] [expr {$xt + 1.0}] $yt
        topvia1 $xt $yt
        stack 3 5 $xt $yt
        reserve_pad $xt $yt 0.2
        set xv [trunk_x vss $side]
        set yv [expr {$yb - $plate / 2.0 - 0.9}]
        # share the landing of a vss hop this close
        foreach hop $hops {
            lassign $hop hs hy hn
            if {$hs == $side && $hn eq "vss" && abs($hy - $yv) < 0.65} { set yv $hy }
        }
        rect m5 [expr {$xv - 0.6}] [expr {$yv - 0.6}] [expr {$xv + 0.6}] [expr {$yb - $plate / 2.0 + 0.1}]
        stack 3 5 $xv $yv
        reserve_pad $xv $yv 0.2
    }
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

proc qvco_core {} {
    global column_width tank_gap centre_width buses pads4 trunk_nets mirror tailcap hops
    set W $column_width
    set g $tank_gap
    set xI [expr {-($centre_width / 2.0 + 1.0 + $W + $g / 2.0)}]
    set pairInfo [pair_cell]
    tank_side
    set sideBottom [lindex [cell_bbox tank_side] 1]
    set mirrorInfo [mirror_cell]
    edit qvco_core

    # halves, the q half mirrored
    set yPair -8.0
    set yCol [expr {$yPair + [lindex [dict get $pairInfo bbox] 1] - 1.2}]
    place pair pair_i $xI $yPair
    place pair pair_q [expr {-$xI}] $yPair h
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
    set spines [dict create \
        ip [expr {$xI - $g / 2.0 - 4.5}] in [expr {$xI + $g / 2.0 + 4.5}] \
        qp [expr {-$xI + $g / 2.0 + 4.5}] qn [expr {-$xI - $g / 2.0 - 4.5}]]
    dict for {net x} $spines {
        rect m7 [expr {$x - 1.5}] $yCol [expr {$x + 1.5}] 0.0
    }

    # common sources to the tail capacitor on the axis, si on its top plate
    # and sq on its bottom plate
    set ySi [expr {$yPair + [dict get $pairInfo ySi]}]
    set xSi [expr {$xI + [dict get $pairInfo xSi]}]
    place [mim $tailcap] tail_c 0 $ySi
    set plateTop [expr {$tailcap / 2.0 - 0.2}]
    set plateEdge [expr {$tailcap / 2.0 + 0.6}]
    set xSq [expr {$plateTop + 2.8}]
    rect m6 [expr {$xSi - 1.0}] [expr {$ySi - 1.0}] [expr {-$plateTop}] [expr {$ySi + 1.0}]
    rect m6 [expr {$xSq - 1.0}] [expr {$ySi - 1.0}] [expr {-$xSi + 1.0}] [expr {$ySi + 1.0}]
    rect m5 $plateEdge [expr {$ySi - 0.6}] [expr {$xSq + 0.6}] [expr {$ySi + 0.6}]
    topvia1 $xSq $ySi
    both m6 -15.0 $ySi -13.0 0.0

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
    both m7 [expr {$xTail - 1.5}] $yTail [expr {$xTail + 1.5}] 0.0
    rect m7 [expr {$xTail - 1.5}] -3.0 [expr {-$xTail + 1.5}] 0.0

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
    rect m4 [trunk_x vss -1] [expr {$yBot - 0.5}] [trunk_x vss 1] [expr {$yBot + 0.5}]
    foreach side {-1 1} { via 3 [trunk_x vss $side] $yBot 0.3 }
    reserve_pad 0 $yBot 0.5

    set xNref [dict get $bus s:nref]
    lassign [dict get $mirror rref] w l
    set segments [dict get $mirror rref_segments]
    set rref [resistor rsil $w [expr {$l / $segments}]]
    set yJog -77.8
    set yRef [expr {$yJog - 0.35 - [lindex [dict get $rref top] 3]}]
    lassign [place_res $rref rref_a 1.0 $yRef] at ab
    lassign [place_res $rref rref_b 2.8 $yRef] bt bb
    rect m3 [expr {$xNref - 0.2}] [expr {$yJog - 0.2}] [expr {$xNref + 0.2}] $yEnd
    viav 2 $xNref $yJog
    rect m2 $xNref [expr {$yJog - 0.2}] 1.0 [expr {$yJog + 0.2}]
    rect m2 0.8 [expr {[lindex $ab 1] - 0.2}] 3.0 [expr {[lindex $ab 1] + 0.2}]
    hop4 vss 1 2 {*}$bt

    set yIref [expr {$yM - [dict get $mirrorInfo xj]}]
    hop4 iref -1 2 [dict get $bus s:iref] $yIref
    hop4 iref 1 2 [dict get $bus g:iref] $yIref

    # bias
    set yb -121.0
    capbias_block $yb
    replica_block $yb
    load qvco_core
    bias_mims $yb
    set yBottom [expr {min($yCol + $sideBottom, $yb - 12.0)}]

    # vdd has no full-width bus, so its trunks meet here
    set yVdd [expr {$yb + 12.7}]
    rect m4 [trunk_x vdd -1] [expr {$yVdd - 0.2}] [trunk_x vdd 1] [expr {$yVdd + 0.2}]
    foreach side {-1 1} {
        via 3 [trunk_x vdd $side] $yVdd
        lappend hops [list $side $yVdd vdd]
    }
    reserve_pad 0 $yVdd 0.2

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
    dict lappend tops capbias [expr {$yb + 11.35}]
    dict lappend tops vghigh [expr {$yb + 11.35}]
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
    foreach net {ip in qp qn} {
        set x [dict get $spines $net]
        label_port $net m7 [expr {$x - 1.5}] -3.0 [expr {$x + 1.5}] 0.0
    }
    label_port si m6 -15.0 -2.0 -13.0 0.0
    label_port sq m6 13.0 -2.0 15.0 0.0
    label_port tail m7 -1.5 -3.0 1.5 0.0
    return [list $xLeft $yBottom $xRight 0.0]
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
