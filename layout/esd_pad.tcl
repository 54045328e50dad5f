# Layout of esd_pad, drawn flat on the sky130A grid (0.005 um); lengths in um

drc off
snap internal
cellname rename (UNNAMED) esd_pad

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

# Substrate or well tap strip, 0.45 um wide, with li, mcon and m1 over its contact
proc tap {type x1 y1 x2 y2} {
    if {$type eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
    rect li [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect mcon [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}]
    rect m1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
}

proc tap_ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.45}]
    tap $type $x1 [expr {$y2 - 0.45}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + 0.45}] $y2
    tap $type [expr {$x2 - 0.45}] $y1 $x2 $y2
}

# Diode of w x l with its contacts over the whole junction and a stack up to
# m5 on it, inside a tap ring 0.4 um off its edge
proc diode {type x y w l} {
    set x2 [expr {$x + $w}]
    set y2 [expr {$y + $l}]
    if {$type eq "n"} {
        rect ndiode $x $y $x2 $y2
        rect ndiodec [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        tap_ring p [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
    } else {
        rect nwell [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x2 + 1.1}] [expr {$y2 + 1.1}]
        rect pdiode $x $y $x2 $y2
        rect pdiodec [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        tap_ring n [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
    }
    rect li [expr {$x + 0.04}] [expr {$y + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    stack $x $y $x2 $y2 1 5
}

# ---------------------------------------------------------------------------
# Bond pad: the kit's bare pad opening (60 x 70 um) on m5 alone, 2.7 um of
# metal round the opening. Nothing is drawn under it, because a plate below
# would couple to m5 far more strongly than the substrate does.

set pw 65.4
set ph 75.4
rect m5 0 0 $pw $ph
rect glass 2.7 2.7 [expr {$pw - 2.7}] [expr {$ph - 2.7}]
label_port pad m5 25.0 30.0 40.4 45.4

# ESD diodes below the pad, 10 x 7 um each (70 um2, 34 um)
set dy -12.0
diode n 15.0 $dy 10.0 7.0
diode p 40.4 $dy 10.0 7.0
rect m5 15.0 $dy 25.0 0
rect m5 40.4 $dy 50.4 0

label_port vss m1 14.23 -12.77 25.77 -12.48
label_port vdd m1 39.63 -12.77 51.17 -12.48

select top cell
save esd_pad
gds write esd_pad
quit -noprompt
