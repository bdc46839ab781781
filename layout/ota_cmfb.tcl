# ALMA-TIA core layout: the OTA and its CMFB amplifier side by side under ota_cmfb

set out build/layout
file mkdir $out

# Drawing helpers. Coordinates are in um and may be expressions such as
# $yc+0.4, evaluated and snapped to the 5 nm grid.
proc um {value} {expr "round(($value) * 200) / 200.0"}

proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list [um $x1] [um $x2]]] xa xb
    lassign [lsort -real [list [um $y1] [um $y2]]] ya yb
    box values $xa $ya $xb $yb
    paint $layer
}

proc strap {x1 y1 x2 y2} {rect metal3 $x1 $y1 $x2 $y2}
proc trunk {x1 y1 x2 y2} {rect metal4 $x1 $y1 $x2 $y2}

# Cuts from metal$lo up to metal$hi, each metal grown 50 nm for the via
# endcaps. Metal6 is TopMetal1, so via5 is TopVia1.
proc via {lo hi x1 y1 x2 y2} {
    lassign [list [um $x1] [um $y1] [um $x2] [um $y2]] x1 y1 x2 y2
    for {set k $lo} {$k <= $hi} {incr k} {
        rect metal$k $x1-0.05 $y1-0.05 $x2+0.05 $y2+0.05
    }
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k $x1 $y1 $x2 $y2
    }
}

proc tag {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

# 1 um tap strips: n for a well tie, p for a substrate tie
proc tap {kind x1 y1 x2 y2} {
    lassign [lsort -real [list [um $x1] [um $x2]]] x1 x2
    lassign [lsort -real [list [um $y1] [um $y2]]] y1 y2
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc $x1+0.12 $y1+0.12 $x2-0.12 $y2-0.12
}

proc ring {kind x1 y1 x2 y2} {
    lassign [lsort -real [list [um $x1] [um $x2]]] x1 x2
    lassign [lsort -real [list [um $y1] [um $y2]]] y1 y2
    tap $kind $x1 $y1 $x2 $y1+1
    tap $kind $x1 $y2-1 $x2 $y2
    tap $kind $x1 $y1 $x1+1 $y2
    tap $kind $x2-1 $y1 $x2 $y2
}

# Generated devices, one cell for each size. gencell_makecell leaves the box
# in the new cell, so the edit cell is loaded again before anything is placed.
proc device {gencell args} {
    global devices
    set key [list $gencell {*}$args]
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sg13g2::$gencell {*}$args]
        load $::cell
    }
    return $devices($key)
}

proc place {name x y {flip 0}} {
    box values 0 0 0 0
    getcell $name {*}[expr {$flip ? "h" : ""}] child 0 0 parent [um $x] [um $y]
}

# One MOS unit centred on (x, y), returned with its stripe and rail
# positions. The contacts carry 80% via cover so that the Metal2 stripes
# clear the gate rails, and stripe i is a drain when i is even before a flip.
proc mos {type w l nf x y {flip 0}} {
    lassign [list [um $x] [um $y]] x y
    place [device sg13_lv_$type w $w l $l nf $nf conn_gates 1 viasrc 80 viadrn 80] $x $y $flip
    set pitch [expr {$l + 0.38}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set stripe [expr {$x + ($i - $nf / 2.0) * $pitch}]
        if {($flip ? $nf - $i : $i) % 2 == 0} {lappend drains $stripe} else {lappend sources $stripe}
    }
    dict create d $drains s $sources y $y h [expr {0.4 * $w - 0.25}] \
        x1 [expr {$x - $nf * $pitch / 2.0}] x2 [expr {$x + $nf * $pitch / 2.0}] \
        rail [expr {$w / 2.0 + 0.22}]
}

# via2 columns on the drain (d) or source (s) stripes of a unit, from y1 to
# y2 above its centre and clipped to the stripe
proc contact {unit which y1 y2} {
    dict with unit {
        set lo [expr {$y + max($y1, -$h)}]
        set hi [expr {$y + min($y2, $h)}]
        foreach x [set $which] {via 2 3 $x-0.1 $lo $x+0.1 $hi}
    }
}

# via2 along the top (1) or bottom (-1) gate rail of a unit
proc gate {unit side} {
    dict with unit {
        set yr [expr {$y + $side * $rail}]
        via 2 3 $x1+0.1 $yr-0.1 $x2-0.1 $yr+0.1
    }
}

# run a script for the left (side -1) and right (side 1) halves
proc mirror {script} {
    foreach side {-1 1} {
        uplevel 1 [list set side $side]
        uplevel 1 $script
    }
}

#-----------------------------------------------------------------------
# OTA
#-----------------------------------------------------------------------
# Mirrored about x = 0. From the top: the vdd rail, M7 and M5 in the vdd
# well, the input pair and clamps in the tail well, the NMOS rows (M6, M3,
# M4), the vss rail, and Rc and Cc.

set cell ota
load ota

# vdd well: three rows of M7P | M5 | M7N
foreach yc {104 92.5 81} {
    set m7p [mos pmos 10.02 0.5 32 -16.70 $yc]
    set m5 [mos pmos 10 0.5 3 0 $yc]
    set m7n [mos pmos 10.02 0.5 32 16.70 $yc 1]
    foreach unit [list $m7p $m5 $m7n] {
        contact $unit s -3.6 -0.4
        contact $unit d 0.4 3.6
        gate $unit 1
    }
    strap -30.88 $yc-3.7 30.88 $yc-0.3
    strap -1.42 $yc+0.3 1.42 $yc+3.7
    strap -30.88 $yc+5.0 30.88 $yc+5.46
    via 3 4 -0.65 $yc+0.4 0.65 $yc+3.6
    mirror {
        strap $side*30.88 $yc+0.3 $side*2.52 $yc+3.7
        via 3 4 $side*28-1.4 $yc+0.4 $side*28+1.4 $yc+3.6
        via 3 4 $side*20.83-0.4 $yc+5.08 $side*20.83+0.4 $yc+5.38
        foreach x {7.5 15.5} {via 3 4 $side*$x-1.4 $yc-3.6 $side*$x+1.4 $yc-0.4}
    }
}
rect nwell -33.5 73.1 33.5 112
ring n -33 73.6 33 111.5
via 1 3 -32.5 110.72 32.5 111.28

# vdd rail and trunks
rect metal3 -35 110.5 35 117
mirror {
    foreach x {7.5 15.5} {
        trunk $side*$x-1.5 76 $side*$x+1.5 117
        via 3 4 $side*$x-1.4 112 $side*$x+1.4 116.5
    }
}

# Tail well: the input pair ABBA over two rows (a is M1, b is M2), a dummy
# at each row end and the clamps outside, MC1 (a) and MC2 (b) crossed.
foreach {yc order clamps} {63.5 {a b b a} {a b} 52 {b a a b} {b a}} {
    foreach x {-11.19 -3.73 3.73 11.19} kind $order {
        set unit [mos pmos 9.64 0.5 7 $x $yc [expr {$x > 0}]]
        contact $unit s -3.4 -1.6
        if {$kind eq "a"} {
            contact $unit d -1.0 1.0
            gate $unit 1
        } else {
            contact $unit d 1.6 3.4
            gate $unit -1
        }
    }
    strap -23.1 $yc-3.4 23.1 $yc-1.6
    strap -23.1 $yc-1.0 23.1 $yc+1.0
    strap -23.1 $yc+1.6 23.1 $yc+3.4
    strap -14.37 $yc+4.85 14.37 $yc+5.23
    strap -14.37 $yc-5.23 14.37 $yc-4.85
    via 3 4 -9.4 $yc+4.9 -8.6 $yc+5.18
    via 3 4 8.6 $yc-5.18 9.4 $yc-4.9
    via 3 4 -0.65 $yc-3.3 0.65 $yc-1.7
    via 3 4 -2.3 $yc-0.9 -1.7 $yc+0.9
    via 3 4 1.7 $yc+1.7 2.3 $yc+3.3

    mirror {
        set x [expr {$side * 16.45}]
        set dummy [mos pmos 9.64 0.5 2 $x $yc]
        contact $dummy s -3.4 -1.6
        contact $dummy d -3.4 -1.6
        gate $dummy 1
        strap $x-0.98 $yc+4.85 $x+0.98 $yc+5.23
        via 3 4 $x-0.25 $yc+4.9 $x+0.25 $yc+5.18
        via 3 4 $x-0.25 $yc-3.3 $x+0.25 $yc-1.7
        trunk $x-0.3 $yc-3.35 $x+0.3 $yc+5.23

        set x [expr {$side * 20.83}]
        set clamp [mos pmos 9 0.5 5 $x $yc [expr {$side > 0}]]
        contact $clamp s -3.4 -1.6
        if {[lindex $clamps [expr {$side > 0}]] eq "a"} {
            contact $clamp d -1.0 1.0
        } else {
            contact $clamp d 1.6 3.4
        }
        gate $clamp 1
        strap $x-2.3 $yc+4.52 $x+2.3 $yc+4.92
        via 3 4 $x-0.4 $yc+4.57 $x+0.4 $yc+4.87
    }
}
rect nwell -25.5 44.5 25.5 71
ring n -25 45 25 70.5
via 1 4 -0.6 69.62 0.6 70.38
via 1 4 -0.6 45.12 0.6 45.88

# inp, inn, tail and pbias trunks
trunk -9.5 56.8 -8.5 68.73
trunk 8.5 46.77 9.5 58.6
trunk -0.75 45 0.75 107.7
mirror {trunk $side*20.83-0.5 56.5 $side*20.83+0.5 109.46}

# NMOS rows: M6P | M3 M4 | M6N, then M6P | M3C M4C | M6N
foreach {yc w} {36.5 3.6 25 5.4} {
    set m6p [mos nmos 9.64 0.3 32 -14.21 $yc]
    set m6n [mos nmos 9.64 0.3 32 14.21 $yc 1]
    set m3 [mos nmos $w 1 1 -1.34 $yc]
    set m4 [mos nmos $w 1 1 1.34 $yc 1]
    foreach unit [list $m6p $m6n $m3 $m4] {
        contact $unit s -3.2 -0.4
        contact $unit d 0.4 3.2
        gate $unit 1
    }
    strap -25.1 $yc-3.3 25.1 $yc-0.3
    set top [expr {$yc + 0.4 * $w - 0.35}]
    set rail [expr {$yc + $w / 2.0 + 0.22}]
    mirror {
        strap $side*29.5 $yc+0.3 $side*3.28 $yc+3.3
        strap $side*2.45 $yc+0.3 $side*1.55 $top
        strap $side*25.2 $yc+4.85 $side*1.55 $yc+5.23
        via 3 4 $side*28-1.4 $yc+0.4 $side*28+1.4 $yc+3.2
        via 3 4 $side*2-0.3 $yc+0.4 $side*2+0.3 $top-0.1
        via 3 4 $side*2-0.3 $yc+4.9 $side*2+0.3 $yc+5.18
        foreach x {10.5 20.5} {via 3 4 $side*$x-1.4 $yc-3.2 $side*$x+1.4 $yc-0.4}
    }

    # nbias (first row) or cmc (second row) across the M3 and M4 gates
    strap -2.03 $rail-0.19 2.03 $rail+0.19
    via 3 4 -0.3 $rail-0.14 0.3 $rail+0.14
    trunk -0.4 $rail-0.35 0.4 $rail+0.35
}
ring p -27 18 27 43.5
via 1 3 -26.5 18.12 26.5 18.88

# vss rail and trunks
rect metal3 -35 12 35 19
mirror {
    foreach x {10.5 20.5} {
        trunk $side*$x-1.5 12 $side*$x+1.5 36.2
        via 3 4 $side*$x-1.4 12.5 $side*$x+1.4 17.5
    }
}

# Rc and Cc
mirror {
    place [device rppd w 4.14 l 0.5 guard 0 bar 0] $side*3.5 6
    place [device cap_cmim w 20.82 l 20.82] $side*18 0
    set x [expr {$side * 2}]
    trunk $x-0.4 6.3 $x+0.4 66.9
    via 2 4 $x-0.3 6.39 $x+0.3 6.59

    # zero node: Rc up to a TopMetal1 lead from the top plate
    set x [expr {$side * 4.5}]
    via 2 3 $x-0.3 5.41 $x+0.3 5.61
    rect metal3 $x-0.35 3.0 $x+0.35 5.66
    via 3 5 $x-0.3 3.05 $x+0.3 3.6
    rect metal5 $x-0.8 2.2 $x+0.8 3.8
    rect via5 $x-0.31 2.69 $x+0.31 3.31
    rect metal6 $side*7.9 2.0 $side*3.4 4.0

    # output: M7 and M6 drains down to the bottom plate
    set x [expr {$side * 28}]
    trunk $x-1.5 11.25 $x+1.5 107.7
    rect metal5 $x-1.5 10.9 $x+1.5 11.9
    via 4 5 $x-1.3 11.3 $x+1.3 11.7
}

# buses to the CMFB at the right edge
via 4 5 -29.3 85.7 -26.7 86.8
rect metal5 -29.5 85.5 35 87
via 4 5 26.7 89.2 29.3 90.3
rect metal5 26.5 89 35 90.5
via 4 5 20.43 96.1 21.23 96.9
rect metal5 20.33 96 35 97
via 4 5 -0.3 27.6 0.3 28.1
rect metal5 -0.5 27.5 35 28.5

# ports and probe labels
pin vdd metal3 -35 113 35 117
pin vss metal3 -35 12 35 17
pin inp metal4 -9.5 60 -8.5 66
pin inn metal4 8.5 49 9.5 55
pin outp metal5 -26 85.5 35 87
pin outn metal5 30 89 35 90.5
pin pbias metal5 22 96 35 97
pin nbias metal4 -0.4 38.17 0.4 38.87
pin cmc metal5 1 27.5 35 28.5
tag tail metal4 -0.75 72 0.75 73
tag stage1p metal4 -2.4 44 -1.6 45
tag stage1n metal4 1.6 44 2.4 45
tag zerop metal5 -5.3 2.2 -3.7 3.8
tag zeron metal5 3.7 2.2 5.3 3.8

#-----------------------------------------------------------------------
# CMFB amplifier
#-----------------------------------------------------------------------
# Mirrored about x = 20. Pair a (M5, M6 and tails M1, M2) is on the left and
# pair b (M7, M8 and tails M3, M4) on the right, each pair device in its own
# well tied to vdd. The three divider strings share one array of
# bars on the axis, with C1 and C2 below.

set cell cmfb
load cmfb

# x at distance dx from the axis, on the current side
proc mx {dx} {
    upvar side side
    expr "20 + $side * ($dx)"
}

mirror {
    set flip [expr {$side > 0}]

    # tails M1 M2 | M4 M3 above pairs M5 M6 | M8 M7
    foreach dx {16.4 9.4} {
        set tail [mos pmos 10 0.5 2 [mx $dx] 102 $flip]
        contact $tail s -3.6 -0.4
        contact $tail d 0.4 3.6
        gate $tail 1
        strap [mx $dx+1.0] 102.3 [mx $dx-1.4] 105.7

        set pair [mos pmos 10 0.5 4 [mx $dx] 88 $flip]
        contact $pair s -3.6 -0.4
        contact $pair d 0.4 3.6
        gate $pair [expr {$dx > 10 ? 1 : -1}]
        strap [mx $dx+1.86] 84.3 [mx $dx-1.86] 87.7
        strap [mx $dx+1.86] 88.3 [mx $dx-1.86] 91.7
        rect nwell [mx $dx+2.5] 80.4 [mx $dx-2.5] 94.0
        tap n [mx $dx+1.9] 80.9 [mx $dx-1.9] 81.9
    }
    strap [mx 18.5] 98.3 [mx 7.3] 101.7
    strap [mx 17.4] 107.0 [mx 8.4] 107.46
    rect nwell [mx 19.5] 96.2 [mx 6.3] 109.8
    tap n [mx 19.0] 108.3 [mx 6.8] 109.3
    via 1 3 [mx 18.7] 108.45 [mx 7.1] 109.15
    rect metal3 [mx 18.75] 108.4 [mx 7.05] 110.6

    # pair gates: gp or gn on the outer unit's top rail, gv on the inner's bottom rail
    strap [mx 18.26] 93.0 [mx 5.4] 93.46
    strap [mx 11.26] 82.55 [mx 6.4] 83.01

    # vdd and pbias to the tails
    trunk [mx 13.2] 81.0 [mx 12.6] 113
    via 3 4 [mx 13.15] 98.5 [mx 12.65] 101.5
    via 3 4 [mx 13.15] 111 [mx 12.65] 112.8
    trunk [mx 14.5] 96 [mx 13.9] 107.46
    via 3 4 [mx 14.45] 107.08 [mx 13.95] 107.38
    via 4 5 [mx 14.45] 96.1 [mx 13.95] 96.9

    # sources: sa1 (sb1) to one end of R1 (R2), sa2 (sb2) to the other
    foreach {dx yr} {15.6 78.94 8.8 20.66} {
        trunk [mx $dx+0.3] $yr [mx $dx-0.3] 105.7
        foreach {y1 y2} {102.4 105.6 84.4 87.6} {
            via 3 4 [mx $dx+0.25] $y1 [mx $dx-0.25] $y2
        }
        via 1 3 [mx $dx+0.25] 81.05 [mx $dx-0.25] 81.75
    }

    # pair wells to vdd, down the vdd trunk
    strap [mx 18.3] 81.0 [mx 7.5] 81.8
    via 3 4 [mx 13.15] 81.1 [mx 12.65] 81.7

    # R1 (R2) is too long to fit between the NMOS ring and the pairs, so it
    # sits in the free column beside the bars, where it clears the ring.
    place [device rppd w 0.5 l 57.8 guard 0 bar 0] [mx 7.75] 50
    foreach {ym x1 x2} {79.14 15.9 7.55 20.86 9.1 7.55} {
        rect metal2 [mx 7.93] $ym-0.25 [mx 7.57] $ym+0.25
        via 2 3 [mx 7.85] $ym-0.1 [mx 7.65] $ym+0.1
        strap [mx $x1] $ym-0.2 [mx $x2] $ym+0.2
    }
    via 3 4 [mx 15.85] 78.99 [mx 15.35] 79.29
    via 3 4 [mx 9.05] 20.71 [mx 8.55] 21.01

    # drains: cmc and ref
    trunk [mx 17.1] 24.15 [mx 16.5] 91.7
    via 3 4 [mx 17.05] 88.4 [mx 16.55] 91.6
    via 4 5 [mx 17.05] 27.6 [mx 16.55] 28.4
    trunk [mx 11.3] 24.15 [mx 10.7] 91.7
    strap [mx 11.4] 88.3 [mx 7.54] 91.7
    via 3 4 [mx 11.25] 88.4 [mx 10.75] 91.6
    via 4 5 [mx 11.25] 60.1 [mx 10.75] 60.9

    # divider nodes up to the pair gates
    trunk [mx 7.0] 6.36 [mx 6.4] 83.01
    via 3 4 [mx 6.95] 82.63 [mx 6.45] 82.93
    via 3 4 [mx 6.95] 6.46 [mx 6.45] 6.66
    trunk [mx 6.0] 4.7 [mx 5.4] 93.46
    via 3 4 [mx 5.95] 93.08 [mx 5.45] 93.38
    via 3 4 [mx 5.95] 7.46 [mx 5.45] 7.66

    # speed-up caps: outp or outn on the bottom plate, gp or gn on TopMetal1
    place [device cap_cmim w 15 l 15] [mx 10.4] -4
    trunk [mx 18.5] 4.3 [mx 17.7] [expr {$side < 0 ? 87 : 90.5}]
    rect metal5 [mx 18.5] 4.0 [mx 17.7] 5.0
    via 4 5 [mx 18.4] 4.3 [mx 17.8] 4.8
    via 4 5 [mx 5.95] 4.8 [mx 5.45] 5.6
    rect metal5 [mx 6.2] 4.7 [mx 5.2] 5.7
    rect via5 [mx 6.01] 4.89 [mx 5.39] 5.51
    rect metal6 [mx 6.7] 3.0 [mx 4.7] 5.9

    # substrate ring of the NMOS group on this side
    ring p [mx 19.7] 18 [mx 9.0] 28
    via 1 3 [mx 19.2] 18.12 [mx 9.5] 18.88
    trunk [mx 15.0] 17.5 [mx 14.4] 23.85
    via 3 4 [mx 14.95] 23.4 [mx 14.45] 23.8
    via 3 4 [mx 14.95] 17.6 [mx 14.45] 18.6
}

# NMOS: M9 and M11 on the left, M10 on the right
set m9 [mos nmos 2 1 1 2.6 24]
set m11 [mos nmos 2 1 3 6.7 24]
set m10 [mos nmos 2 1 4 34.5 24]
foreach unit [list $m9 $m11 $m10] {
    contact $unit s -0.65 -0.15
    contact $unit d 0.15 0.65
    gate $unit 1
}
strap 1.81 23.3 8.87 23.85
strap 1.81 24.15 7.49 24.7
strap 1.81 25.03 3.6 25.41
strap 4.53 25.03 9.4 25.41
strap 31.64 23.3 37.36 23.85
strap 30.7 24.15 37.36 24.7
strap 30.7 25.03 37.36 25.41
foreach {x y} {3.2 24.425 3.2 25.22 9.0 25.22 31.0 24.425 31.0 25.22} {
    via 3 4 $x-0.25 $y-0.14 $x+0.25 $y+0.14
}

# Divider bars, left to right: R3 R9 R4 R5 R10 R8 R7 R11 R6 (strings gp,
# gv, gn), mirror-symmetric about the axis. Below the bars, gp, vss and gn
# run on the first line and gv on the second; bar 7 reaches vss on a third.
place [device rppd w 0.5 l 97.2 nx 9 guard 0 bar 0] 20 57.4
set bars {}
for {set k 0} {$k < 9} {incr k} {lappend bars [expr {20 + ($k - 4) * 0.98}]}
foreach {k y} {0 7.56 2 7.56 3 7.56 5 7.56 6 7.56 8 7.56 1 6.56 4 6.56 7 5.56} {
    set x [lindex $bars $k]
    rect metal2 $x-0.18 $y-0.16 $x+0.18 8.74
    via 2 3 $x-0.1 $y-0.1 $x+0.1 $y+0.1
}
strap 14.0 7.36 18.34 7.76
strap 18.72 7.36 21.28 7.76
strap 21.66 7.36 26.0 7.76
strap 13.0 6.36 27.0 6.76
strap 19.7 5.36 23.24 5.76
trunk 19.7 5.4 20.3 18.5
foreach {y1 y2} {5.46 5.66 7.46 7.66 12.5 18.4} {via 3 4 19.75 $y1 20.25 $y2}

# above the bars: gp_low and gn_low bridge neighbours, gv_low on a line,
# outp, vcm and outn up to Metal4
foreach {a b} {2 3 5 6} {
    rect metal2 [lindex $bars $a]-0.18 106.06 [lindex $bars $b]+0.18 106.42
}
foreach k {4 7} {
    set x [lindex $bars $k]
    rect metal2 $x-0.18 106.06 $x+0.18 107.4
    via 2 3 $x-0.1 107.1 $x+0.1 107.3
}
strap [lindex $bars 4]-0.3 107.0 [lindex $bars 7]+0.3 107.4
foreach k {0 1 8} {
    set x [lindex $bars $k]
    rect metal2 $x-0.18 106.06 $x+0.18 107.6
    via 2 4 $x-0.13 107.0 $x+0.13 107.5
}
trunk 15.78 85.5 16.38 107.55
via 4 5 15.83 85.7 16.33 86.8
trunk 23.62 89 24.22 107.55
via 4 5 23.67 89.2 24.17 90.3

# supply rails and the buses from the OTA
rect metal3 0 110.5 40 117
rect metal3 0 12 40 19
rect metal5 0 85.5 16.4 87
rect metal5 0 89 40 90.5
rect metal5 0 96 40 97
rect metal5 0 27.5 37.1 28.5
rect metal5 8.6 60 31.4 61
via 4 5 1.6 85.7 2.2 86.8
via 4 5 37.8 89.2 38.4 90.3

# ports and probe labels
pin vdd metal3 0 113 40 117
pin vss metal3 0 12 40 17
pin outp metal5 0 85.5 1 87
pin outn metal5 0 89 1 90.5
pin vcm metal4 16.92 107.0 17.2 107.5
pin pbias metal5 0 96 1 97
pin cmc metal5 0 27.5 1 28.5
tag gp metal4 14.0 40 14.6 41
tag gn metal4 25.4 40 26.0 41
tag gv metal3 13.0 6.36 13.6 6.76
tag gp_low metal2 18.04 106.06 19.02 106.42
tag gn_low metal2 20.98 106.06 21.96 106.42
tag gv_low metal3 20.0 107.0 22.9 107.4
tag sa1 metal4 4.1 95 4.7 96
tag sa2 metal4 10.9 70 11.5 71
tag sb1 metal4 35.3 95 35.9 96
tag sb2 metal4 28.5 70 29.1 71
tag ref metal5 15 60 25 61

#-----------------------------------------------------------------------
# ota_cmfb: the CMFB abuts the OTA on the right, where rails and buses meet
#-----------------------------------------------------------------------

set cell ota_cmfb
load ota_cmfb
foreach {name x} {ota 0 cmfb 35} {
    place $name $x 0
    identify x$name
}
pin vdd metal3 -35 113 -30 117
pin vss metal3 -35 12 -30 17
pin inp metal4 -9.5 60 -8.5 66
pin inn metal4 8.5 49 9.5 55
pin outp metal5 30 85.5 35 87
pin outn metal5 30 89 35 90.5
pin vcm metal4 51.92 107.0 52.2 107.5
pin pbias metal5 30 96 35 97
pin nbias metal4 -0.4 38.17 0.4 38.87
pin cmc metal5 30 27.5 35 28.5

# The match merges series resistors, so the low divider nodes get no name
# from the schematic. Labels here name them as the flat netlist would.
foreach {name layer x1 y1 x2 y2} {
    gp_low metal2 53.04 106.06 54.02 106.42
    gn_low metal2 55.98 106.06 56.96 106.42
    gv_low metal3 55.0 107.0 57.9 107.4
} {
    rect $layer $x1 $y1 $x2 $y2
    tag xcmfb_$name $layer $x1 $y1 $x2 $y2
}

# A second GDS write of an rppd cell loses its pSD, so Magic writes the core
# once and the Makefile splits out ota and cmfb.
select clear
gds write $out/ota_cmfb.gds

quit -noprompt
