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

# Contacts from metal level `from` up to `to` (0 li, 1 m1, 2 m2, 3 m3, 4 m4)
proc stack {x1 y1 x2 y2 from to} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon via via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts $level] [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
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

# Poly resistor body of w x l, upright, with contact heads; the m1 head pads
# land in pin(NAME,B) and pin(NAME,T)
proc res {name x y w l} {
    global pin
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    rect rmp $x $y $x2 $y2
    foreach {ya yb} [list [expr {$y - 0.6}] $y $y2 [expr {$y2 + 0.6}]] {
        rect poly $x $ya $x2 $yb
        rect pc [expr {$x + 0.1}] [expr {$ya + 0.1}] [expr {$x2 - 0.1}] [expr {$yb - 0.1}]
        rect li [expr {$x + 0.02}] [expr {$ya + 0.02}] [expr {$x2 - 0.02}] [expr {$yb - 0.02}]
        rect mcon [expr {$x + 0.1}] [expr {$ya + 0.1}] [expr {$x2 - 0.1}] [expr {$yb - 0.1}]
        rect m1 [expr {$x + 0.04}] [expr {$ya + 0.04}] [expr {$x2 - 0.04}] [expr {$yb - 0.04}]
    }
    set pin($name,B) [list [expr {$x + 0.04}] [expr {$y - 0.56}] [expr {$x2 - 0.04}] [expr {$y - 0.04}]]
    set pin($name,T) [list [expr {$x + 0.04}] [expr {$y2 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 + 0.56}]]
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
# Input pair: a cross-coupled quad of 30-finger groups, B A over A B. Drains
# meet on m3 bars in the channel between the rows. The lower groups send their
# sources across on m3 bands below the quad and their gates straight out on
# m4; the upper groups send their sources straight out on m3 and their gates
# across on m4 tracks above the quad.

set wf 1.75
set nf 30
set group [expr {($nf + 2) * 0.47 + $sd}]
set gap 1.9
set low -0.65
set top 3.85

pair M1A_low [expr {-$gap - $group}] $low $nf -1
pair M1B_low $gap $low $nf -1
pair M1B_high [expr {-$gap - $group}] $top $nf 1
pair M1A_high $gap $top $nf 1
set xl [expr {-$gap - $group}]
set xr [expr {$gap + $group}]

# Each drain column steps up to m3 at its via and crosses its inner bus there
# to a bar in the channel: m3 sits further above the bus than m2 and takes
# 0.6 fF a group off the drain-gate coupling.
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

# dp joins lower left to upper right in m3 at the axis, dn crosses under it in m2
rect m3 $xl 1.8 0.3 2.25
rect m3 -0.3 2.7 $xr 3.15
rect m3 -0.3 1.8 0.3 3.15
rect m3 0.8 1.8 $xr 2.25
rect m3 $xl 2.7 -0.8 3.15
stack 0.8 1.8 1.4 2.25 2 3
stack -1.4 2.7 -0.8 3.15 2 3
rect m2 0.8 1.8 1.4 3.15
rect m2 -1.4 2.7 1.4 3.15
label_port dp m3 -0.3 2.3 0.3 2.65
label_port dn m2 -0.5 2.75 0.5 3.1

# sources: an m2 bar over each outer bus, an m3 strap over it with vias all
# along. The lower groups' straps cross below the quad on two bands, near on
# their own half and far on the other, so that sp and sn see the same
# surroundings; at the axis sp steps down in m3 and sn crosses under it in m4.
set lb [expr {$low + 0.36}]
set ub [expr {$top + 1.39}]
rect m2 [expr {$xl + 0.015}] -5.1 [expr {-$gap - 0.015}] $lb
rect m2 [expr {$gap + 0.015}] -5.1 [expr {$xr - 0.015}] $lb
rect m2 [expr {$xl + 0.015}] $ub [expr {-$gap - 0.015}] 6.75
rect m2 [expr {$gap + 0.015}] $ub [expr {$xr - 0.015}] 6.75
rect m3 -17.0 -5.1 -0.5 -2.1
rect m3 -1.5 -8.5 -0.5 -2.1
rect m3 -1.5 -8.5 21.14 -5.5
rect m3 0.5 -5.1 17.0 -2.1
stack 0.5 -5.1 1.5 -2.1 3 4
rect m4 0.5 -8.5 1.5 -2.1
rect m4 -2.9 -8.5 1.5 -5.5
stack -2.9 -8.5 -1.9 -5.5 3 4
rect m3 -21.14 -8.5 -1.9 -5.5
rect m3 -21.14 $ub [expr {-$gap - 0.015}] 6.75
rect m3 [expr {$gap + 0.015}] $ub 21.14 6.75
rect m3 18.8 -8.5 21.14 6.75
rect m3 -21.14 -8.5 -18.8 6.75
for {set x -16.6} {$x < -2.6} {set x [expr {$x + 0.8}]} {
    stack $x -4.9 [expr {$x + 0.5}] -2.3 2 3
    stack [expr {-$x - 0.5}] -4.9 [expr {-$x}] -2.3 2 3
    stack $x [expr {$ub + 0.1}] [expr {$x + 0.5}] 6.55 2 3
    stack [expr {-$x - 0.5}] [expr {$ub + 0.1}] [expr {-$x}] 6.55 2 3
}
label_port sp m3 19.0 -2.0 20.6 1.0
label_port sn m3 -20.6 -2.0 -19.0 1.0

# gates: each frame rises to m4 through a stack as long and wide as the space
# allows, since a single cut per level is 11 ohm. The lower groups run
# straight out to their own capacitor. The upper ones use two tracks above the
# quad, near on one half and far on the other; at the axis ga steps up in m4
# and gb crosses under it in m3.
foreach {name side inner outer} {M1A_low -1 GR GL M1B_low 1 GL GR} {
    lassign $pin($name,$inner) x1 y1 x2 y2
    if {$side < 0} {set x2 -0.4} else {set x1 0.4}
    stack $x1 -1.0 $x2 1.45 1 4
    lassign $pin($name,$outer) x1 y1 x2 y2
    if {$side < 0} {set x1 [expr {$x1 - 0.22}]} else {set x2 [expr {$x2 + 0.22}]}
    stack $x1 -1.0 $x2 1.45 1 4
    if {$side < 0} {
        rect m4 -21.6 -1.0 [lindex $pin($name,GR) 2] -0.3
    } else {
        rect m4 [lindex $pin($name,GL) 0] -1.0 21.6 -0.3
    }
}
foreach {name outer} {M1A_high GR M1B_high GL} {
    foreach end {GL GR} {
        lassign $pin($name,$end) x1 b1 x2 b2
        rect m1 $x1 $b2 $x2 10.3
        if {$end eq $outer && $x1 < 0} {set x1 [expr {$x1 - 0.22}]}
        if {$end eq $outer && $x1 > 0} {set x2 [expr {$x2 + 0.22}]}
        stack $x1 9.0 $x2 10.3 1 4
    }
}
rect m4 -21.6 7.1 0.0 8.6
rect m4 -0.6 7.1 0.0 10.3
rect m4 -0.6 9.0 [lindex $pin(M1A_high,GR) 2] 10.3
rect m4 [lindex $pin(M1B_high,GL) 0] 9.0 -1.15 10.3
rect m3 -1.65 7.4 -1.15 10.3
rect m3 -1.65 7.4 2.6 8.3
stack 2.0 7.4 2.6 8.3 3 4
rect m4 2.0 7.1 21.6 8.6
label_net ga m4 -21.0 -0.9 -20.0 -0.4
label_net gb m4 20.0 -0.9 21.0 -0.4

# replica finger in the middle of the upper row, drain tied to its gate in li
mos MR n -0.38 $top $wf 0.18 1 up left 0 0
rect li 0.14 [expr {$top + 1.6}] 0.31 [expr {$top + 1.92}]
rect m1 -0.35 [expr {$top + 1.6}] -0.12 8.0
rect m1 0.12 [expr {$top + 1.6}] 0.35 8.0
stack -0.5 7.6 -0.12 7.98 1 2
stack 0.12 7.6 0.5 7.98 1 2

# guard ring, strapped in m1 all round
tap_ring p -18.9 -9.4 18.9 11.05 1

# cross-coupling capacitors, bottom plate on the source
mim -66.14 -19.86 45 45
mim 21.14 -19.86 45 45

# ---------------------------------------------------------------------------
# Loads: two 4 um strips each, A B B A between dummies tied to vdd

set base 14.0
for {set i 0} {$i < 6} {incr i} {
    res RL$i [expr {-14.5 + 5.0 * $i}] $base 4.0 44.0
}
rect m1 -15.5 58.04 15.5 59.3
rect m1 -15.5 13.44 -14.46 59.3
rect m1 14.46 13.44 15.5 59.3
rect m1 -15.5 13.44 -10.54 13.96
rect m1 10.54 13.44 15.5 13.96
foreach i {1 4} {
    lassign $pin(RL$i,B) x1 y1 x2 y2
    rect m1 $x1 12.2 $x2 $y2
    stack $x1 12.2 $x2 12.8 1 2
}
foreach i {2 3} {
    lassign $pin(RL$i,B) x1 y1 x2 y2
    rect m1 $x1 11.4 $x2 $y2
    stack $x1 11.4 $x2 12.0 1 2
}
label_port xp m2 -9.5 12.2 9.5 12.8
label_port xn m2 -9.5 11.4 9.5 12.0

# guard ring to vss, which rises in m3 to the bias block and the decoupling
stack -4.0 10.55 -3.0 11.05 0 3
rect m3 -4.0 10.55 -3.0 86.5

# replica source (rs) and drain (vbr) rise in m3 beside the vss strap
rect m2 -0.5 7.6 -0.12 11.25
rect m2 -1.6 10.75 -0.12 11.25
stack -1.6 10.75 -1.0 11.25 2 3
rect m2 0.12 7.6 0.5 11.25
rect m2 0.12 10.75 1.6 11.25
stack 1.0 10.75 1.6 11.25 2 3

# ---------------------------------------------------------------------------
# Bias: PMOS row on the vdd rail, m2 channel, NMOS row under the vss rail

set prow 61.0
mos MP1 p -17.0 $prow 5.0 0.5 8 down left
mos MP3 p -9.0 $prow 5.0 0.5 8 down left
mos MP2 p -1.0 $prow 5.0 0.5 8 down left
mos MET p 7.0 $prow 5.0 0.5 2 down left
mos MEA p 10.8 $prow 2.0 1.0 2 down left
mos MEB p 15.0 $prow 2.0 1.0 2 down left
rect nwell -17.2 59.55 9.07 66.3
rect nwell 10.6 59.55 18.05 63.3
tap n -17.0 59.8 8.87 60.25 1
tap n 10.83 59.8 17.84 60.25 1
rect m1 -17.0 58.04 8.87 60.3
label_port vdd m1 -15.5 58.2 -14.6 59.2
rect m1 10.83 59.7 18.6 60.3

set nrow 77.3
mos MN0 n -14.0 $nrow 2.0 0.5 1 up left
mos MN1 n -11.0 $nrow 2.0 0.5 1 up left
mos MJ n -7.0 $nrow 4.0 0.18 4 down left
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
label_port vss m3 -4.0 30.0 -3.0 31.0

# MJ is the low-Vt follower, so its channels are repainted as nfetlvt. Its
# drain (vdd) goes across in m2 to the vdd strap that rises in m4.
for {set i 0} {$i < 4} {incr i} {
    set x [expr {-7.0 + $sd + $i * 0.47}]
    rect nfetlvt $x $nrow [expr {$x + 0.18}] [expr {$nrow + 4.0}]
}
stack -6.6 82.0 -5.2 82.6 1 2
rect m2 -12.0 82.0 -5.2 82.6
stack -12.0 82.0 -10.0 82.6 2 4

# channel tracks
set nets {pg vbr vbg et ed eo rs ibias sense vb}
foreach net $nets {
    set k [lsearch $nets $net]
    set track($net) [list [expr {67.8 + 0.8 * $k}] [expr {68.3 + 0.8 * $k}]]
    rect m2 -38.0 [lindex $track($net) 0] 38.5 [lindex $track($net) 1]
}
foreach net {vbg ibias} {
    lassign $track($net) y1 y2
    label_port $net m2 -37.5 $y1 -36.5 $y2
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
drop pg -13.9 -13.4 67.0
drop vbr -5.9 -5.4 67.0
drop vbg 2.0 2.5 67.0
drop et 7.7 8.2 67.0
drop eo 12.0 12.5 64.0
drop ed 16.2 16.7 64.0
drop et 18.1 18.6 60.0
foreach {name net} {MP1 pg MP3 pg MP2 pg MET pg MEA rs MEB sense} {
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

# replica lines
lassign $track(vbr) y1 y2
rect m3 1.0 10.75 1.6 $y2
stack 1.0 $y1 1.6 $y2 2 3
lassign $track(rs) y1 y2
rect m3 -1.6 10.75 -1.0 $y2
stack -1.6 $y1 -1.0 $y2 2 3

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

    # gate resistor onto the top plate, sense resistor onto the bottom plate
    lassign $pin(RG${gate}0,B) x1 y1 x2 y2
    stack [expr {$x1 - 0.04}] $y1 [expr {$x2 + 0.04}] $y2 1 4
    rect m4 [expr {$x1 - 0.04}] 24.5 [expr {$x2 + 0.04}] $y2
    lassign $pin(RS${sense}0,B) x1 y1 x2 y2
    stack [expr {$x1 - 0.04}] $y1 [expr {$x2 + 0.04}] $y2 1 3
    rect m3 [expr {$x1 - 0.04}] 25.0 [expr {$x2 + 0.04}] $y2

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
res R0 35.0 53.4 2.0 14.0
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
rect m4 -12.0 58.3 -10.0 87.0
stack -12.0 58.3 -10.0 59.1 1 4

select top cell
save core
gds write core
quit -noprompt
