# caparray: the drawn cap_cmim array of both integrators (schematic: spice/caparray.spice).
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/caparray.tcl
# Writes build/layout/caparray.gds.
#
# Every unit is the kit generator's cap_cmim, 9.6 um x 9.6 um (Metal5 bottom plate 10.8 um square,
# TopMetal1 top plate over the MIM contact), on a 12 um pitch in x and y. C4's and C3's non-unit parts
# are one cap_cmim each, w 14.66 x l 7.14 um (1.1358 units) and w 11.90 x l 8.05 um (1.0394 units),
# each with the unit's perimeter-to-area ratio within 0.1% (R29), each over two slots; the generator
# centres a plate on Magic's grid, so its sides are whole multiples of 10 nm, and the schematic's
# rectangles are the same (meas/capacitors.py, RECTANGLES).
# Placement: the map below is the p half, 8 columns x 16 rows, top row first. Each capacitor's units
# sit in point-symmetric pairs about the half's centre ((c, r) and (7-c, 15-r)), so each centroid is
# the half's centre. The exceptions sit in the middle two rows: the odd units of CA, C1 and C5,
# C3's rectangle and one C3 unit, and C4's rectangle with two C4 units beside it. Centroids off the
# half's centre (x, y), the rectangles counted by their capacitance: C1 (-6.0, +0.9) um,
# C5 (+3.2, -0.5), CA (+0.2, +0.2), C4 (0, +1.0), C3 (-0.1, +0.6), CF (0, 0.4); CB (0, 0). The n half is the p half mirrored about the array's vertical axis. One ring of dummy units
# surrounds both halves; every dummy has its plates shorted and joined to the others (net dum,
# labelled at the lower left corner, where a substrate tie joins the substrate to it).
# Wiring, the same at every unit: one TopVia2 from the top plate to a TopMetal2 track over its column,
# and one Metal5 tab with Via4 from the bottom plate to a Metal4 track under its column. A column
# holds at most three capacitors, so three tracks of each kind (TopMetal2 at -4, 0, +4 um, Metal4 at
# -3, 0, +3 um from the column's centre). TopMetal2 tracks run up to TopMetal1 buses above the ring,
# Metal4 tracks down to Metal3 buses below it; each track drops one via onto its own bus, and each
# bus carries its port label at the array's outer edge (p left, n right).
# Coupling (R32): CF's top plate floats while fast is low, so whatever it couples to follows v1; next
# to CB's top plates (integrator 2's virtual ground) it added an unswitched path from v1 into
# integrator 2 in parallel with C4. With CF's columns beside CB's (columns 2 and 5) the array bench's
# network read f0 498.45 kHz and Q 4.877 where its plates alone read 499.80 and 4.999, and the
# impulse read 497.45 kHz and Q 4.831 (tt, 2026-12-24); with CF's columns moved beside CA's (columns
# 1 and 6; CF's top plate to integrator 2's virtual ground 18.0 -> 0.7 fF a side) the network read
# 499.38 kHz and Q 4.985, the impulse 498.38 kHz and Q 4.938, with the same capacitors (`signoff sim
# signoff/caparray.toml ratios --corner tt`, `signoff sim signoff/amaquad.toml impulse --corner tt
# --samples 0`, schematic cells with the extracted array, 2026-12-24). C3's bottom-plate tracks
# (Metal4, under CA, CF and CB's bottom plates: 157 fF to v1, 52 fF to vo a side) stay: that plate
# is driven in both phases (v1, then vcm), so the coupling loads v1 and vcm but moves no charge into
# a virtual ground (meas/capacitors.py, network_figures: removing it moves Q and f0 by under 0.01%).
set P 12.0
# p half, rows 15 .. 0. A=CA B=CB 1=C1 3=C3 4=C4 5=C5 F=CF; R=C4's and Q=C3's rectangle (two slots each)
set map {
    AFABBAF5
    5FABBAFA
    1F3BB3F1
    AFABBAF5
    5FABBAFA
    AFABBAF5
    5FA43AFA
    1FA44331
    1QQRR3F5
    AFA34AF5
    5FABBAFA
    AFABBAF5
    5FABBAFA
    1F3BB3F1
    AFABBAF5
    5FABBAFA
}
# tracks of each p column at offsets -1, 0, +1 (x4 um TopMetal2, x3 um Metal4); the n half mirrors them
set tracks {A51 F.. 3A. B34 43B .A3 .3F 15A}
array set cap {A ca B cb 1 c1 3 c3 4 c4 5 c5 F cf}
# a rectangle: its capacitor's letter and its cell (made below)
array set rects {R {4 rect4} Q {3 rect3}}
set buses {A B 1 3 4 5 F}   ;# bus order from the array outwards

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc place {cell x y} {   ;# lower-left corner of the cell's bounding box
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}
# via on a track below a bottom plate whose Metal5 edge is at yb: Via4 0.85 um from the MIM (MIM.i)
proc tab {x yb} {
    rect m5 [expr {$x - 0.45}] [expr {$yb - 0.5}] [expr {$x + 0.45}] [expr {$yb + 0.3}]
    rect via4 [expr {$x - 0.3}] [expr {$yb - 0.45}] [expr {$x + 0.3}] [expr {$yb - 0.25}]
}
proc topvia {x y} { rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}] }

drc off
load caparray -force
box values 0um 0um 0um 0um
proc generate {name w l} {   ;# one cap_cmim from the kit's generator; returns its cell's name
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $cell
}
set unit [generate unit0 9.6 9.6]
foreach {letter w l} {R 14.66 7.14 Q 11.90 8.05} {
    lset rects($letter) 1 [generate rect_$letter $w $l]
    lappend rects($letter) [expr {($w + 1.2) / 2}] [expr {($l + 1.2) / 2}]   ;# half the bottom plate
}
select clear

set ytop [expr {16 * $P + 9}]      ;# first TopMetal1 bus (centre)
set ybot [expr {-$P - 7.4}]        ;# first Metal3 bus (centre)
proc busy {kind letter} {
    global buses ytop ybot
    set j [lsearch $buses $letter]
    return [expr {$kind eq "t" ? $ytop + 4 * $j : $ybot - 2 * $j}]
}

foreach half {p n} sign {1 -1} {
    for {set i 0} {$i < 8} {incr i} {
        set c [expr {$half eq "p" ? $i : 15 - $i}]
        set x [expr {$c * $P}]
        set tr [lindex $tracks $i]
        # tracks of this column
        for {set k 0} {$k < 3} {incr k} {
            set l [string index $tr $k]
            if {$l eq "."} continue
            set tx [expr {$x + $sign * ($k - 1) * 4.0}]
            set mx [expr {$x + $sign * ($k - 1) * 3.0}]
            set yt [busy t $l]
            set yb [busy b $l]
            rect m7 [expr {$tx - 1}] -6 [expr {$tx + 1}] [expr {$yt + 1}]
            topvia $tx $yt
            rect m4 [expr {$mx - 0.5}] [expr {$yb - 0.5}] [expr {$mx + 0.5}] [expr {15 * $P + 6}]
            rect via3 [expr {$mx - 0.4}] [expr {$yb - 0.3}] [expr {$mx + 0.4}] [expr {$yb + 0.3}]
        }
        # units of this column
        for {set r 0} {$r < 16} {incr r} {
            set l [string index [lindex $map [expr {15 - $r}]] $i]
            set y [expr {$r * $P}]
            set c [expr {[info exists rects($l)] ? [lindex $rects($l) 0] : $l}]
            set k [string first $c $tr]
            set tx [expr {$x + $sign * ($k - 1) * 4.0}]
            set mx [expr {$x + $sign * ($k - 1) * 3.0}]
            if {[info exists rects($l)]} {
                # a rectangle spans this column and the next (R: columns 3 and 4, Q: 1 and 2):
                # drawn once, joined to its capacitor's tracks in each column that has one (Q only in
                # column 2: column 1's track would land on the plate's edge)
                lassign $rects($l) - cell hw hl
                if {[string index [lindex $map [expr {15 - $r}]] [expr {$i + 1}]] eq $l} {
                    set xc [expr {$x + $sign * $P / 2}]
                    place $cell [expr {$xc - $hw}] [expr {$y - $hl}]
                }
                if {$k >= 0} {
                    topvia $tx $y
                    tab $mx [expr {$y - $hl}]
                }
                continue
            }
            place $unit [expr {$x - 5.4}] [expr {$y - 5.4}]
            topvia $tx $y
            tab $mx [expr {$y - 5.4}]
        }
    }
    # buses and their port labels at the half's outer edge
    set x1 [expr {$half eq "p" ? -18 : 7 * $P + 7}]
    set x2 [expr {$half eq "p" ? 7 * $P + 5 : 16 * $P + 6}]
    set m1 [expr {$half eq "p" ? $x1 : 8 * $P - 3.5}]
    set m2 [expr {$half eq "p" ? 7 * $P + 3.5 : $x2}]
    set lx [expr {$half eq "p" ? $x1 : $x2 - 2}]
    foreach l $buses {
        set yt [busy t $l]
        set yb [busy b $l]
        rect m6 $x1 [expr {$yt - 1}] $x2 [expr {$yt + 1}]
        rect m3 $m1 [expr {$yb - 0.5}] $m2 [expr {$yb + 0.5}]
        box values ${lx}um [expr {$yt - 1}]um [expr {$lx + 2}]um [expr {$yt + 1}]um
        label $cap($l)_${half}_t c m6
        port make
        box values ${lx}um [expr {$yb - 0.5}]um [expr {$lx + 2}]um [expr {$yb + 0.5}]um
        label $cap($l)_${half}_b c m3
        port make
    }
}

# dummy ring: units around both halves, plates strapped on TopMetal1 and Metal5, shorted at one corner
for {set c -1} {$c <= 16} {incr c} {
    place $unit [expr {$c * $P - 5.4}] [expr {-$P - 5.4}]
    place $unit [expr {$c * $P - 5.4}] [expr {16 * $P - 5.4}]
}
for {set r 0} {$r < 16} {incr r} {
    place $unit [expr {-$P - 5.4}] [expr {$r * $P - 5.4}]
    place $unit [expr {16 * $P - 5.4}] [expr {$r * $P - 5.4}]
}
foreach layer {m6 m5} {
    rect $layer -$P [expr {-$P - 1}] [expr {16 * $P}] [expr {-$P + 1}]
    rect $layer -$P [expr {16 * $P - 1}] [expr {16 * $P}] [expr {16 * $P + 1}]
    rect $layer [expr {-$P - 1}] -$P [expr {-$P + 1}] [expr {16 * $P}]
    rect $layer [expr {16 * $P - 1}] -$P [expr {16 * $P + 1}] [expr {16 * $P}]
    rect $layer -20.5 [expr {-$P - 1}] -16 [expr {-$P + 1}]
}
rect via5 -19.9 [expr {-$P - 0.31}] -19.28 [expr {-$P + 0.31}]
# substrate tie on the same net, below that corner: the substrate under the array is the dummies' net
rect m5 -20.5 [expr {-$P - 3.2}] -16 [expr {-$P}]
rect psd -20.2 [expr {-$P - 2.9}] -18.8 [expr {-$P - 1.5}]
rect psc -19.8 [expr {-$P - 2.5}] -19.2 [expr {-$P - 1.9}]
foreach {via metal} {via1 m1 via2 m2 via3 m3 via4 m4} {
    rect $metal -20.3 [expr {-$P - 3.0}] -18.7 [expr {-$P - 1.4}]
    rect $via -19.8 [expr {-$P - 2.5}] -19.2 [expr {-$P - 1.9}]
}
# the dummies' net, labelled dum: the port that the parent ties to vss
box values -20.5um [expr {-$P - 1}]um -18.5um [expr {-$P + 1}]um
label dum c m5
port make

select top cell
file mkdir build/layout
gds write build/layout/caparray.gds
quit -noprompt
