# ota: one drawn OTA, the two-stage fully differential Miller OTA of spice/ota.spice (LVS matches it).
# Run by `make layout`: magic -dnull -noconsole -rcfile <kit magicrc> layout/ota.tcl
# Writes build/layout/ota.gds (top cell ota); scripts/extblock.py then adds the rppd's EXTBlock,
# which Magic leaves out, and scripts/ota_centroid.py prints the offset between the input pair's
# centroids (R35). Judged alone in signoff/ota.toml.
#
# Every device comes from the kit's generators (sg13_lv_pmos, sg13_lv_nmos, rppd with 'bar 0',
# cap_cmim without 'guard 1', its 30 um limit lifted for the 31.5 um Miller squares: MIM.g allows
# 5625 um2); each generated cell is placed by its centre. The script places them and draws the
# wires; there is no router.
# Floorplan: four rows, top to bottom, each mirrored about the cell's vertical axis (x = 0) where the
# schematic has a p and an n half; p half (x1, c1, z1, f5, outp) on the left.
#   row 0  PMOS in one n-well on vdda: second-stage loads xm10 | tail xm0 | xm11; left xm7, xm13;
#          right the park logic's PMOS, xs4 and xs3p
#   row 1  input pair in an n-well of its own (bulk tail, an ntap ring round it, tied to tail at
#          both lower corners): eight fingers of 30 um, dummy A B B A | A B B A dummy (A = xm1,
#          B = xm2), the right half drawn mirrored, so each side's centroid is on the axis (the
#          centroid check reads 0.0000 um in x and y); the dummies have gate, source and drain on tail
#   row 2  NMOS: foot xm5f, second stage xm5, cascode xm3c, the loads as eight 5 um fingers
#          3a 4a 3b 4b | 4b 3b 4a 3a beside their cascodes (both halves of each mirror interdigitated
#          about the axis), then xm4c, xm6, xm6f mirrored; xs1 and xs2 mirrored next to them; the CM
#          branch, the cascode bias, the switches and the logic at the ends
#   row 3  Miller capacitors xcc1 | xcc2 and nulling resistors xrz1 | xrz2, mirrored
# Fingers: every mirror is drawn in fingers of its reference's width (8 um for the vbp PMOS, 5 um for
# the vbn and y NMOS), and xm5/xm6 and the foot switches in the schematic's fingers (6 and 5 um): the
# kit's model depends on the finger's width, and with the tail and second-stage loads in 32 and 28 um
# fingers the block bench settled with the OTA at 25 uA instead of 431 (ota_block tt, extracted,
# 2026-12-25; doc/failures.md). The pair's fingers are 30 um (4 + 4, not the schematic's 12 + 12 of 10 um), which
# saves 16 extracted devices; it reads about 2 dB more gain than the schematic (below).
# Every MOS and resistor but the pair has the generator's guard ring (a tie within the latch-up
# distance of each device), wired to its bulk; the pair's ring is drawn here.
# Wiring: each terminal drops a Metal2 stub into the channel beside its row: gates (and the plates
# and a resistor's upper end) up, sources, drains and rings down. Each channel holds one Metal3 track
# for each net and side (the row above, the row below); a net in several channels or a port joins
# them on a vertical Metal4 trunk outside the rows: p-half nets on the left, n-half nets on the right
# at mirrored places, so that each signal pair has tracks of equal length and layer; supplies and
# tail on both sides. Ports are labelled on their trunks. The Miller capacitors' top plates
# (first-stage outputs) leave over TopMetal2 and a via stack, their bottom plates through a Metal5 tab
# (Via4 0.85 um from the MIM) and a stack, both on the plates' upper edge.
# Figures (`signoff run signoff/ota.toml`, 2026-12-25, the extracted OTA with the schematic CMFB and
# bias in benches/ota_block.sp, tt / ss_cold / ff_hot): DRC clean, LVS match, 24,301 um2 (171 x 142
# um), 720 fF of wiring. Magic extracts 96 devices (92 MOS fingers, 2 of them the dummies) and 188
# capacitors; scripts/merge_fingers.py joins the fingers into 38 devices (the schematic: 37), which
# the benches simulate. 0.05% settling 31.8 / 31.2 / 37.5 ns, DC gain 67.2 / 66.9 / 63.5 dB, current
# 429 / 386 / 460 uA (the schematic cells: 31.0 / 27.4 / 36.3 ns, 65.5 / 64.9 / 62.3 dB, 431 / 389 /
# 462 uA, `signoff sim signoff/ota.toml ota_block --schematic`).
set G 1.0          ;# gap between neighbouring devices in a row (um)
set SP 0.4         ;# space between tracks
set TR 1.2         ;# trunk pitch
# MOS generator keys: gate contacts at both ends, Metal1 only (the vias are drawn here: the
# generator's Metal2 gate bar came within 0.15 um of its drain strips, and a ring with no lower gate
# contact broke pSD.i/pSD.j)
set mos {conn_gates 1 viasrc 0 viadrn 0 viagate 0}
# Rows: {core left right}, each a list of devices {name kind w l nf flip d s g b}. The core is
# centred on x = 0, left and right grow outwards from it. Kinds: p, n (MOS with guard ring),
# q (pair finger, no ring), r (rppd: d upper end, s lower end), c (cap_cmim: d top, s bottom plate).
set rows {
  { {{xm10 p 8 0.5 14 0 outp vdda vbp2 vdda} {xm0 p 8 0.5 8 0 tail vdda vbp vdda}
     {xm11 p 8 0.5 14 1 outn vdda vbp2 vdda}}
    {{xm7 p 8 0.5 1 0 y vdda vbp vdda} {xm13 p 4 0.5 1 0 vcas vdda vbp vdda}}
    {{xs4 p 1 0.13 1 0 vbp2 vdda parkb vdda} {xs3p p 0.5 8 1 0 vbp vbp2 park vdda}
     {xlp1 p 1 0.13 1 0 nor1 vdda pd vdda} {xlp2 p 1 0.13 1 0 parkb nor1 rst vdda}
     {xlp3 p 1 0.13 1 0 park vdda parkb vdda}} }
  { {{dl q 30 1 1 0 tail tail tail tail} {a1 q 30 1 1 0 x1 tail inp tail} {b1 q 30 1 1 0 x2 tail inn tail}
     {b2 q 30 1 1 0 x2 tail inn tail} {a2 q 30 1 1 0 x1 tail inp tail} {a3 q 30 1 1 1 x1 tail inp tail}
     {b3 q 30 1 1 1 x2 tail inn tail} {b4 q 30 1 1 1 x2 tail inn tail} {a4 q 30 1 1 1 x1 tail inp tail}
     {dr q 30 1 1 1 tail tail tail tail}} {} {} }
  { {{xm5f n 5 0.13 4 0 f5 vss parkb vss} {xm5 n 6 0.8 4 0 outp f5 x1 vss} {xm3c n 5 0.5 2 0 x1 c1 vcas vss}
     {l3a n 5 2 1 0 c1 vss vbn vss} {l4a n 5 2 1 0 c2 vss vbn vss} {l3b n 5 2 1 0 c1 vss y vss}
     {l4b n 5 2 1 0 c2 vss y vss} {l4b n 5 2 1 1 c2 vss y vss} {l3b n 5 2 1 1 c1 vss y vss}
     {l4a n 5 2 1 1 c2 vss vbn vss} {l3a n 5 2 1 1 c1 vss vbn vss} {xm4c n 5 0.5 2 1 x2 c2 vcas vss}
     {xm6 n 6 0.8 4 1 outn f6 x2 vss} {xm6f n 5 0.13 4 1 f6 vss parkb vss}}
    {{xs1 n 1 0.13 1 0 x1 vss park vss} {xm8 n 2.5 2 1 0 y vss y vss} {xm9 n 2.25 2 1 0 y vss cmfb vss}
     {xs5 n 0.5 0.13 1 0 y vss pd vss}}
    {{xs2 n 1 0.13 1 1 x2 vss park vss} {xm12 n 1 4 1 0 vcas vss vcas vss} {xs6 n 0.5 0.13 1 0 vcas vss pd vss}
     {xs3n n 0.5 8 1 0 vbp vbp2 parkb vss} {xln1 n 0.5 0.13 1 0 parkb vss pd vss}
     {xln2 n 0.5 0.13 1 0 parkb vss rst vss} {xln3 n 0.5 0.13 1 0 park vss parkb vss}} }
  { {{xcc1 c 31.5 31.5 1 0 x1 z1 - -} {xrz1 r 1 11 1 0 z1 outp - vss}
     {xrz2 r 1 11 1 1 z2 outn - vss} {xcc2 c 31.5 31.5 1 1 x2 z2 - -}} {} {} }
}
# track order in a channel (pairs side by side) and the trunks: left, right, or both sides
set order {vdda vss tail inp inn x1 x2 c1 c2 z1 z2 f5 f6 outp outn vbp vbp2 vbn vcas y cmfb pd rst park parkb nor1}
set side {inp L x1 L c1 L z1 L f5 L outp L inn R x2 R c2 R z2 R f6 R outn R vdda B vss B tail B
          vbp L vbn L y L cmfb L vcas R vbp2 R pd R rst R park R parkb R nor1 R}
set ports {inp inn outp outn cmfb vbn vbp pd rst vdda vss}
array set wide {vdda 0.6 vss 0.6 tail 0.6 outp 0.6 outn 0.6}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# via stack at (x, y) from metal a to metal b (1..5): pads 0.4 um, vias 0.2 um
proc stack {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {
        sq m$m $x $y 0.2
        if {$m < $b} { sq via$m $x $y 0.1 }
    }
}

drc off
load ota -force
# one generated cell per distinct device; returns {cell half-width}
proc generate {kind w l nf} {
    global cells
    set key "$kind $w $l $nf"
    if {[info exists cells($key)]} { return $cells($key) }
    set name g[array size cells]
    box values 0um 0um 0um 0um
    switch $kind {
        p - q { magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf guard [expr {$kind eq "p"}] {*}$::mos }
        n { magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf $nf guard 1 {*}$::mos }
        r { magic::gencell sg13g2::rppd $name w $w l $l bar 0 }
        c { magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 40 lmax 40 doports 0 }
    }
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    set hw [expr {[lindex [box values] 2] / 2.0}]
    delete
    select clear
    return [set cells($key) [list $cell $hw]]
}
# half-height of a device's place in its row (terminals, ring, pair ring, plate stacks included)
proc ext {kind w l} {
    return [expr {$kind eq "c" ? $l / 2 + 4.4 : $kind eq "r" ? $l / 2 + 1.4 :
                  $kind eq "q" ? $w / 2 + 2.4 : $w / 2 + 1.1}]
}

# ---- pass 1: x places, terminals (channel, side, net, x, y offset from the row's centre) ----
set devs {}
set terms {}
set r 0
foreach row $rows {
    lassign $row core left right
    set width [expr {-$G}]
    foreach d $core { lassign $d - k w l nf; set width [expr {$width + 2 * [lindex [generate $k $w $l $nf] 1] + $G}] }
    set xl [expr {-$width / 2}]
    set xr [expr {$width / 2}]
    set placed {}
    set x $xl
    foreach d $core { lassign $d - k w l nf; set hw [lindex [generate $k $w $l $nf] 1]; lappend placed [list $d [expr {$x + $hw}]]; set x [expr {$x + 2 * $hw + $G}] }
    set x [expr {$xl - $G}]
    foreach d $left { lassign $d - k w l nf; set hw [lindex [generate $k $w $l $nf] 1]; lappend placed [list $d [expr {$x - $hw}]]; set x [expr {$x - 2 * $hw - $G}] }
    set x [expr {$xr + $G}]
    foreach d $right { lassign $d - k w l nf; set hw [lindex [generate $k $w $l $nf] 1]; lappend placed [list $d [expr {$x + $hw}]]; set x [expr {$x + 2 * $hw + $G}] }
    set rowext($r) 0
    foreach p $placed {
        lassign $p d xc
        set xc [expr {round($xc * 100) / 100.0}]
        lassign $d name k w l nf flip dn sn gn bn
        set s [expr {$flip ? -1 : 1}]
        lappend devs [list $r $xc $d]
        set rowext($r) [expr {max($rowext($r), [ext $k $w $l])}]
        set up [expr {$r}]
        set down [expr {$r + 1}]
        switch $k {
            p - n - q {
                set pitch [expr {$l + 0.38}]
                set xs [expr {$nf * $pitch / 2}]
                for {set i 0} {$i <= $nf} {incr i} {
                    lappend terms [list $down hi [expr {$i % 2 ? $sn : $dn}] [expr {$xc + $s * ($i * $pitch - $xs)}] [expr {-$w / 2.0 + 0.215}] sd]
                }
                lappend terms [list $up lo $gn [expr {$xc + $s * ($nf % 2 ? 0 : $pitch / 2)}] [expr {$w / 2.0 + 0.22}] gate]
                if {$k ne "q"} {
                    lappend terms [list $down hi $bn [expr {$xc - $s * ($xs + 0.51)}] [expr {-$w / 2.0 - 0.59}] ring]
                }
            }
            r {
                lappend terms [list $up lo $dn $xc [expr {$l / 2.0 + 0.28}] pad]
                lappend terms [list $down hi $sn $xc [expr {-$l / 2.0 - 0.28}] pad]
                lappend terms [list $down hi $bn [expr {$xc - $s * ($w / 2.0 + 0.56)}] [expr {-$l / 2.0 - 0.99}] ring]
            }
            c {
                lappend terms [list $up lo $dn [expr {$xc + $s * 8}] [expr {$l / 2.0 + 3.7}] pad]
                lappend terms [list $up lo $sn [expr {$xc - $s * 8}] [expr {$l / 2.0 + 0.95}] pad]
            }
        }
    }
    if {$r == 1} {   ;# the pair's well ring, tied to tail at its lower corners
        set pxl [expr {$xl - 1.2}]
        set pxr [expr {$xr + 1.2}]
        lappend terms [list 2 hi tail $pxl -16.2 ring] [list 2 hi tail $pxr -16.2 ring]
    }
    incr r
}
set nrows $r

# ---- tracks: one per (channel, side, net), hi (row above) first, then lo (row below) ----
foreach t $terms { lassign $t ch part net; set need($ch,$part,$net) 1 }
set y 0.0
for {set ch 0} {$ch <= $nrows} {incr ch} {
    set y [expr {$y - 1.0}]
    foreach part {hi lo} {
        foreach net $order {
            if {![info exists need($ch,$part,$net)]} continue
            set tw [expr {[info exists wide($net)] ? $wide($net) : 0.3}]
            set ty($ch,$part,$net) [expr {$y - $tw / 2}]
            set tws($ch,$part,$net) $tw
            lappend tracks($net) "$ch,$part,$net"
            set y [expr {$y - $tw - $SP}]
        }
    }
    set y [expr {$y - 0.6}]
    if {$ch < $nrows} {
        set rowy($ch) [expr {$y - $rowext($ch)}]
        set y [expr {$y - 2 * $rowext($ch)}]
    }
}

# ---- pass 2: devices ----
set xmax 0
foreach dv $devs {
    lassign $dv r xc d
    lassign $d name k w l nf flip
    set cell [lindex [generate $k $w $l $nf] 0]
    set xmax [expr {max($xmax, abs($xc) + [lindex [generate $k $w $l $nf] 1])}]
    set yc $rowy($r)
    set hw [lindex [generate $k $w $l $nf] 1]
    lappend rowx($r) [expr {$xc - $hw}] [expr {$xc + $hw}]
    box values 0um 0um 0um 0um
    if {$flip} {
        getcell $cell h child 0 0 parent ${xc}um ${yc}um
    } else {
        getcell $cell child 0 0 parent ${xc}um ${yc}um
    }
    if {$k eq "c"} {
        set s [expr {$flip ? -1 : 1}]
        set yt [expr {$yc + $l / 2.0 + 0.6}]   ;# upper edge of the Metal5 bottom plate
        # top plate: TopVia2 onto TopMetal2, out over the plate's edge, down to TopMetal1 and Metal5
        set xt [expr {$xc + $s * 8}]
        sq via6 $xt [expr {$yt - 3.0}] 0.95
        rect m7 [expr {$xt - 1.2}] [expr {$yt - 4.2}] [expr {$xt + 1.2}] [expr {$yt + 4.3}]
        sq via6 $xt [expr {$yt + 3.1}] 0.95
        sq m6 $xt [expr {$yt + 3.1}] 1.3
        sq via5 $xt [expr {$yt + 3.1}] 0.31
        sq m5 $xt [expr {$yt + 3.1}] 0.6
        stack $xt [expr {$yt + 3.1}] 2 5
        # bottom plate: a Metal5 tab past the plate's edge, Via4 0.85 um from the MIM
        set xb [expr {$xc - $s * 8}]
        rect m5 [expr {$xb - 0.45}] [expr {$yt - 0.3}] [expr {$xb + 0.45}] [expr {$yt + 0.5}]
        stack $xb [expr {$yt + 0.35}] 2 5
    }
}
# one n-well under all of row 0 (bulk vdda; NW.b between the generated wells)
rect nwell [tcl::mathfunc::min {*}$rowx(0)] [expr {$rowy(0) - $rowext(0) + 0.05}] \
    [tcl::mathfunc::max {*}$rowx(0)] [expr {$rowy(0) + $rowext(0) - 0.05}]
# the pair's n-well and its ntap ring
set pw [lindex [lsearch -index 0 -inline -all $devs 1] end]
set yc $rowy(1)
rect nwell [expr {$pxl - 1.0}] [expr {$yc - 17.2}] [expr {$pxr + 1.0}] [expr {$yc + 17.2}]
foreach {x1 y1 x2 y2} [list $pxl -16.2 $pxr -16.2 $pxl 16.2 $pxr 16.2 $pxl -16.2 $pxl 16.2 $pxr -16.2 $pxr 16.2] {
    set ya [expr {$yc + $y1}]
    set yb [expr {$yc + $y2}]
    rect nsd [expr {$x1 - 0.25}] [expr {$ya - 0.25}] [expr {$x2 + 0.25}] [expr {$yb + 0.25}]
    rect nsc [expr {$x1 - 0.08}] [expr {$ya - 0.08}] [expr {$x2 + 0.08}] [expr {$yb + 0.08}]
    rect m1 [expr {$x1 - 0.15}] [expr {$ya - 0.15}] [expr {$x2 + 0.15}] [expr {$yb + 0.15}]
}

# ---- stubs: Metal2 from each terminal to its track, Via2 on the track ----
foreach t $terms {
    lassign $t ch part net x dy kind
    set r [expr {$part eq "hi" ? $ch - 1 : $ch}]
    set yt [expr {$rowy($r) + $dy}]
    set tyy $ty($ch,$part,$net)
    set yend $yt
    switch $kind {
        sd   { sq via1 $x $yt 0.1; set yend [expr {$yt + 0.145}] }
        gate { # a pad on the upper gate bar for Via1, and one on the lower for its area (M1.d)
               foreach yg [list $yt [expr {$yt - $dy * 2}]] {
                   rect m1 [expr {$x - 0.145}] [expr {$yg - 0.105}] [expr {$x + 0.145}] [expr {$yg + 0.105}]
               }
               sq via1 $x $yt 0.1; set yend [expr {$yt - 0.145}] }
        ring { sq m1 $x $yt 0.16; sq via1 $x $yt 0.1; set yend [expr {$yt + 0.15}] }
    }
    rect m2 [expr {$x - 0.15}] [expr {$tyy - ($part eq "hi" ? 0.15 : -0.15)}] [expr {$x + 0.15}] $yend
    sq via2 $x $tyy 0.1
    lappend tx($ch,$part,$net) $x
}

# ---- trunks: Metal4, outside the rows; pairs at mirrored places ----
set partner {inn inp x2 x1 c2 c1 z2 z1 f6 f5 outn outp}
set k 0
foreach net $order {
    if {![info exists tracks($net)]} continue
    if {[llength $tracks($net)] < 2 && [lsearch $ports $net] < 0} continue
    if {[dict exists $partner $net] && [info exists slot([dict get $partner $net])]} {
        set slot($net) $slot([dict get $partner $net])   ;# a pair's trunks at mirrored places
    } else {
        set slot($net) $k
        incr k
    }
    set sd [dict get $side $net]
    set xs {}
    if {$sd in {L B}} { lappend xs [expr {-$xmax - 2.0 - $slot($net) * $TR}] }
    if {$sd in {R B}} { lappend xs [expr {$xmax + 2.0 + $slot($net) * $TR}] }
    set trunk($net) $xs
}
foreach net $order {
    if {![info exists tracks($net)]} continue
    set xs [expr {[info exists trunk($net)] ? $trunk($net) : {}}]
    set ys {}
    foreach key $tracks($net) {
        set xa [concat $tx($key) $xs]
        set h [expr {$tws($key) / 2}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xa] - 0.3}] [expr {$ty($key) - $h}] [expr {[tcl::mathfunc::max {*}$xa] + 0.3}] [expr {$ty($key) + $h}]
        foreach x $xs { sq via3 $x $ty($key) 0.1 }
        lappend ys $ty($key)
    }
    foreach x $xs {
        set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        rect m4 [expr {$x - 0.25}] $ya [expr {$x + 0.25}] $yb
    }
    if {$net in $ports} {
        set x [lindex $xs 0]
        box values [format %.3fum [expr {$x - 0.25}]] [format %.3fum [expr {$yb - 0.5}]] [format %.3fum [expr {$x + 0.25}]] [format %.3fum $yb]
        label $net c m4
        port make
    }
}

select top cell
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
