# Layout of core, drawn flat on the sky130A grid (0.005 um); lengths in um

drc off
snap internal
cellname rename (UNNAMED) core

proc rect {layer x1 y1 x2 y2} {
    set a [expr {round(min($x1, $x2) * 200)}]
    set b [expr {round(min($y1, $y2) * 200)}]
    set c [expr {round(max($x1, $x2) * 200)}]
    set d [expr {round(max($y1, $y2) * 200)}]
    box values $a $b $c $d
    paint $layer
}

# Contacts from metal level `from` up to `to` (0 li, 1 m1, 2 m2, 3 m3, 4 m4, 5 m5)
proc stack {x1 y1 x2 y2 from to} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    set metals {li m1 m2 m3 m4 m5}
    set cuts {mcon via via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 4 ? 0.12 : 0.06}]
        rect [lindex $cuts $level] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    port make
}

# Multi-finger MOS with gates contacted at both ends. Sources are the even
# columns and go to a bar on side `sdir`, drains to a bar on the other side.
# Gate straps are joined on side `gside`. The m1 pins land in pin(NAME,S|D|G).
set sd 0.29
proc mos {name type x0 y0 w l nf sdir gside {sbar 0.6} {dbar 0.6}} {
    global sd pin
    set pitch [expr {$l + $sd}]
    set length [expr {$nf * $pitch + $sd}]
    set x1 [expr {$x0 + $length}]
    set y1 [expr {$y0 + $w}]
    if {$type eq "n"} {set diff ndiff; set cont ndiffc} else {set diff pdiff; set cont pdiffc}
    rect $diff $x0 $y0 $x1 $y1
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * $pitch}]
        rect poly $gx [expr {$y0 - 0.49}] [expr {$gx + $l}] [expr {$y1 + 0.49}]
    }

    # gate straps, poly and li, both ends
    foreach {ya yb} [list [expr {$y0 - 0.49}] [expr {$y0 - 0.16}] [expr {$y1 + 0.16}] [expr {$y1 + 0.49}]] {
        rect poly [expr {$x0 + 0.1}] $ya [expr {$x1 - 0.1}] $yb
        rect pc [expr {$x0 + 0.15}] [expr {$ya + 0.08}] [expr {$x1 - 0.15}] [expr {$yb - 0.08}]
        if {$gside eq "left"} {
            rect li [expr {$x0 - 0.32}] $ya [expr {$x1 - 0.07}] $yb
        } else {
            rect li [expr {$x0 + 0.07}] $ya [expr {$x1 + 0.32}] $yb
        }
    }
    set ym [expr {$y0 + $w / 2.0}]
    if {$gside eq "left"} {
        rect li [expr {$x0 - 0.32}] [expr {$y0 - 0.49}] [expr {$x0 - 0.15}] [expr {$y1 + 0.49}]
        set g [list [expr {$x0 - 0.45}] [expr {$ym - 0.2}] [expr {$x0 - 0.15}] [expr {$ym + 0.2}]]
    } else {
        rect li [expr {$x1 + 0.15}] [expr {$y0 - 0.49}] [expr {$x1 + 0.32}] [expr {$y1 + 0.49}]
        set g [list [expr {$x1 + 0.15}] [expr {$ym - 0.2}] [expr {$x1 + 0.45}] [expr {$ym + 0.2}]]
    }
    lassign $g gx1 gy1 gx2 gy2
    rect li $gx1 $gy1 $gx2 $gy2
    rect m1 $gx1 $gy1 $gx2 $gy2
    rect mcon [expr {$gx1 + 0.065}] [expr {$ym - 0.085}] [expr {$gx2 - 0.065}] [expr {$ym + 0.085}]
    set pin($name,G) $g

    # source and drain columns
    if {$sdir eq "down"} {
        set sy [list [expr {$y0 - 0.70 - $sbar}] [expr {$y0 - 0.70}]]
        set dy [list [expr {$y1 + 0.70}] [expr {$y1 + 0.70 + $dbar}]]
    } else {
        set sy [list [expr {$y1 + 0.70}] [expr {$y1 + 0.70 + $sbar}]]
        set dy [list [expr {$y0 - 0.70 - $dbar}] [expr {$y0 - 0.70}]]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + $i * $pitch + 0.06}]
        rect $cont $cx [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
        rect li $cx [expr {$y0 + 0.02}] [expr {$cx + 0.17}] [expr {$y1 - 0.02}]
        rect mcon $cx [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
        if {$i % 2} {set bar $dy} else {set bar $sy}
        if {$sbar > 0} {
            set ya [expr {min([lindex $bar 0], $y0 + 0.04)}]
            set yb [expr {max([lindex $bar 1], $y1 - 0.04)}]
        } else {
            set ya [expr {$y0 + 0.04}]
            set yb [expr {$y1 - 0.04}]
        }
        rect m1 [expr {$cx - 0.03}] $ya [expr {$cx + 0.2}] $yb
    }
    set pin($name,S) [list [expr {$x0 + 0.03}] [lindex $sy 0] [expr {$x1 - 0.03}] [lindex $sy 1]]
    set pin($name,D) [list [expr {$x0 + 0.03}] [lindex $dy 0] [expr {$x1 - 0.03}] [lindex $dy 1]]
    if {$sbar > 0} {
        rect m1 {*}$pin($name,S)
        rect m1 {*}$pin($name,D)
    }
    return $length
}

# Substrate or well tap strip, 0.45 um wide, with li over its contact and
# optionally strapped in m1
proc tap {type x1 y1 x2 y2 {metal 0}} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
    rect li [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
        rect m1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    }
}

proc tap_ring {type x1 y1 x2 y2 {metal 0}} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.45}] $metal
    tap $type $x1 [expr {$y2 - 0.45}] $x2 $y2 $metal
    tap $type $x1 $y1 [expr {$x1 + 0.45}] $y2 $metal
    tap $type [expr {$x2 - 0.45}] $y1 $x2 $y2 $metal
}

# MIM capacitor: capm of w x l with its lower left corner at (x, y); the m3
# bottom plate is 0.14 larger all round and the m4 top plate covers the contact
proc mim {x y w l} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $w + 0.14}] [expr {$y + $l + 0.14}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + $w - 0.3}] [expr {$y + $l - 0.3}]
    rect m4 [expr {$x + 0.24}] [expr {$y + 0.24}] [expr {$x + $w - 0.24}] [expr {$y + $l - 0.24}]
}

# Poly resistor body of w x l, upright, with contact heads `head` long; the
# m1 head pads land in pin(NAME,B) and pin(NAME,T)
proc res {name x y w l {head 0.6}} {
    global pin
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    rect rmp $x $y $x2 $y2
    foreach {ya yb} [list [expr {$y - $head}] $y $y2 [expr {$y2 + $head}]] {
        rect poly $x $ya $x2 $yb
        rect pc [expr {$x + 0.1}] [expr {$ya + 0.1}] [expr {$x2 - 0.1}] [expr {$yb - 0.1}]
        rect li [expr {$x + 0.02}] [expr {$ya + 0.02}] [expr {$x2 - 0.02}] [expr {$yb - 0.02}]
        rect mcon [expr {$x + 0.1}] [expr {$ya + 0.1}] [expr {$x2 - 0.1}] [expr {$yb - 0.1}]
        rect m1 [expr {$x + 0.04}] [expr {$ya + 0.04}] [expr {$x2 - 0.04}] [expr {$yb - 0.04}]
    }
    set pin($name,B) [list [expr {$x + 0.04}] [expr {$y - $head + 0.04}] [expr {$x2 - 0.04}] [expr {$y - 0.04}]]
    set pin($name,T) [list [expr {$x + 0.04}] [expr {$y2 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 + $head - 0.04}]]
}

# Input pair group: nf fingers of 1.75 um between two dummies, whose gates
# and outer columns sit on the source. Sources leave on side `sside` (-1
# below, 1 above) and drains on the other, each column through a via at its
# own end onto m2, so no m1 crosses a gate strap. Each strap carries an m1
# bus contacted at every finger; frames join the buses at both ends.
proc pair {name x0 y0 nf sside} {
    global sd pin
    set l 0.18
    set w 1.75
    set pitch [expr {$l + $sd}]
    set ya $y0
    set yb [expr {$y0 + $w}]
    set x1 [expr {$x0 + ($nf + 2) * $pitch + $sd}]
    rect ndiff $x0 $ya $x1 $yb

    # fingers; the first and last are the dummies
    for {set i 1} {$i <= $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * $pitch}]
        rect poly $gx [expr {$ya - 0.49}] [expr {$gx + $l}] [expr {$yb + 0.49}]
    }
    foreach gx [list [expr {$x0 + $sd}] [expr {$x1 - $sd - $l}]] {
        set cx [expr {$gx + $l / 2.0}]
        if {$sside < 0} {
            set p1 [expr {$ya - 1.06}]
            rect poly $gx $p1 [expr {$gx + $l}] [expr {$yb + 0.13}]
        } else {
            set p1 [expr {$yb + 0.73}]
            rect poly $gx [expr {$ya - 0.13}] [expr {$gx + $l}] [expr {$p1 + 0.33}]
        }
        set p2 [expr {$p1 + 0.33}]
        set pm [expr {$p1 + 0.165}]
        rect poly [expr {$cx - 0.135}] $p1 [expr {$cx + 0.135}] $p2
        rect pc [expr {$cx - 0.085}] [expr {$pm - 0.085}] [expr {$cx + 0.085}] [expr {$pm + 0.085}]
        rect li [expr {$cx - 0.135}] $p1 [expr {$cx + 0.135}] $p2
        rect mcon [expr {$cx - 0.085}] [expr {$pm - 0.085}] [expr {$cx + 0.085}] [expr {$pm + 0.085}]
        rect m1 [expr {$cx - 0.15}] [expr {$p1 - 0.03}] [expr {$cx + 0.15}] [expr {$p2 + 0.03}]
        rect via [expr {$cx - 0.13}] [expr {$pm - 0.13}] [expr {$cx + 0.13}] [expr {$pm + 0.13}]
        rect m2 [expr {$cx - 0.13}] [expr {$pm - 0.16}] [expr {$cx + 0.13}] [expr {$pm + 0.16}]
    }

    # gate straps and buses
    set gl [expr {$x0 + $sd + $pitch}]
    set gr [expr {$x1 - $sd - $pitch}]
    set fl [expr {$x0 - 0.85}]
    set fr [expr {$x1 + 0.85}]
    foreach {ys1 ys2} [list [expr {$ya - 0.49}] [expr {$ya - 0.16}] [expr {$yb + 0.16}] [expr {$yb + 0.49}]] {
        rect poly $gl $ys1 $gr $ys2
        rect pc [expr {$gl + 0.05}] [expr {$ys1 + 0.08}] [expr {$gr - 0.05}] [expr {$ys2 - 0.08}]
        rect li $gl $ys1 $gr $ys2
        rect mcon [expr {$gl + 0.05}] [expr {$ys1 + 0.08}] [expr {$gr - 0.05}] [expr {$ys2 - 0.08}]
        rect m1 $fl $ys1 $fr $ys2
    }
    set pin($name,GL) [list $fl [expr {$ya - 0.49}] [expr {$fl + 0.5}] [expr {$yb + 0.49}]]
    set pin($name,GR) [list [expr {$fr - 0.5}] [expr {$ya - 0.49}] $fr [expr {$yb + 0.49}]]
    rect m1 {*}$pin($name,GL)
    rect m1 {*}$pin($name,GR)

    # contact columns: sources on the odd columns and the two outer ones
    set drains {}
    for {set c 0} {$c <= $nf + 2} {incr c} {
        set cx [expr {$x0 + $c * $pitch + 0.06}]
        rect ndc $cx [expr {$ya + 0.1}] [expr {$cx + 0.17}] [expr {$yb - 0.1}]
        rect li $cx [expr {$ya + 0.02}] [expr {$cx + 0.17}] [expr {$yb - 0.02}]
        rect mcon $cx [expr {$ya + 0.1}] [expr {$cx + 0.17}] [expr {$yb - 0.1}]
        set mx1 [expr {$cx - 0.045}]
        set mx2 [expr {$cx + 0.215}]
        rect m1 $mx1 [expr {$ya + 0.04}] $mx2 [expr {$yb - 0.04}]
        set source [expr {$c == 0 || $c == $nf + 2 || $c % 2}]
        set side [expr {$source ? $sside : -$sside}]
        set vy [expr {$side < 0 ? $ya + 0.07 : $yb - 0.33}]
        rect via $mx1 $vy $mx2 [expr {$vy + 0.26}]
        rect m2 $mx1 [expr {$vy - 0.03}] $mx2 [expr {$vy + 0.29}]
        if {!$source} {lappend drains [list $mx1 $mx2 $vy]}
    }
    set pin($name,drains) $drains
    set pin($name,x) [list $x0 $x1]
}

# inner nets are labelled too, because benches and the wiring check find them by name
proc label_net {name layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Input pair: a cross-coupled quad of 30-finger groups, B A over A B, with the
# replica in the gap of the upper row. Side B (sn, dn, xn) is drawn on the
# left and side A (sp, dp, xp) on the right. Each pair of nets crosses once, at
# the axis, and each net makes the crossing through two cuts of one kind.

set wf 1.75
set nf 30
set group [expr {($nf + 2) * 0.47 + $sd}]
set gap 2.4
set low -0.65
set top 3.85

pair M1A_low [expr {-$gap - $group}] $low $nf -1
pair M1B_low $gap $low $nf -1
pair M1B_high [expr {-$gap - $group}] $top $nf 1
pair M1A_high $gap $top $nf 1
set xl [expr {-$gap - $group}]
set xr [expr {$gap + $group}]

# guard ring and the source risers beside it, capacitors beyond
set ring [expr {$xr + 1.67}]
set plate [expr {$ring + 2.24}]
set line [expr {$plate + 0.56}]

# Drains: each column steps up to m3 at its via and crosses its inner bus to
# a bar in the channel (m3 sits further above the bus than m2). The bars end
# at the axis on m5 descenders, dn on the left and dp on the right, which run
# down to the bottom edge. The lower-left bar reaches dp's descender in m4 and
# the lower-right bar dn's in m3, each on a pad as wide as the gap allows and
# through one via3 and one via4.
set bar(low) [list 1.8 2.25]
set bar(high) [list 2.7 3.15]
foreach {name row} {M1A_low low M1B_low low M1B_high high M1A_high high} {
    lassign $bar($row) b1 b2
    foreach drain $pin($name,drains) {
        lassign $drain x1 x2 vy
        set cx [expr {($x1 + $x2) / 2.0}]
        rect m2 [expr {$cx - 0.2}] [expr {$vy - 0.07}] [expr {$cx + 0.2}] [expr {$vy + 0.33}]
        rect via2 [expr {$cx - 0.14}] [expr {$vy - 0.01}] [expr {$cx + 0.14}] [expr {$vy + 0.27}]
        if {$row eq "low"} {
            rect m3 [expr {$cx - 0.2}] [expr {$vy - 0.07}] [expr {$cx + 0.2}] $b2
        } else {
            rect m3 [expr {$cx - 0.2}] $b1 [expr {$cx + 0.2}] [expr {$vy + 0.33}]
        }
    }
}
rect m3 $xl 1.8 -3.2 2.25
rect m3 -0.8 1.8 $xr 2.25
rect m3 $xl 2.7 -0.8 3.15
rect m3 0.8 2.7 $xr 3.15
foreach side {-1 1} {
    set a [expr {$side < 0 ? -2.4 : 0.8}]
    set b [expr {$side < 0 ? -7.6 : 6.0}]
    rect m5 $a -1.45 [expr {$a + 1.6}] 4.85
    rect m5 [expr {$side * 0.8}] -1.45 [expr {$side * 7.6}] 0.15
    rect m5 $b -20.0 [expr {$b + 1.6}] 0.15
}
stack -2.4 1.8 -0.8 4.85 3 5
rect m3 -2.4 1.8 3.3 2.25
rect m3 -0.8 0.75 3.3 2.25
stack 0.8 2.55 2.4 4.85 3 4
rect m4 -4.4 0.3 2.4 1.5
rect m4 0.8 0.0 2.4 4.85
stack 0.8 0.0 2.4 4.85 4 5
stack -4.4 0.75 -3.2 2.25 3 4
label_port dp m5 6.0 -20.0 7.6 -19.0
label_port dn m5 -7.6 -20.0 -6.0 -19.0

# Sources: an m2 bar over each outer bus, an m3 strap over it with vias all
# along. The upper groups run straight out to their own riser. The lower
# groups cross below the quad on two bands, near on their own half and far on
# the other: sp hops from its near band to its far band through m4, and sn
# runs over sp's far band in m4.
set lb [expr {$low + 0.36}]
set ub [expr {$top + 1.39}]
rect m2 [expr {$xl + 0.015}] -4.6 [expr {-$gap - 0.015}] $lb
rect m2 [expr {$gap + 0.015}] -4.6 [expr {$xr - 0.015}] $lb
rect m2 [expr {$xl + 0.015}] $ub [expr {-$gap - 0.015}] 6.75
rect m2 [expr {$gap + 0.015}] $ub [expr {$xr - 0.015}] 6.75
rect m3 [expr {$xl + 0.015}] -4.6 -0.2 -2.1
rect m3 0.2 -4.6 [expr {$xr - 0.015}] -2.1
stack -2.0 -4.6 -0.2 -3.8 3 4
rect m4 -2.0 -5.8 -0.2 -3.8
stack -2.0 -5.8 -0.2 -4.9 3 4
rect m3 -2.0 -8.55 $plate -5.6
stack 0.2 -4.6 2.0 -3.8 3 4
rect m4 0.2 -8.55 2.4 -3.8
rect m4 -4.2 -8.55 2.4 -6.1
stack -4.2 -7.0 -2.4 -6.1 3 4
rect m3 -$plate -8.55 -2.4 -5.6
rect m3 -$plate $ub [expr {-$gap - 0.015}] 6.75
rect m3 [expr {$gap + 0.015}] $ub $plate 6.75
rect m3 [expr {$ring - 0.1}] -8.55 $plate 6.75
rect m3 -$plate -8.55 [expr {0.1 - $ring}] 6.75
for {set x [expr {$xl + 0.6}]} {$x < -$gap - 0.5} {set x [expr {$x + 0.8}]} {
    stack $x -4.4 [expr {$x + 0.5}] -2.3 2 3
    stack [expr {-$x - 0.5}] -4.4 [expr {-$x}] -2.3 2 3
    stack $x [expr {$ub + 0.1}] [expr {$x + 0.5}] 6.55 2 3
    stack [expr {-$x - 0.5}] [expr {$ub + 0.1}] [expr {-$x}] 6.55 2 3
}
label_port sp m3 [expr {$plate + 0.2}] -20.0 [expr {$plate + 2.2}] -19.0
label_port sn m3 [expr {-$plate - 2.2}] -20.0 [expr {-$plate - 0.2}] -19.0

# Gates: each frame rises to m4 through a stack as large as the space allows,
# because a stack with one cut a level is 11 ohm. The lower groups run straight
# out to their own capacitor. The upper groups use two lanes above the quad,
# near on their own half and far on the other, each net dipping into m3 once.
foreach {name side inner outer} {M1A_low -1 GR GL M1B_low 1 GL GR} {
    lassign $pin($name,$inner) x1 y1 x2 y2
    if {$side < 0} {set x2 -0.2} else {set x1 0.2}
    stack $x1 -1.8 $x2 -0.3 1 4
    lassign $pin($name,$outer) x1 y1 x2 y2
    if {$side < 0} {set x1 [expr {$x1 - 0.22}]} else {set x2 [expr {$x2 + 0.22}]}
    stack $x1 -1.0 $x2 1.45 1 4
    if {$side < 0} {
        rect m4 -$line -1.0 [lindex $pin($name,GR) 2] -0.3
    } else {
        rect m4 [lindex $pin($name,GL) 0] -1.0 $line -0.3
    }
}
foreach {name outer} {M1A_high GR M1B_high GL} {
    foreach end {GL GR} {
        lassign $pin($name,$end) x1 b1 x2 b2
        rect m1 $x1 $b2 $x2 10.3
        if {$end eq $outer && $x1 < 0} {set x1 [expr {$x1 - 0.22}]}
        if {$end eq $outer && $x1 > 0} {set x2 [expr {$x2 + 0.22}]}
        stack $x1 8.4 $x2 10.3 1 4
    }
}
rect m4 0.2 9.3 [lindex $pin(M1A_high,GR) 2] 10.3
rect m4 [lindex $pin(M1B_high,GL) 0] 9.3 -0.2 10.3
stack 0.2 9.45 1.2 10.3 3 4
rect m3 0.2 8.4 1.2 10.3
stack 0.2 8.4 1.2 9.0 3 4
rect m4 -$line 7.1 0.8 8.1
rect m4 0.2 7.1 0.8 9.0
stack -1.2 9.45 -0.2 10.3 3 4
rect m3 -1.2 7.1 -0.2 10.3
rect m3 -1.2 7.1 2.4 8.1
stack 1.2 7.1 2.4 8.1 3 4
rect m4 1.2 7.1 $line 8.1
label_net ga m4 [expr {-$line + 0.6}] -0.9 [expr {-$line + 1.6}] -0.4
label_net gb m4 [expr {$line - 1.6}] -0.9 [expr {$line - 0.6}] -0.4

# Replica MR: two fingers shaped like the pair's with a dummy at each end,
# drains outside and the shared source in the middle, as in the pair's inner
# fingers. Every poly finger sits on vbr, and the drain columns reach both
# gate straps in li, so the dummies have drain, gate and source on vbr.
set rx0 -1.085
set rx1 1.085
set ry1 [expr {$top + $wf}]
for {set i 0} {$i < 4} {incr i} {
    set gx [expr {$rx0 + $sd + $i * 0.47}]
    rect poly $gx [expr {$top - 0.49}] [expr {$gx + 0.18}] [expr {$ry1 + 0.49}]
}
rect ndiff $rx0 $top $rx1 $ry1
foreach {ya yb} [list [expr {$top - 0.49}] [expr {$top - 0.16}] [expr {$ry1 + 0.16}] [expr {$ry1 + 0.49}]] {
    rect poly [expr {$rx0 + 0.1}] $ya [expr {$rx1 - 0.1}] $yb
    rect pc [expr {$rx0 + 0.15}] [expr {$ya + 0.08}] [expr {$rx1 - 0.15}] [expr {$yb - 0.08}]
    rect li [expr {$rx0 + 0.06}] $ya [expr {$rx1 - 0.06}] $yb
}
for {set c 0} {$c <= 4} {incr c} {
    set cx [expr {$rx0 + $c * 0.47 + 0.06}]
    rect ndc $cx [expr {$top + 0.1}] [expr {$cx + 0.17}] [expr {$ry1 - 0.1}]
    rect mcon $cx [expr {$top + 0.1}] [expr {$cx + 0.17}] [expr {$ry1 - 0.1}]
    if {$c == 2} {
        rect li $cx [expr {$top + 0.02}] [expr {$cx + 0.17}] [expr {$ry1 - 0.02}]
        rect m1 [expr {$cx - 0.045}] [expr {$top + 0.04}] [expr {$cx + 0.215}] 7.45
    } else {
        rect li $cx [expr {$top - 0.16}] [expr {$cx + 0.17}] [expr {$ry1 + 0.16}]
        set top_m1 [expr {$c == 1 || $c == 3 ? 8.3 : $ry1 - 0.04}]
        rect m1 [expr {$cx - 0.045}] [expr {$top + 0.04}] [expr {$cx + 0.215}] $top_m1
    }
}

# vbr rises at the axis. rs leaves twice: the force line to R0 and the
# follower on the left, and a sense line on the right to the error amplifier's
# gate alone, so that the loop holds MR's own source at V(sense).
stack -0.68 7.7 -0.28 8.3 1 2
stack 0.28 7.7 0.68 8.3 1 2
rect m2 -0.68 7.7 0.68 8.3
rect m2 -0.4 7.7 0.4 12.1
stack -0.5 11.5 0.5 12.1 2 3
stack -0.2 6.95 0.2 7.45 1 2
rect m2 -5.3 6.95 5.3 7.45
foreach x {-5.3 4.7} {
    rect m2 $x 6.95 [expr {$x + 0.6}] 12.1
    stack $x 11.5 [expr {$x + 0.6}] 12.1 2 3
}

# Kelvin taps of sp and sn: from the middle of each upper group's source bar,
# which carries no current once it leaves it, to the sense resistor's foot
foreach side {-1 1} {
    set x1 [expr {$side < 0 ? -10.25 : 9.75}]
    set x2 [expr {$x1 + 0.5}]
    rect m2 $x1 6.6 $x2 12.1
    stack [expr {$x1 - 0.05}] 11.5 [expr {$x2 + 0.05}] 12.1 2 3
    rect m3 [expr {$x1 - 0.05}] 11.5 [expr {$x2 + 0.05}] 20.4
    stack [expr {$x1 - 0.05}] 19.8 [expr {$x2 + 0.05}] 20.4 2 3
    if {$side < 0} {
        rect m2 -31.04 19.8 $x2 20.4
        rect m2 -31.04 19.8 -30.46 27.36
    } else {
        rect m2 $x1 19.8 31.04 20.4
        rect m2 30.46 19.8 31.04 27.36
    }
}

# guard ring: m1 all round, m2 along the sides, m3 along the bottom to the vss
# port, and from the top corners two vss risers to the bias block
tap_ring p -$ring -9.4 $ring 11.05 1
stack -$ring -9.4 $ring -8.95 1 3
foreach side {-1 1} {
    set x1 [expr {$side < 0 ? -$ring : $ring - 0.45}]
    set x2 [expr {$x1 + 0.45}]
    stack $x1 -9.4 $x2 11.05 1 2
    stack $x1 10.6 $x2 11.05 1 3
    set x1 [expr {$side < 0 ? -$ring : $ring - 0.8}]
    rect m3 $x1 10.6 [expr {$x1 + 0.8}] 86.5
}
label_port vss m3 -0.6 -20.0 0.6 -19.0
rect m3 -0.6 -20.0 0.6 -9.4

# cross-coupling capacitors, bottom plate on the source
mim [expr {-$plate - 45.0}] -19.86 45 45
mim $plate -19.86 45 45

# ---------------------------------------------------------------------------
# Loads: two 4 um strips each, B B A A between dummies tied to vdd, so that
# each side's strips, joins and risers mirror the other's

# The heads carry three rows of contacts: with one row each end of a strip
# put about 20 ohm in series with the load on the RC netlist.
set base 14.0
for {set i 0} {$i < 6} {incr i} {
    res RL$i [expr {-14.5 + 5.0 * $i}] $base 4.0 44.0 1.2
}
rect m1 -15.5 58.04 15.5 59.3
rect m1 -15.5 13.44 -14.46 59.3
rect m1 14.46 13.44 15.5 59.3
rect m1 -15.5 13.44 -10.54 13.96
rect m1 10.54 13.44 15.5 13.96
rect m1 -5.54 13.44 -4.46 13.96
rect m1 4.46 13.44 5.54 13.96

# xn and xp leave on m5 to the left and right edges. They cross the gate
# resistors over their bodies, well clear of the heads on the gate side.
set edge [expr {$plate + 45.14}]
foreach side {-1 1} {
    set a [expr {$side < 0 ? -9.0 : 7.0}]
    rect m1 $a 11.2 [expr {$a + 2.0}] 13.0
    stack $a 11.2 [expr {$a + 2.0}] 12.8 1 5
    rect m5 [expr {$side * 7.0}] 11.2 [expr {$side * 17.6}] 12.8
    rect m5 [expr {$side * 16.0}] 11.2 [expr {$side * 17.6}] 41.6
    rect m5 [expr {$side * 16.0}] 40.0 [expr {$side * $edge}] 41.6
}
label_port xp m5 [expr {$edge - 1.0}] 40.0 $edge 41.6
label_port xn m5 -$edge 40.0 [expr {1.0 - $edge}] 41.6

# ---------------------------------------------------------------------------
# Bias: PMOS row on the vdd rail, m2 channel, NMOS row under the vss rail

set prow 61.0
mos MP1 p -22.5 $prow 5.0 0.5 8 down left
mos MP3 p -14.5 $prow 5.0 0.5 16 down left
mos MP2 p -0.18 $prow 5.0 0.5 8 down left
mos MET p 7.82 $prow 5.0 0.5 2 down left
mos MEA p 11.36 $prow 2.0 1.0 2 down left
mos MEB p 15.56 $prow 2.0 1.0 2 down left
rect nwell -22.7 59.55 9.89 66.3
rect nwell 11.16 59.55 18.61 63.3
tap n -22.5 59.8 9.69 60.25 1
tap n 11.39 59.8 18.4 60.25 1
rect m1 -22.5 58.04 9.69 60.3
rect m1 11.39 59.7 19.16 60.3

set nrow 77.3
mos MN0 n -14.0 $nrow 2.0 0.5 1 up left
mos MN1 n -11.0 $nrow 2.0 0.5 1 up left
mos MJ n -7.0 $nrow 4.0 0.18 8 down left
mos MLA n -1.5 $nrow 2.0 1.0 1 up left
mos MLB n 2.0 $nrow 2.0 1.0 1 up left
tap_ring p -15.6 75.4 6.2 83.6
tap p -15.6 83.15 6.2 83.6 1
rect m1 -14.0 83.0 6.2 83.6
foreach name {MN0 MN1 MLA MLB} {
    lassign $pin($name,S) x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 83.6
}
stack -4.0 83.0 -3.0 83.6 1 3
rect m3 -4.0 83.0 -3.0 86.5

# MJ is the low-Vt follower, so its channels are repainted as nfetlvt. Its
# drain (vdd) goes across in m2 to the vdd strap that rises in m4.
for {set i 0} {$i < 8} {incr i} {
    set x [expr {-7.0 + $sd + $i * 0.47}]
    rect nfetlvt $x $nrow [expr {$x + 0.18}] [expr {$nrow + 4.0}]
}
stack -6.6 82.0 -5.2 82.6 1 2
rect m2 -12.0 82.0 -5.2 82.6
stack -12.0 82.0 -10.0 82.6 2 4

# channel tracks; ibias and vbg run on to the left edge
set nets {pg vbr vbg et ed eo rs ibias sense vb}
foreach net $nets {
    set k [lsearch $nets $net]
    set track($net) [list [expr {67.8 + 0.8 * $k}] [expr {68.3 + 0.8 * $k}]]
    set x1 [expr {$net in {vbg ibias} ? -$edge : -38.0}]
    rect m2 $x1 [lindex $track($net) 0] 38.5 [lindex $track($net) 1]
}
foreach net {vbg ibias} {
    lassign $track($net) y1 y2
    label_port $net m2 -$edge $y1 [expr {1.0 - $edge}] $y2
}

foreach net {pg vbr et ed eo rs sense vb} {
    lassign $track($net) y1 y2
    label_net $net m2 -37.5 $y1 -36.5 $y2
}

# An m1 riser from y to the track of net, with its via
proc drop {net x1 x2 y} {
    global track
    lassign $track($net) y1 y2
    rect m1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
    stack $x1 $y1 $x2 $y2 1 2
}

# Pin pad of a gate, widened to take a riser
proc gate {name net} {
    global pin
    lassign $pin($name,G) x1 y1 x2 y2
    drop $net [expr {$x2 - 0.5}] $x2 [expr {($y1 + $y2) / 2.0}]
}

# from the PMOS row
drop pg -19.4 -18.9 67.0
drop vbr -11.4 -10.9 67.0
drop vbg 2.82 3.32 67.0
drop et 8.52 9.02 67.0
drop eo 12.56 13.06 64.0
drop ed 16.76 17.26 64.0
drop et 18.66 19.16 60.0
foreach {name net} {MP1 pg MP3 pg MP2 pg MET pg MEB sense} {
    gate $name $net
}

# from the NMOS row
drop ibias -13.6 -13.1 76.3
drop pg -10.6 -10.1 76.3
drop rs -5.36 -4.86 76.3
drop ed -0.5 0.0 76.3
drop eo 3.0 3.5 76.3
foreach {name net} {MN0 ibias MN1 ibias MJ eo MLA ed MLB ed} {
    gate $name $net
}

# replica lines: vbr and the rs force line to their tracks, the rs sense line
# to MEA's gate pad
lassign $track(vbr) y1 y2
rect m3 -0.5 11.5 0.5 $y2
stack -0.5 $y1 0.5 $y2 2 3
lassign $track(rs) y1 y2
rect m3 -5.3 11.5 -4.7 $y2
stack -5.3 $y1 -4.7 $y2 2 3
lassign $pin(MEA,G) x1 y1 x2 y2
rect m3 4.7 11.5 5.3 62.25
rect m3 4.7 61.75 $x2 62.25
stack [expr {$x2 - 0.55}] 61.75 $x2 62.25 1 3

# ---------------------------------------------------------------------------
# Power-down switches: four NMOS right of the NMOS row, in a tap ring that
# shares the row's right side. Each drain drops to its track and each gate to
# power_down, which runs from the left edge on m2 just above the vb track.

set track(power_down) {75.8 76.3}
foreach {name x w net} {MSG 9.4 0.42 vbg MSE 11.2 0.42 eo MSI 13.6 1.0 ibias MSB 15.8 0.42 vb} {
    mos $name n $x $nrow $w 0.15 1 up left
    lassign $pin($name,S) x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 83.6
    drop $net [expr {$x + 0.115}] [expr {$x + 0.615}] 76.3
    gate $name power_down
}
tap_ring p 5.75 75.4 17.45 83.6
tap p 5.75 83.15 17.45 83.6 1
rect m1 5.75 83.0 17.45 83.6
rect m2 [expr {1.0 - $edge}] 75.8 15.65 76.3

# ---------------------------------------------------------------------------
# Gate, sense and replica resistors above the capacitors, folded in straight
# strips joined end to end; `side` is -1 to the left of the axis, 1 to the right.

proc strips {name side x0 y pitch w l count first} {
    global pin
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$side * ($x0 + $i * $pitch)}]
        if {$side < 0} {set x [expr {$x - $w}]}
        res $name$i $x $y $w $l
    }
    set ends [list $first [expr {$first eq "T" ? "B" : "T"}]]
    for {set i 1} {$i < $count} {incr i} {
        set end [lindex $ends [expr {($i - 1) % 2}]]
        lassign $pin($name[expr {$i - 1}],$end) a1 b1 a2 b2
        lassign $pin($name$i,$end) c1 d1 c2 d2
        rect m1 [expr {min($a1, $c1)}] $b1 [expr {max($a2, $c2)}] $b2
    }
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {($y1 + $y2) / 2.0}] $x2]
}

foreach {side gate sense} {-1 A B 1 B A} {
    strips RG$gate $side 24.0 27.4 1.6 1.0 40.0 3 T
    strips RS$sense $side 30.5 27.4 1.3 0.5 33.335 3 T

    # gate resistor onto the top plate, sense resistor onto its Kelvin tap
    lassign $pin(RG${gate}0,B) x1 y1 x2 y2
    stack [expr {$x1 - 0.04}] $y1 [expr {$x2 + 0.04}] $y2 1 4
    rect m4 [expr {$x1 - 0.04}] 24.5 [expr {$x2 + 0.04}] $y2
    lassign $pin(RS${sense}0,B) x1 y1 x2 y2
    stack [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2 1 2

    lassign [centre $pin(RG${gate}2,T)] x1 y x2
    drop vb $x1 $x2 $y
    lassign [centre $pin(RS${sense}2,T)] x1 y x2
    drop sense $x1 $x2 $y
}

strips RVB -1 35.0 47.4 1.6 1.0 4.0 2 B
lassign [centre $pin(RVB0,T)] x1 y x2
drop vb $x1 $x2 $y
lassign [centre $pin(RVB1,T)] x1 y x2
drop vbr $x1 $x2 $y

# R0 mirrors R_VB; its lower end rises in m3 to the vss plate of the decoupling
res R0 35.0 53.4 4.0 14.0
lassign [centre $pin(R0,T)] x1 y x2
drop rs $x1 $x2 $y
lassign $pin(R0,B) x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 1 3
rect m3 35.5 $y1 36.5 86.5

# ---------------------------------------------------------------------------
# Decoupling and loop capacitors on one vss bottom plate

rect m3 -43.14 86.0 43.14 126.28
mim -43.0 86.14 40.0 40.0
mim -1.0 86.14 20.0 20.0
mim 21.0 86.14 10.0 10.0
mim 33.0 86.14 10.0 10.0
foreach {net x} {vb 8.0 sense 25.5 eo 37.5} {
    lassign $track($net) y1 y2
    rect m4 $x $y1 [expr {$x + 1.0}] 87.0
    stack $x $y1 [expr {$x + 1.0}] $y2 2 4
}
rect m4 -14.0 58.3 -10.0 87.0
stack -14.0 58.3 -10.0 59.1 1 4
label_port vdd m4 -30.0 124.9 -20.0 125.9

# ---------------------------------------------------------------------------
# Low-gain shunt: on each side a MIM under the x line, a short poly half, and
# one of two switches in series whose middle net swm is the axis of the shunt.
# swm and the gate net swg cross the cell in m5 above the loads. Neither carries
# differential signal. Side A (xp) is on the right and B (xn) on the left.

foreach {side s} {1 A -1 B} {
    set x [expr {$side < 0 ? -65.5 : 41.5}]
    mim $x 27.0 24.0 24.0
    stack [expr {$side * 52.0}] 40.0 [expr {$side * 62.0}] 41.6 4 5

    # poly half, its lower head on the bottom plate; three rows of contacts a head, because
    # one row put 19 ohm in series at each end on the RC netlist
    set rx [expr {$side < 0 ? -45.5 : 41.5}]
    res RH$s $rx 53.0 4.0 1.0 1.2
    lassign $pin(RH$s,B) x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 1 3
    rect m3 $x1 51.0 $x2 $y2

    # switch: drain bar below onto the poly half, source bar above
    set gside [expr {$side < 0 ? "left" : "right"}]
    mos MS$s n [expr {$side < 0 ? -47.73 : 47.0}] 55.3 10.0 0.15 1 up $gside
    lassign $pin(MS$s,D) x1 y1 x2 y2
    rect m1 [expr {$side * 45.4}] $y1 [expr {$side * 53.46}] $y2
    lassign $pin(MS$s,S) x1 y1 x2 y2
    rect m1 [expr {$side * 47.6}] $y1 [expr {$side * 49.6}] $y2
    rect m1 [expr {$side * 48.0}] 61.0 [expr {$side * 49.6}] $y2
    stack [expr {$side * 48.0}] 61.0 [expr {$side * 49.6}] 62.6 1 5
    lassign $pin(MS$s,G) x1 y1 x2 y2
    rect m1 [expr {$side * 47.9}] $y1 [expr {$side * 50.5}] $y2
    rect m1 [expr {$side * 50.0}] 58.0 [expr {$side * 50.5}] 64.2
    stack [expr {$side * 50.0}] 64.2 [expr {$side * 51.6}] 65.8 1 5

    # substrate tap above the switch, on the vss line of the channel hold
    set tx [expr {$side < 0 ? -49.5 : 46.5}]
    tap p $tx 67.4 [expr {$tx + 3.0}] 67.85 1
    stack [expr {$side * 46.6}] 67.4 [expr {$side * 47.6}] 68.2 1 3
    rect m3 [expr {$side * 46.6}] 67.4 [expr {$side * 47.6}] 87.0

    # channel hold: seven 28 um strips from the drain bar up to the vss plate
    strips RB$s $side 53.0 55.4 1.3 0.5 28.0 7 T
    lassign $pin(RB${s}0,B) x1 y1 x2 y2
    rect m1 $x1 54.04 $x2 $y2
    lassign $pin(RB${s}6,T) x1 y1 x2 y2
    stack [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2 1 3
    rect m3 $x1 $y1 $x2 87.0
    rect m3 [expr {$side * 43.0}] 86.2 [expr {$side < 0 ? $x1 : $x2}] 87.0

    label_net sh[string map {A p B n} $s] m3 [expr {$side < 0 ? -45.46 : 41.54}] 51.1 [expr {$side < 0 ? -41.54 : 45.46}] 51.4
    label_net sw[string map {A p B n} $s] m1 [expr {$side * 51.0}] 54.04 [expr {$side * 52.0}] 54.56
}
rect m5 -49.6 61.0 49.6 62.6
rect m5 -51.6 64.2 51.6 65.8
label_net swm m5 -1.0 61.0 1.0 62.6
label_net swg m5 -1.0 64.2 1.0 65.8

# gate resistor from the low_gain port, two 25 um strips at the left edge
strips RSG -1 63.7 55.4 1.3 0.5 25.0 2 T
lassign $pin(RSG1,B) x1 y1 x2 y2
stack [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2 1 2
rect m2 [expr {1.0 - $edge}] $y1 $x2 $y2
label_port low_gain m2 -$edge $y1 [expr {1.0 - $edge}] $y2
lassign $pin(RSG0,B) x1 y1 x2 y2
stack [expr {$x1 - 0.1}] $y1 [expr {$x2 + 0.1}] $y2 1 2
rect m2 $x1 $y1 $x2 58.5
rect m2 $x1 58.0 -50.0 58.5
stack -50.5 58.0 -50.0 58.5 1 2

# power-down input, at the left edge
label_port power_down m2 -$edge 75.8 [expr {1.0 - $edge}] 76.3

select top cell
save core
gds write core
quit -noprompt
