# Layout of buffer, drawn flat on the sky130A grid (0.005 um); lengths in um

drc off
snap internal
cellname rename (UNNAMED) buffer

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
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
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

# inner nets are labelled too, so that benches and the well generator find them
proc label_net {name layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
}

# Resistor strips of w x l from x to the right at `pitch`, joined end to end;
# `first` is the end where the first two meet, and the free ends are those of
# the first and last strip
proc strips {name x y pitch w l count first {head 0.6}} {
    global pin
    for {set i 0} {$i < $count} {incr i} {
        res $name$i [expr {$x + $i * $pitch}] $y $w $l $head
    }
    set ends [list $first [expr {$first eq "T" ? "B" : "T"}]]
    for {set i 1} {$i < $count} {incr i} {
        set end [lindex $ends [expr {($i - 1) % 2}]]
        lassign $pin($name[expr {$i - 1}],$end) a1 b1 a2 b2
        lassign $pin($name$i,$end) c1 d1 c2 d2
        rect m1 $a1 $b1 $c2 $b2
    }
}

# Follower fingers, W = 4 um and L = 0.15 um, low Vt, with no dummies. Sources
# are the even columns and step up to m2 at the top end, drains at the bottom
# end. Both gate straps carry an m1 bus contacted at every finger, and m1
# frames at both ends join them. Inside the p-tap ring of its own well.
set sd 0.29
proc follower {name x0 y0 nf} {
    global sd pin
    set l 0.15
    set w 4.0
    set pitch [expr {$l + $sd}]
    set x1 [expr {$x0 + $nf * $pitch + $sd}]
    set y1 [expr {$y0 + $w}]
    rect ndiff $x0 $y0 $x1 $y1
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * $pitch}]
        rect poly $gx [expr {$y0 - 0.49}] [expr {$gx + $l}] [expr {$y1 + 0.49}]
        rect nfetlvt $gx $y0 [expr {$gx + $l}] $y1
    }

    # gate straps and buses
    set fl [expr {$x0 - 1.25}]
    set fr [expr {$x1 + 1.25}]
    foreach {ys1 ys2} [list [expr {$y0 - 0.49}] [expr {$y0 - 0.16}] [expr {$y1 + 0.16}] [expr {$y1 + 0.49}]] {
        rect poly [expr {$x0 + 0.1}] $ys1 [expr {$x1 - 0.1}] $ys2
        rect pc [expr {$x0 + 0.15}] [expr {$ys1 + 0.08}] [expr {$x1 - 0.15}] [expr {$ys2 - 0.08}]
        rect li [expr {$x0 + 0.07}] $ys1 [expr {$x1 - 0.07}] $ys2
        rect mcon [expr {$x0 + 0.15}] [expr {$ys1 + 0.08}] [expr {$x1 - 0.15}] [expr {$ys2 - 0.08}]
        rect m1 $fl $ys1 $fr $ys2
    }
    set pin($name,GL) [list $fl [expr {$y0 - 0.49}] [expr {$fl + 0.9}] [expr {$y1 + 0.49}]]
    set pin($name,GR) [list [expr {$fr - 0.9}] [expr {$y0 - 0.49}] $fr [expr {$y1 + 0.49}]]
    rect m1 {*}$pin($name,GL)
    rect m1 {*}$pin($name,GR)

    # contact columns
    for {set c 0} {$c <= $nf} {incr c} {
        set cx [expr {$x0 + $c * $pitch + 0.06}]
        rect ndc $cx [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
        rect li $cx [expr {$y0 + 0.02}] [expr {$cx + 0.17}] [expr {$y1 - 0.02}]
        rect mcon $cx [expr {$y0 + 0.1}] [expr {$cx + 0.17}] [expr {$y1 - 0.1}]
        set mx1 [expr {$cx - 0.045}]
        set mx2 [expr {$cx + 0.215}]
        rect m1 $mx1 [expr {$y0 + 0.04}] $mx2 [expr {$y1 - 0.04}]
        set vy [expr {$c % 2 ? $y0 + 0.07 : $y1 - 0.33}]
        rect via $mx1 $vy $mx2 [expr {$vy + 0.26}]
        rect m2 $mx1 [expr {$vy - 0.03}] $mx2 [expr {$vy + 0.29}]
    }

    # body ring
    tap_ring p [expr {$x0 - 2.3}] [expr {$y0 - 1.65}] [expr {$x1 + 2.3}] [expr {$y1 + 1.65}] 1
    stack [expr {$x0 - 2.3}] [expr {$y1 + 1.2}] [expr {$x1 + 2.3}] [expr {$y1 + 1.65}] 1 2
    set pin($name,x) [list $x0 $x1]
    set pin($name,S) [list [expr {$x0 - 2.3}] [expr {$y1 - 0.36}] [expr {$x1 + 2.3}] [expr {$y1 + 1.65}]]
    rect m2 {*}$pin($name,S)
}

# ---------------------------------------------------------------------------
# Wells: one deep n-well under three isolated p-wells, B, replica and A, in an
# n-well frame tied to vdd; a p-tap guard ring on vss round it all

set nf 30
set length [expr {$nf * 0.44 + $sd}]
set y0 58.5
set y1 [expr {$y0 + 4.0}]
set wy0 [expr {$y0 - 2.05}]
set wy1 [expr {$y1 + 2.05}]
set xa0 7.765
set xa1 [expr {$xa0 + $length}]
set outer 25.955

rect nwell -$outer [expr {$wy0 - 2.0}] $outer [expr {$wy1 + 2.0}]
rect dnwell [expr {0.5 - $outer}] [expr {$wy0 - 1.5}] [expr {$outer - 0.5}] [expr {$wy1 + 1.5}]
# layout/wells.py finds each p-well's net by a point inside it, kept as a cell
# property: a label on the well would move the net's port onto the well.
set wells {}
foreach {x1 x2 net} [list -23.955 -5.065 outn -3.065 3.065 fr 5.065 23.955 outp] {
    rect pwell $x1 $wy0 $x2 $wy1
    lappend wells $net [expr {($x1 + $x2) / 2.0}] [expr {($wy0 + $wy1) / 2.0}]
}
property well_nets $wells
tap_ring n -25.18 [expr {$wy0 - 1.225}] 25.18 [expr {$wy1 + 1.225}] 1
foreach x {-4.29 3.84} {
    tap n $x [expr {$wy0 - 1.225}] [expr {$x + 0.45}] [expr {$wy1 + 1.225}] 1
}
tap_ring p -27.405 [expr {$wy0 - 3.45}] 27.405 [expr {$wy1 + 3.45}] 1

# ---------------------------------------------------------------------------
# Followers A (right) and B (left) and the replica on the axis

follower MFA $xa0 $y0 $nf
follower MFB [expr {-$xa1}] $y0 $nf
follower MFR -0.365 $y0 1

# vdd: drains straight down on m2 to a rail over the frame's lower side
set rail [expr {$wy0 - 2.0}]
rect m2 [expr {0.5 - $outer}] $rail [expr {$outer - 0.5}] $wy0
foreach side {-1 1} {
    set a [expr {$side * ($xa0 + 0.015)}]
    set b [expr {$side * ($xa1 - 0.015)}]
    rect m2 $a $rail $b [expr {$y0 + 0.36}]
    stack $a [expr {$wy0 - 1.225}] $b [expr {$wy0 - 0.775}] 1 2
}

# Gates: each frame rises to m4 and one plate joins both over the device,
# running straight down onto the coupling capacitor's top plate
foreach {name net} {MFA ga MFB gb} {
    foreach end {GL GR} {
        lassign $pin($name,$end) x1 b1 x2 b2
        stack $x1 [expr {$y0 + 0.6}] $x2 [expr {$y1 - 0.6}] 1 4
    }
    set x1 [lindex $pin($name,GL) 0]
    set x2 [lindex $pin($name,GR) 2]
    rect m4 $x1 51.0 $x2 [expr {$y1 - 0.6}]
    label_net $net m4 [expr {($x1 + $x2) / 2.0 - 0.5}] 52.0 [expr {($x1 + $x2) / 2.0 + 0.5}] 52.5
}

# Replica: gate frames and drain join below the device, where vbg arrives
# in m3 on the axis; its source bar (fr) leaves in m4
foreach end {GL GR} {
    lassign $pin(MFR,$end) x1 b1 x2 b2
    rect m1 $x1 [expr {$y0 - 1.1}] $x2 $b2
    stack $x1 [expr {$y0 - 1.1}] $x2 [expr {$y0 - 0.6}] 1 2
}
rect m2 [lindex $pin(MFR,GL) 0] [expr {$y0 - 1.1}] [lindex $pin(MFR,GR) 2] [expr {$y0 - 0.6}]
rect m2 -0.35 [expr {$y0 - 1.1}] 0.35 [expr {$y0 + 0.36}]
stack -1.2 [expr {$y0 - 1.1}] -0.2 [expr {$y0 - 0.6}] 2 3
rect m3 -1.2 -1.5 -0.2 [expr {$y0 - 0.6}]
stack -0.5 [expr {$y1 + 0.1}] 0.5 [expr {$y1 + 1.6}] 2 4
rect m4 -0.5 0.64 0.5 [expr {$y1 + 1.6}]
label_net fr m4 -0.5 40.0 0.5 40.5

# Outputs: the source bar steps up to a wide m3 strap that runs to the top
# edge and across to the sink
set top 70.5
foreach side {-1 1} {
    set a [expr {$side * 10.0}]
    set b [expr {$side * 19.0}]
    stack $a [expr {$y1 + 0.1}] $b [expr {$y1 + 1.6}] 2 3
    rect m3 $a [expr {$y1 + 0.1}] $b $top
    rect m3 [expr {$side * 19.0}] 68.3 [expr {$side * 32.8}] $top
}

# ---------------------------------------------------------------------------
# Coupling capacitors under the followers, bottom plate on x, top plate on
# the gate; x leaves to the side edge on m3
set edge 46.0
mim 3.51 29.5 22.0 22.0
mim -25.51 29.5 22.0 22.0
foreach side {-1 1} {
    rect m3 [expr {$side * 25.5}] 39.5 [expr {$side * $edge}] 41.5
}

# ---------------------------------------------------------------------------
# Sinks: one 4 um x 33 um strip a side beside the wells, the output strap on
# its top head and a wide m1 plate from its bottom head to the vss rail. Heads
# of three contact rows, because one row put about 20 ohm in series.

foreach {side name} {1 RKA -1 RKB} {
    set x [expr {$side > 0 ? 28.8 : -32.8}]
    res $name $x 34.9 4.0 33.0 1.2
    lassign $pin($name,T) x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 1 3
    lassign $pin($name,B) x1 y1 x2 y2
    rect m1 [expr {$side * 26.955}] -1.5 [expr {$side > 0 ? $x2 : $x1}] $y2
}

# Gate bias resistors, four 1 um x 40 um strips a side in the outer columns;
# the inner end on the top plate through an m4 tab, the outer end on vbgf
set track [list 24.4 25.0]
foreach {side name} {1 RBA -1 RBB} {
    set x [expr {$side > 0 ? 39.0 : -44.8}]
    strips $name $x 28.0 1.6 1.0 40.0 4 T
    set gate [expr {$side > 0 ? 0 : 3}]
    set bias [expr {3 - $gate}]
    lassign $pin($name$gate,B) x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 1 4
    rect m4 $x1 $y1 $x2 30.8
    rect m4 [expr {$side * 25.0}] 29.8 [expr {$side > 0 ? $x2 : $x1}] 30.8
    lassign $pin($name$bias,B) x1 y1 x2 y2
    stack $x1 $y1 $x2 $y2 1 2
    rect m2 $x1 [lindex $track 0] $x2 $y2
}
rect m2 -44.76 {*}[lindex $track 0] 44.76 [lindex $track 1]
label_net vbgf m2 -20.0 24.5 -19.5 24.9

# ---------------------------------------------------------------------------
# Bias row: RFR, RVG and CVBG below the capacitors

strips RFR -19.4 1.8 1.6 1.0 25.0 10 T 1.2
strips RVG -1.2 1.2 1.6 1.0 20.0 2 B
mim 4.5 0.14 20.0 20.0

# RFR: fr at the inner end, vss at the outer
lassign $pin(RFR9,B) x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 1 4
rect m4 $x1 $y1 0.5 $y2
lassign $pin(RFR0,B) x1 y1 x2 y2
rect m1 $x1 -1.5 $x2 $y2

# RVG: vbg at the left strip, vbgf at the right
lassign $pin(RVG0,T) x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 1 3
lassign $pin(RVG1,T) x1 y1 x2 y2
stack $x1 $y1 $x2 $y2 1 2
rect m2 $x1 $y1 $x2 [lindex $track 1]

# CVBG: top plate to the vbgf track, bottom plate to the vss rail
rect m4 13.5 19.0 15.5 [lindex $track 1]
stack 13.5 [lindex $track 0] 15.5 [lindex $track 1] 2 4
rect m3 10.0 -1.5 12.0 0.0
stack 10.0 -1.5 12.0 -0.7 1 3

# vss: rail along the bottom edge and a riser each side to the guard ring
rect m1 -32.76 -1.5 32.76 0.1
foreach side {-1 1} {
    rect m1 [expr {$side * 26.955}] -1.5 [expr {$side * 27.955}] [expr {$wy0 - 2.0}]
}

# vdd: m5 from the rail down the axis to the bottom edge, so that it passes
# both coupling capacitors alike. The stacks sit off the axis, clear of vbg.
foreach x {-4.9 3.3} {
    stack $x [expr {$rail + 0.2}] [expr {$x + 1.6}] [expr {$wy0 - 0.2}] 2 5
}
rect m5 -4.9 [expr {$rail + 0.2}] 4.9 [expr {$wy0 - 0.2}]
rect m5 -0.8 -1.5 0.8 [expr {$wy0 - 0.2}]

# ---------------------------------------------------------------------------
# Ports

label_port xp m3 [expr {$edge - 0.5}] 39.5 $edge 41.5
label_port xn m3 -$edge 39.5 [expr {0.5 - $edge}] 41.5
label_port outp m3 10.0 [expr {$top - 0.5}] 19.0 $top
label_port outn m3 -19.0 [expr {$top - 0.5}] -10.0 $top
label_port vbg m3 -1.2 -1.5 -0.2 -1.0
label_port vdd m5 -0.8 -1.5 0.8 -0.9
label_port vss m1 1.2 -1.5 2.4 -0.7

select top cell
save buffer
gds write buffer
quit -noprompt
