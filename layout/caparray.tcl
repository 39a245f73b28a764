# caparray: the drawn cap_cmim array of both integrators (schematic: spice/caparray.spice).
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/caparray.tcl
# Writes build/layout/caparray.gds.
#
# Every unit is the kit generator's cap_cmim, 9.6 um x 9.6 um (Metal5 bottom plate 10.8 um square,
# TopMetal1 top plate over the MIM contact), on a 12 um pitch in x and y. C4's non-unit part is one
# cap_cmim of w 15.26 um x l 7.01 um (the unit's perimeter-to-area ratio within 0.1%, R29) over two
# slots; the generator centres the plate on Magic's grid, so its sides are whole multiples of 10 nm,
# and the schematic's rectangle is the same.
# Placement: the map below is the p half, 8 columns x 16 rows, top row first. Each capacitor's units
# sit in point-symmetric pairs about the half's centre ((c, r) and (7-c, 15-r)), so each centroid is
# the half's centre. The exceptions sit in the middle two rows: the odd units of CA, C1 and C5, the
# spare slot (a dummy) and C4's rectangle with two C4 units beside it. Centroids off the half's
# centre (x, y): C1 (-6.0, +0.9) um, C5 (+3.2, -0.5), CA (-0.8, +0.2), C4 (0, +1.0); CB, C3 and CF
# (0, 0). The n half is the p half mirrored about the array's vertical axis. One ring of dummy units
# surrounds both halves; every dummy has its plates shorted and joined to the others (net dum,
# labelled at the lower left corner, where a substrate tie joins the substrate to it).
# Wiring, the same at every unit: one TopVia2 from the top plate to a TopMetal2 track over its column,
# and one Metal5 tab with Via4 from the bottom plate to a Metal4 track under its column. A column
# holds at most three capacitors, so three tracks of each kind (TopMetal2 at -4, 0, +4 um, Metal4 at
# -3, 0, +3 um from the column's centre). TopMetal2 tracks run up to TopMetal1 buses above the ring,
# Metal4 tracks down to Metal3 buses below it; each track drops one via onto its own bus, and each
# bus carries its port label at the array's outer edge (p left, n right).
set P 12.0
# p half, rows 15 .. 0. A=CA B=CB 1=C1 3=C3 4=C4 5=C5 F=CF, R=C4's rectangle (two slots), D=spare dummy
set map {
    AAFBBFA5
    5AFBBFAA
    13FBBF31
    AAFBBFA5
    5AFBBFAA
    AAFBBFA5
    5AF43FAA
    1AF44331
    133RRFD5
    AAF34FA5
    5AFBBFAA
    AAFBBFA5
    5AFBBFAA
    13FBBF31
    AAFBBFA5
    5AFBBFAA
}
# tracks of each p column at offsets -1, 0, +1 (x4 um TopMetal2, x3 um Metal4); the n half mirrors them
set tracks {A51 3A. F3. B34 43B .3F DA3 15A}
array set cap {A ca B cb 1 c1 3 c3 4 c4 5 c5 F cf R c4 D dum}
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
set rectcell [generate rect0 15.26 7.01]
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
            if {$l eq "D"} {
                rect m7 [expr {$tx - 1}] -6 [expr {$tx + 1}] [expr {16 * $P + 1}]
                topvia $tx [expr {16 * $P}]
                rect m4 [expr {$mx - 0.5}] [expr {-$P - 5.9}] [expr {$mx + 0.5}] [expr {15 * $P + 6}]
                tab $mx [expr {-$P - 5.4}]
                continue
            }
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
            set k [string first [expr {$l eq "R" ? "4" : $l}] $tr]
            set tx [expr {$x + $sign * ($k - 1) * 4.0}]
            set mx [expr {$x + $sign * ($k - 1) * 3.0}]
            if {$l eq "R"} {
                # the rectangle spans this column and its neighbour towards the half's centre
                # (columns 3 and 4): drawn once, joined to the C4 tracks of both columns
                if {$i == 3} {
                    set xc [expr {$x + $sign * $P / 2}]
                    place $rectcell [expr {$xc - 8.23}] [expr {$y - 4.105}]
                }
                topvia $tx $y
                tab $mx [expr {$y - 4.105}]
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
