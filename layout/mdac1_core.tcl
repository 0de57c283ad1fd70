# ===========================================================================
# mdac1_core.tcl  Stage-1 MDAC core layout
# ===========================================================================
# Devices come from the kit's generators. Every terminal leaves its device on
# a vertical strap (Metal2 for transistors, Metal4 for capacitors) into the
# channel below its row, gates into the channel above. Each channel holds one
# Metal3 track a net, and Metal4 spines on the right join the tracks of a net.

set ports {csp cfp csn cfn voutp voutn vrefp vrefn vcmi vocm ibias pre preb
           p1 p1b p1e p1eb p2 p2b dp dpb dn dnb dz dzb vdd vss}

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# via at a point, with its lower and upper metal pads
proc via {type x y} {
    array set cut   {via1 0.20 via2 0.20 via3 0.20 via4 0.20 via5 0.62 via6 1.90}
    array set pad   {via1 0.30 via2 0.30 via3 0.30 via4 0.30 via5 0.82 via6 2.00}
    array set lower {via1 metal1 via2 metal2 via3 metal3 via4 metal4 via5 metal5 via6 metal6}
    array set upper {via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6 metal7}
    set p [expr {$pad($type) / 2.0}]
    set c [expr {$cut($type) / 2.0}]
    rect $lower($type) [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    set q $p
    if {$type eq "via5"} { set q [expr {$c + 0.42}] }
    rect $upper($type) [expr {$x - $q}] [expr {$y - $q}] [expr {$x + $q}] [expr {$y + $q}]
    rect $type [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
}

# ---------------------------------------------------------------------------
# Terminal bookkeeping
# ---------------------------------------------------------------------------
# A strap is {net x y layer}; "down" straps end in the channel below the row
# being drawn, "up" straps in the channel above it.
set down {}
set up   {}

proc strap {direction net x y layer} {
    global down up
    lappend $direction [list $net [snap $x] [snap $y] $layer]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
set well_margin 0.46
set device_gap  0.70

proc mos_size {w l nf} {
    set pitch [expr {$l + 0.38}]
    return [list $pitch [expr {$nf * $pitch / 2.0 + 0.51}] [expr {$w / 2.0 + 0.59}]]
}

# Transistor with its own guard ring, gates joined on top, bulk tied at the
# ring's lower left corner. Returns the right edge.
proc mos {name type w l nf drain gate source xleft top} {
    global well_margin
    lassign [mos_size $w $l $nf] pitch hw hh
    set cx [expr {$xleft + $well_margin + $hw}]
    set cy [expr {$top - $well_margin - $hh}]
    box [snap [expr {$cx - $hw}]] [snap [expr {$cy - $hh}]] \
        [snap [expr {$cx - $hw}]] [snap [expr {$cy - $hh}]]
    # Metal2 and its vias cover a fifth of each finger, around the middle
    # where the straps land, which cuts drain-source coupling by a quarter.
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        guard 1 topc 1 botc 1 conn_gates 1 viagate 0 viasrc 20 viadrn 20

    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $source : $drain}]
        strap down $net [expr {$cx + ($i - $nf / 2.0) * $pitch}] $cy metal2
    }
    # gate via sized to clear the ring and the diffusion contacts
    set xg [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set yg [expr {$cy + $w / 2.0 + 0.22}]
    rect metal1 [expr {$xg - 0.145}] [expr {$yg - 0.105}] [expr {$xg + 0.145}] [expr {$yg + 0.105}]
    rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    strap up $gate $xg $yg metal2
    if {$nf == 1} {
        foreach side {1 -1} {
            set y [expr {$cy + $side * ($w / 2.0 + 0.22)}]
            rect metal1 [expr {$cx - 0.3}] [expr {$y - 0.08}] [expr {$cx + 0.3}] [expr {$y + 0.08}]
        }
    }

    set bulk [expr {$type eq "pmos" ? "vdd" : "vss"}]
    set xt [expr {$cx - $hw}]
    set yt [expr {$cy - $hh}]
    rect metal1 [expr {$xt - 0.15}] [expr {$yt - 0.75}] [expr {$xt + 0.15}] [expr {$yt + 0.08}]
    via via1 $xt [expr {$yt - 0.5}]
    strap down $bulk $xt [expr {$yt - 0.5}] metal2
    return [expr {$cx + $hw + $well_margin}]
}

proc mos_bottom {w l nf top} {
    global well_margin
    lassign [mos_size $w $l $nf] pitch hw hh
    return [expr {$top - 2 * $well_margin - 2 * $hh - 0.3}]
}

# Capacitor with both plates brought out below it on Metal4
proc cap {name side top_net bottom_net xleft top} {
    set s [expr {$side / 2.0 + 0.6}]
    set cx [expr {$xleft + 1.5 + $s}]
    set cy [expr {$top - 0.5 - $s}]
    set yb [expr {$cy - $s}]
    box [snap [expr {$cx - $s}]] [snap $yb] [snap [expr {$cx - $s}]] [snap $yb]
    magic::gencell sg13g2::cap_cmim $name w $side l $side

    set xb [expr {$cx - $s + 0.8}]
    rect metal5 [expr {$xb - 0.3}] [expr {$yb - 1.6}] [expr {$xb + 0.3}] [expr {$yb + 0.1}]
    via via4 $xb [expr {$yb - 1.2}]
    strap down $bottom_net $xb [expr {$yb - 1.2}] metal4

    set xp [expr {$cx + $s - 1.75}]
    rect metal6 [expr {$xp - 0.85}] [expr {$yb - 3.0}] [expr {$xp + 0.85}] [expr {$yb + 1.0}]
    via via5 $xp [expr {$yb - 2.2}]
    rect metal5 [expr {$xp - 0.41}] [expr {$yb - 3.4}] [expr {$xp + 0.41}] [expr {$yb - 2.2}]
    via via4 $xp [expr {$yb - 3.1}]
    strap down $top_net $xp [expr {$yb - 3.1}] metal4
    return [expr {$cx + $s + 1.5}]
}

proc cap_bottom {side top} { return [expr {$top - 0.5 - $side - 1.2 - 4.0}] }

# Poly resistor laid on its side, bulk ring tied to vss
proc res {name w l end_a end_b xleft top} {
    global well_margin
    set hw [expr {$l / 2.0 + 0.99}]
    set hh [expr {$w / 2.0 + 0.56}]
    set cx [expr {$xleft + $well_margin + $hw}]
    set cy [expr {$top - $well_margin - $hh}]
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [snap [expr {$cx - ($x1 + $x2) / 2.0}]] [snap [expr {$cy - ($y1 + $y2) / 2.0}]]
    select clear

    set terminal [expr {$l / 2.0 + 0.28}]
    strap down $end_a [expr {$cx - $terminal}] $cy metal2
    strap down $end_b [expr {$cx + $terminal}] $cy metal2
    set xt [expr {$cx - $hw}]
    set yt [expr {$cy - $hh}]
    rect metal1 [expr {$xt - 0.15}] [expr {$yt - 0.75}] [expr {$xt + 0.15}] [expr {$yt + 0.08}]
    via via1 $xt [expr {$yt - 0.5}]
    strap down vss $xt [expr {$yt - 0.5}] metal2
    return [expr {$cx + $hw + $well_margin}]
}

proc res_bottom {w top} {
    global well_margin
    return [expr {$top - 2 * $well_margin - $w - 1.12 - 0.3}]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# An item is {mos NAME TYPE W L NF D G S}, {cap NAME SIDE TOP BOTTOM} or
# {res NAME W L A B}; W is the width of one finger.
proc item_nets {item} {
    set kind [lindex $item 0]
    switch $kind {
        mos {
            lassign $item kind name type w l nf d g s
            return [list [list $d $s [expr {$type eq "pmos" ? "vdd" : "vss"}]] [list $g]]
        }
        cap { return [list [lrange $item 3 4] {}] }
        res { return [list [concat [lrange $item 4 5] vss] {}] }
    }
}

proc place_row {items top} {
    global device_gap
    set x 0.0
    set bottom $top
    foreach item $items {
        set kind [lindex $item 0]
        switch $kind {
            mos {
                lassign $item kind name type w l nf d g s
                set x [mos $name $type $w $l $nf $d $g $s $x $top]
                set bottom [expr {min($bottom, [mos_bottom $w $l $nf $top])}]
            }
            cap {
                lassign $item kind name side t b
                set x [cap $name $side $t $b $x $top]
                set bottom [expr {min($bottom, [cap_bottom $side $top])}]
            }
            res {
                lassign $item kind name w l a b
                set x [res $name $w $l $a $b $x $top]
                set bottom [expr {min($bottom, [res_bottom $w $top])}]
            }
        }
        set x [expr {$x + $device_gap}]
    }
    return [list $bottom $x]
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
set track_pitch 0.8
set tracks {}
set shields {}
set metal4_used {}

# The summing nodes take the tracks next to their devices, each between two
# vss shields, so that their straps cross no other track. Where they run,
# the two halves of each other differential pair take the first and the last
# of the remaining tracks, to keep them from coupling to the other side.
# Elsewhere both halves of a pair sit side by side at the top, so that their
# straps have the same length.
proc order_tracks {nets {from above}} {
    set first {}
    set last {}
    set summing {}
    foreach net {sump sumn} {
        if {$net in $nets} { lappend summing shield:$net $net shield:$net }
    }
    if {[llength $summing]} {
        foreach {plus minus} {voutp voutn csp csn cfp cfn} {
            if {$plus in $nets} { lappend first $plus }
            if {$minus in $nets} { set last [linsert $last 0 $minus] }
        }
    } else {
        foreach net {voutp voutn cfp cfn csp csn} {
            if {$net in $nets} { lappend first $net }
        }
    }
    set placed [concat $first $last sump sumn]
    set middle [lmap n $nets {expr {$n in $placed ? [continue] : $n}}]
    if {$from eq "above"} {
        return [concat $summing $first $middle $last]
    }
    return [concat $first $middle $last $summing]
}

# Draws the straps of one channel and records its tracks {net y xmin xmax}.
# Straps from above land on the upper tracks, straps from below on the lower.
proc channel {from_above from_below top} {
    global track_pitch tracks metal4_used shields
    set y [expr {$top - 1.2}]
    foreach group [list $from_above $from_below] from {above below} {
        set nets [order_tracks [lsort -unique [lmap s $group {lindex $s 0}]] $from]
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set net [lindex $nets $k]
            set xs {}
            if {[string match shield:* $net]} {
                set guarded [string range $net 7 end]
                set xs [lmap s $group {expr {[lindex $s 0] eq $guarded ? [lindex $s 1] : [continue]}}]
                lappend tracks [list vss [snap $y] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
                set side [expr {[lindex $nets [expr {$k - 1}]] eq $guarded ? 1 : -1}]
                lappend shields [list [snap $y] $guarded [snap [expr {$y + $side * $track_pitch}]]]
                set y [expr {$y - $track_pitch}]
                continue
            }
            foreach s $group {
                lassign $s n x y0 layer
                if {$n ne $net} continue
                lappend xs $x
                set half [expr {$layer eq "metal2" ? 0.1 : 0.15}]
                rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y
                if {$layer eq "metal4"} {
                    lappend metal4_used [list [expr {$x - 0.15}] [expr {$x + 0.15}] \
                        [expr {min($y0, $y) - 0.15}] [expr {max($y0, $y) + 0.15}]]
                }
                via [expr {$layer eq "metal2" ? "via2" : "via3"}] $x $y
            }
            lappend tracks [list $net [snap $y] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            set y [expr {$y - $track_pitch}]
        }
        set y [expr {$y - $track_pitch}]
    }
    return [expr {$y - 0.6}]
}

proc channel_height {above_nets below_nets} {
    global track_pitch
    set n [expr {[llength [order_tracks [lsort -unique $above_nets]]] + [llength [order_tracks [lsort -unique $below_nets]]]}]
    return [expr {1.2 + ($n + 1) * $track_pitch + 0.6}]
}

# ---------------------------------------------------------------------------
# Sampling capacitor array
# ---------------------------------------------------------------------------
# Cs and Cf of both sides in a 4 x 4 common centroid inside a ring of dummy
# units with both plates on vss. Every unit group has its centroid at the
# array centre and one unit in each column. The p side takes the outer rows
# and the n side the inner ones. Each summing node has two TopMetal1 strips
# of four units: sumn in the outer gaps, sump in the gaps next to the outer
# rows, where it faces two Cs and two Cf plates of the p side.
proc capacitor_array {top x0} {
    set unit 9.07
    set h 5.135
    set gx 4.4
    set gy 6.4
    set px [expr {2 * $h + $gx}]
    set py [expr {2 * $h + $gy}]
    set ytop [expr {$top - 3.0}]
    set pattern {{A B B A} {C D D C} {D C C D} {B A A B}}
    array set top_net    {A sumn B sumn C sump D sump}
    array set bottom_net {A csp  B cfp  C csn  D cfn}
    array set offset     {csp 0.55 cfp 1.40 cfn 2.25 csn 3.10}
    array set gap_net    {1 sumn 2 sump 4 sump 5 sumn}
    array set count      {A 0 B 0 C 0 D 0}
    array set name       {A XCSP B XCFP C XCSN D XCFN}

    for {set i 0} {$i < 6} {incr i} { set cx($i) [expr {$x0 + $h + $i * $px}] }
    for {set j 0} {$j < 6} {incr j} { set cy($j) [expr {$ytop - $h - (5 - $j) * $py}] }
    set gap_sump [expr {$cx(1) + $h}]
    set gap_sumn [expr {$cx(3) + $h}]
    set xs [expr {$gap_sump + 1.7}]
    set xn [expr {$gap_sumn + 3.75}]

    # units
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            set core [expr {$i > 0 && $i < 5 && $j > 0 && $j < 5}]
            if {$core} {
                set group [lindex $pattern [expr {$j - 1}] [expr {$i - 1}]]
                incr count($group)
                set cell_name $name($group)$count($group)
            } else {
                set cell_name XDUM${i}${j}
            }
            box [snap [expr {$cx($i) - $h}]] [snap [expr {$cy($j) - $h}]] \
                [snap [expr {$cx($i) - $h}]] [snap [expr {$cy($j) - $h}]]
            magic::gencell sg13g2::cap_cmim $cell_name w $unit l $unit
            if {!$core} continue

            # bottom plate to its Metal4 strap in the gap on the left
            set net $bottom_net($group)
            set xt [expr {$cx($i) - $h - $offset($net)}]
            rect metal5 [expr {$xt - 0.2}] [expr {$cy($j) - 0.3}] [expr {$cx($i) - $h + 0.1}] [expr {$cy($j) + 0.3}]
            via via4 $xt $cy($j)
            strap down $net $xt $cy($j) metal4

            # top plate to the strip of its own net in the gap above or below
            set x1 [expr {$cx($i) - 1.0}]
            set x2 [expr {$cx($i) + 1.0}]
            set net $top_net($group)
            if {[info exists gap_net($j)] && $gap_net($j) eq $net} {
                set g $j
                rect metal6 $x1 [expr {$cy($j) - $h - $gy + 4.1}] $x2 [expr {$cy($j) - $h + 0.9}]
            } else {
                set g [expr {$j + 1}]
                rect metal6 $x1 [expr {$cy($j) + $h - 0.9}] $x2 [expr {$cy($j) + $h + 2.3}]
            }
            lappend gap_units($g) $cx($i)
        }
    }

    # one summing-node strip in each gap, joined on TopMetal2
    set vertical(sump) $xs
    set vertical(sumn) $xn
    foreach g [lsort [array names gap_net]] {
        set net $gap_net($g)
        set xv $vertical($net)
        set yb [expr {$cy([expr {$g - 1}]) + $h}]
        set xa [expr {min([tcl::mathfunc::min {*}$gap_units($g)], $xv) - 1.0}]
        set xb [expr {max([tcl::mathfunc::max {*}$gap_units($g)], $xv) + 1.0}]
        rect metal6 $xa [expr {$yb + 2.2}] $xb [expr {$yb + 4.2}]
        via via6 $xv [expr {$yb + 3.2}]
        set strip_top($net) [expr {max([info exists strip_top($net)] ? $strip_top($net) : -1e9, $yb + 4.2)}]
    }

    # both verticals reach the top strip, so that each node carries as much
    # TopMetal2 as the other
    set strip_top(sump) [expr {max($strip_top(sump), $strip_top(sumn))}]
    set strip_top(sumn) $strip_top(sump)
    set bottom [expr {$cy(0) - $h}]
    set ys [expr {$bottom - 4.0}]

    # summing nodes down to Metal4
    foreach {net xg} [list sump $gap_sump sumn $gap_sumn] {
        set xv $vertical($net)
        set xd [expr {$xg + 0.5}]
        rect metal7 [expr {$xv - 1.0}] [expr {$ys - 1.2}] [expr {$xv + 1.0}] $strip_top($net)
        rect metal6 [expr {$xg - 0.3}] [expr {$ys - 2.9}] [expr {$xv + 1.0}] [expr {$ys + 0.7}]
        via via6 $xv [expr {$ys - 0.25}]
        via via5 $xd [expr {$ys - 2.0}]
        rect metal5 [expr {$xd - 0.41}] [expr {$ys - 3.4}] [expr {$xd + 0.41}] [expr {$ys - 2.0}]
        via via4 $xd [expr {$ys - 3.1}]
        strap down $net $xd [expr {$ys - 3.1}] metal4
    }

    # dummy ring: plates shorted outside the unit, bottom plates joined
    for {set j 0} {$j < 6} {incr j} {
        for {set i 0} {$i < 6} {incr i} {
            if {$i > 0 && $i < 5 && $j > 0 && $j < 5} continue
            if {$j == 0} {
                set dx 0; set dy -1
            } elseif {$j == 5} {
                set dx 0; set dy 1
            } elseif {$i == 0} {
                set dx -1; set dy 0
            } else {
                set dx 1; set dy 0
            }
            set ex [expr {$cx($i) + $dx * $h}]
            set ey [expr {$cy($j) + $dy * $h}]
            set reach [expr {$i == 0 && $j == 0 ? 3.4 : 2.0}]
            if {$dx == 0} {
                rect metal6 [expr {$ex - 1.0}] [expr {$ey - $dy * 0.9}] [expr {$ex + 1.0}] [expr {$ey + $dy * 2.0}]
                rect metal5 [expr {$ex - 0.6}] $ey [expr {$ex + 0.6}] [expr {$ey + $dy * $reach}]
            } else {
                rect metal6 [expr {$ex - $dx * 0.9}] [expr {$ey - 1.0}] [expr {$ex + $dx * 2.0}] [expr {$ey + 1.0}]
                rect metal5 $ex [expr {$ey - 0.6}] [expr {$ex + $dx * 2.0}] [expr {$ey + 0.6}]
            }
            via via5 [expr {$ex + $dx * 1.2}] [expr {$ey + $dy * 1.2}]
        }
    }
    for {set k 0} {$k < 5} {incr k} {
        set m [expr {$k + 1}]
        foreach j {0 5} {
            rect metal5 [expr {$cx($k) + $h - 0.1}] [expr {$cy($j) - 0.5}] [expr {$cx($m) - $h + 0.1}] [expr {$cy($j) + 0.5}]
        }
        foreach i {0 5} {
            rect metal5 [expr {$cx($i) - 0.5}] [expr {$cy($k) + $h - 0.1}] [expr {$cx($i) + 0.5}] [expr {$cy($m) - $h + 0.1}]
        }
    }
    via via4 $cx(0) [expr {$bottom - 3.0}]
    strap down vss $cx(0) [expr {$bottom - 3.0}] metal4

    return [expr {$ys - 3.7}]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# booster halves; the input pairs are split into single fingers, ABBA
proc booster_n {p inn out} {
    return [list \
        [list mos ${p}_XMT  pmos 5    0.35 2 ${p}_tail xota_vbp vdd] \
        [list mos ${p}_XM1a pmos 4    0.2  1 ${p}_fl xota_xref ${p}_tail] \
        [list mos ${p}_XM2a pmos 4    0.2  1 ${p}_fr $inn      ${p}_tail] \
        [list mos ${p}_XM2b pmos 4    0.2  1 ${p}_fr $inn      ${p}_tail] \
        [list mos ${p}_XM1b pmos 4    0.2  1 ${p}_fl xota_xref ${p}_tail] \
        [list mos ${p}_XM7  pmos 5    0.35 1 ${p}_ul xota_vbp vdd] \
        [list mos ${p}_XM9  pmos 5    0.5  1 ${p}_mid xota_vcp ${p}_ul] \
        [list mos ${p}_XM10 pmos 5    0.5  1 $out xota_vcp ${p}_ur] \
        [list mos ${p}_XM8  pmos 5    0.35 1 ${p}_ur xota_vbp vdd] \
        [list mos ${p}_XM3  nmos 1.67 0.5  2 ${p}_fl ${p}_mid vss] \
        [list mos ${p}_XM5  nmos 1.67 0.5  1 ${p}_mid xota_vcn ${p}_fl] \
        [list mos ${p}_XM6  nmos 1.67 0.5  1 $out xota_vcn ${p}_fr] \
        [list mos ${p}_XM4  nmos 1.67 0.5  2 ${p}_fr ${p}_mid vss]]
}

proc booster_p {p inn out} {
    return [list \
        [list mos ${p}_XMT  nmos 1.67 0.5  2 ${p}_tail ibias vss] \
        [list mos ${p}_XM1a nmos 2    0.2  1 ${p}_fl xota_yref ${p}_tail] \
        [list mos ${p}_XM2a nmos 2    0.2  1 ${p}_fr $inn      ${p}_tail] \
        [list mos ${p}_XM2b nmos 2    0.2  1 ${p}_fr $inn      ${p}_tail] \
        [list mos ${p}_XM1b nmos 2    0.2  1 ${p}_fl xota_yref ${p}_tail] \
        [list mos ${p}_XM7  nmos 1.67 0.5  1 ${p}_dl ibias vss] \
        [list mos ${p}_XM9  nmos 1.67 0.5  1 ${p}_mid xota_vcn ${p}_dl] \
        [list mos ${p}_XM10 nmos 1.67 0.5  1 $out xota_vcn ${p}_dr] \
        [list mos ${p}_XM8  nmos 1.67 0.5  1 ${p}_dr ibias vss] \
        [list mos ${p}_XM3  pmos 5    0.35 1 ${p}_fl ${p}_mid vdd] \
        [list mos ${p}_XM5  pmos 5    0.2  1 ${p}_mid xota_vcp ${p}_fl] \
        [list mos ${p}_XM6  pmos 5    0.2  1 $out xota_vcp ${p}_fr] \
        [list mos ${p}_XM4  pmos 5    0.35 1 ${p}_fr ${p}_mid vdd]]
}

# OTA input pair, four two-finger units a side, ABBA ABBA
set input_pair {}
foreach unit {1 2 2 1 1 2 2 1} k {a a b b c c d d} {
    if {$unit == 1} {
        lappend input_pair [list mos xota_XM1$k pmos 8 0.2 2 xota_foldn sump xota_tail]
    } else {
        lappend input_pair [list mos xota_XM2$k pmos 8 0.2 2 xota_foldp sumn xota_tail]
    }
}

# The input pair sits right under the array, centred between the two
# summing-node straps, with the tail split in halves at the row ends. The
# output row below is mirrored about the output short, so both outputs run
# on one track each, straight to their hold switches.
set rows [list \
    [concat \
        [list {mos xota_XMTa pmos 5 0.35 36 xota_tail xota_vbp vdd} \
              {mos XSSP  nmos 5 0.13 2 sump p1e vcmi}] \
        $input_pair \
        [list {mos XSSN  nmos 5 0.13 2 sumn p1e vcmi} \
              {mos xota_XMTb pmos 5 0.35 36 xota_tail xota_vbp vdd}]] \
    [list \
        {mos xota_XMCNP nmos 10 0.2  6 voutp xota_gnp xota_foldp} \
        {mos xota_XMCPP pmos 10 0.2  6 voutp xota_gpp xota_upp} \
        {cap xota_XCMP  8.9 voutp xota_vcmfb} \
        {mos xota_XSP1N nmos 2  0.5  1 voutp pre vocm} \
        {mos xota_XSP1P pmos 2  0.13 1 voutp preb vocm} \
        {mos xota_XSS1N nmos 1  0.5  1 xota_rop p1 voutp} \
        {mos xota_XSS1P pmos 1  0.13 1 xota_rop p1b voutp} \
        {mos XSFPN nmos 5 0.5  4 cfp p2 voutp} \
        {mos XSFPP pmos 5 0.13 4 cfp p2b voutp} \
        {mos XSON  nmos 5 0.5  2 voutp p1 voutn} \
        {mos XSOP  pmos 5 0.13 2 voutp p1b voutn} \
        {mos XSFNP pmos 5 0.13 4 cfn p2b voutn} \
        {mos XSFNN nmos 5 0.5  4 cfn p2 voutn} \
        {mos xota_XSS2P pmos 1  0.13 1 xota_ron p1b voutn} \
        {mos xota_XSS2N nmos 1  0.5  1 xota_ron p1 voutn} \
        {mos xota_XSP2P pmos 2  0.13 1 voutn preb vocm} \
        {mos xota_XSP2N nmos 2  0.5  1 voutn pre vocm} \
        {cap xota_XCMN  8.9 voutn xota_vcmfb} \
        {mos xota_XMCPN pmos 10 0.2  6 voutn xota_gpn xota_upn} \
        {mos xota_XMCNN nmos 10 0.2  6 voutn xota_gnn xota_foldn}] \
    [list \
        {mos XDPN  nmos 5 0.13 2 csn dp vrefn} \
        {mos XDNN  nmos 5 0.13 2 csp dn vrefn} \
        {mos XDZN  nmos 5 0.5  4 csp dz csn} \
        {mos XDZP  pmos 5 0.13 4 csp dzb csn} \
        {mos XDPP  pmos 5 0.13 4 csp dpb vrefp} \
        {mos XDNP  pmos 5 0.13 4 csn dnb vrefp} \
        {cap xota_XCRP  8.9 xota_rop xota_rcp} \
        {cap xota_XCRN  8.9 xota_ron xota_rcn} \
        {cap xota_XCBPP 5   xota_gpp vdd} \
        {cap xota_XCBPN 5   xota_gpn vdd} \
        {mos xota_XSH1N nmos 1 0.5  1 xota_rop p2 vocm} \
        {mos xota_XSH1P pmos 1 0.13 1 xota_rop p2b vocm} \
        {mos xota_XSH2N nmos 1 0.5  1 xota_ron p2 vocm} \
        {mos xota_XSH2P pmos 1 0.13 1 xota_ron p2b vocm} \
        {mos xota_XSH3N nmos 1 0.5  1 xota_rcp p2 xota_vcmref} \
        {mos xota_XSH3P pmos 1 0.13 1 xota_rcp p2b xota_vcmref} \
        {mos xota_XSH4N nmos 1 0.5  1 xota_rcn p2 xota_vcmref} \
        {mos xota_XSH4P pmos 1 0.13 1 xota_rcn p2b xota_vcmref} \
        {mos xota_XSS3N nmos 1 0.5  1 xota_rcp p1 xota_vcmfb} \
        {mos xota_XSS3P pmos 1 0.13 1 xota_rcp p1b xota_vcmfb} \
        {mos xota_XSS4N nmos 1 0.5  1 xota_rcn p1 xota_vcmfb} \
        {mos xota_XSS4P pmos 1 0.13 1 xota_rcn p1b xota_vcmfb} \
        {mos xota_XSP3N nmos 2 0.5  1 xota_vcmfb pre xota_vcmref} \
        {mos xota_XSP3P pmos 2 0.13 1 xota_vcmfb preb xota_vcmref}] \
    [list \
        {mos xota_XMPFP pmos 5   0.35 24 xota_upp xota_vbp vdd} \
        {mos xota_XMPCP pmos 5   0.35 12 xota_upp xota_vcmfb vdd} \
        {mos xota_XMPCN pmos 5   0.35 12 xota_upn xota_vcmfb vdd} \
        {mos xota_XMPFN pmos 5   0.35 24 xota_upn xota_vbp vdd} \
        {mos xota_XMB2  pmos 5   0.35 1  xota_vbp xota_vbp vdd} \
        {mos xota_XMB3  pmos 5   0.35 1  xota_vcn xota_vbp vdd} \
        {mos xota_XMB5  pmos 2.5 0.2  1  xota_vcp xota_vcp xota_yref} \
        {mos xota_XMB13 pmos 2.5 0.2  3  xota_vcmref xota_vcp xota_pcm} \
        {mos xota_XMB15 pmos 5   0.35 2  xota_pcm xota_vbp vdd} \
        {mos xota_XMB8  pmos 5   0.35 1  xota_pcm xota_vcmref vdd}] \
    [list \
        {mos xota_XMSP nmos 1.67 0.5 72 xota_foldp ibias vss} \
        {mos xota_XMSN nmos 1.67 0.5 72 xota_foldn ibias vss}] \
    [list \
        {mos xota_XMB0  nmos 1.67 0.5 2 xota_nref ibias vss} \
        {mos xota_XMB9  nmos 1.67 0.2 2 ibias xota_vcn xota_nref} \
        {mos xota_XMB1  nmos 1.67 0.5 1 xota_nbp ibias vss} \
        {mos xota_XMB10 nmos 1.67 0.2 1 xota_vbp xota_vcn xota_nbp} \
        {mos xota_XMB4  nmos 1.67 0.2 1 xota_vcn xota_vcn xota_xref} \
        {mos xota_XMSU  nmos 1    0.5 1 vdd ibias xota_vcn} \
        {mos xota_XMB6  nmos 1.67 0.5 1 xota_ncp ibias vss} \
        {mos xota_XMB11 nmos 1.67 0.2 1 xota_vcp xota_vcn xota_ncp} \
        {mos xota_XMB7  nmos 1.67 0.5 3 xota_ncm ibias vss} \
        {mos xota_XMB12 nmos 1.67 0.2 3 xota_vcmref xota_vcn xota_ncm}] \
    [concat [booster_n xota_xbnp xota_foldp xota_gnp] [booster_n xota_xbnn xota_foldn xota_gnn]] \
    [concat [booster_p xota_xbpp xota_upp xota_gpp] [booster_p xota_xbpn xota_upn xota_gpn]] \
    [list \
        {res xota_XRB1 0.5 65 xota_xref vss} \
        {res xota_XRB2 0.5 65 vdd xota_yref}]]

# array shifted so that its summing-node straps straddle the input pair
set array_left 7.3

load mdac1_core
set bottom [capacitor_array 0.0 $array_left]
set width 94.0
foreach items $rows {
    set below_nets {}
    foreach item $items { lappend below_nets {*}[lindex [item_nets $item] 1] }
    set above $down
    set row_top [expr {$bottom - [channel_height [lmap s $above {lindex $s 0}] $below_nets]}]
    set down {}
    set up {}
    lassign [place_row $items $row_top] row_bottom row_width
    channel $above $up $bottom
    set bottom $row_bottom
    set width [expr {max($width, $row_width)}]
}
set bottom [channel $down {} $bottom]

# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------
# A spine goes on the first free Metal4 column nearest the middle of its
# tracks, so that tracks stay short and neighbours couple little.
proc spine_free {x y1 y2} {
    global metal4_used
    foreach used $metal4_used {
        lassign $used ux1 ux2 uy1 uy2
        if {$x + 1.2 > $ux1 && $x - 1.2 < $ux2 && $y2 + 0.5 > $uy1 && $y1 - 0.5 < $uy2} {
            return 0
        }
    }
    return 1
}

foreach t $tracks { lappend by_net([lindex $t 0]) $t }
foreach net [lsort [array names by_net]] {
    set list $by_net($net)
    set xmax [tcl::mathfunc::max {*}[lmap t $list {lindex $t 3}]]
    set xmin [tcl::mathfunc::min {*}[lmap t $list {lindex $t 2}]]
    if {[llength $list] > 1} {
        set ys [lmap t $list {lindex $t 1}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        set middles [lsort -real [lmap t $list {expr {([lindex $t 2] + [lindex $t 3]) / 2.0}}]]
        set centre [lindex $middles [expr {[llength $middles] / 2}]]
        for {set k 0} {$k < 2000} {incr k} {
            set x [snap [expr {$centre + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.45}]]
            if {$x > 0.5 && [spine_free $x $y1 $y2]} break
        }
        rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        lappend metal4_used [list [expr {$x - 0.2}] [expr {$x + 0.2}] $y1 $y2]
        foreach t $list { via via3 $x [lindex $t 1] }
        set xmin [expr {min($xmin, $x)}]
        set xmax [expr {max($xmax, $x)}]
    }
    foreach t $list {
        lassign $t n y x1 x2
        if {[llength $list] > 1} {
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
        }

        # A shield runs the whole length of its summing-node track, spine
        # jog included, because a bare stretch couples the summing node to
        # the bottom-plate track beyond the shield and skews Cs/Cf.
        foreach shield $shields {
            lassign $shield ys guarded yg
            if {$n eq "vss" && $ys == $y && [info exists span($guarded,$yg)]} {
                lassign $span($guarded,$yg) g1 g2
                set x1 [expr {min($x1, $g1)}]
                set x2 [expr {max($x2, $g2)}]
            }
        }
        set span($n,$y) [list $x1 $x2]
        rect metal3 [expr {$x1 - 0.3}] [expr {$y - 0.15}] [expr {$x2 + 0.3}] [expr {$y + 0.15}]
    }
    set first($net) [lindex $list 0]
}

# a port that no device uses (p1eb) still gets a pin, below the last channel
set index 0
set spare_x 0.0
foreach net $ports {
    incr index
    if {[info exists first($net)]} {
        lassign $first($net) n y x1 x2
    } else {
        set x1 $spare_x
        set y [expr {$bottom - 0.3}]
        rect metal3 $x1 [expr {$y - 0.15}] [expr {$x1 + 0.6}] [expr {$y + 0.15}]
        set spare_x [expr {$spare_x + 1.2}]
    }
    box [snap $x1] [snap [expr {$y - 0.1}]] [snap [expr {$x1 + 0.2}]] [snap [expr {$y + 0.1}]]
    label $net c metal3
    port make $index
}

select top cell
puts "mdac1_core bbox [box values]"
drc catchup
puts "mdac1_core magic drc [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  [llength $boxes] x $why at [lindex $boxes 0]" }
gds write mdac1_core.gds
quit -noprompt
