# lna_core layout on the kit's Magic device generators, placed and wired by hand
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl

set root [file dirname [file dirname [file normalize [info script]]]]

# Sizes as in the schematic: MOS {W L nf}, resistors {W L}, MIM {W L nx ny}

# gm
array set size {
    M1 {50 0.15 20}  M2 {100 0.15 20}
    Cblk {22 22 2 2}  Rfeed {0.35 55}
}

# bias
array set size {
    MA {20 0.15 8}  MAC {40 0.15 8}  MB {80 0.15 32}  MBC {80 0.15 16}  MCC {10 0.15 4}
    MP1 {1536 2 64}  MP2 {1536 2 64}  MP3 {384 2 16}
    MS0 {8 0.15 2}  MS1 {16 0.15 4}  MS2 {32 0.15 8}  MSH {32 0.15 8}
    Rmain {22.92 9}  R2 {5.64 8.9}  R1A {5.64 8.9}  R1B {5.64 8.9}  RH {5.64 8.9}
    R0A {5.64 8.9}  R0B {5.64 8.9}  R0C {5.64 8.9}  R0D {5.64 8.9}  RC {2 12}
    MPOFF {2 0.15 1}  MNOFF {1 0.15 1}  MCOFF {1 0.15 1}
    CN {30 30 1 1}  CP {20 20 1 1}  CV {30 30 2 1}
}

# startup
array set size {
    MPU {0.42 8 1}  MSENSE {1 0.5 1}  MSENSE2 {1 0.5 1}  MKICK {1 0.5 1}
    MKOFF {0.42 0.15 1}  MINP {1 0.15 1}  MINN {0.42 0.15 1}
}

# trim
array set size {
    C0 {2.2 2.2 1 1}  C1 {2.2 2.2 1 2}  C2 {2.2 2.2 1 4}
    MT0 {5 0.15 1}  MT1 {10 0.15 2}  MT2 {20 0.15 4}
}

# decoupling
array set size {Crf {30 30 11 1}  Cbulk {30 30 11 2}  Rdamp {3.6 1}}

# MA and MAC are drawn as halves a and b on either side of MB and MBC, and MP1 and MP2 as
# halves in the order 1a 2a 2b 1b, so that a linear gradient cancels in each pair. LVS
# merges the parallel halves back into the schematic's single devices.
foreach name {MA MAC MP1 MP2} {
    lassign $size($name) w l nf
    foreach part {a b} { set size($name$part) [list [expr {$w / 2.0}] $l [expr {$nf / 2}]] }
}

# Shapes, in um on the 5 nm grid

proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

set levels {li m1 m2 m3 m4 m5}
set cuts {mcon via1 via2 via3 via4}
set margin {0 0.06 0.06 0.06 0.06 0.12}

# Via stack over a rectangle
proc vias {from to x1 y1 x2 y2} {
    global levels cuts margin
    set a [lsearch $levels $from]
    set b [lsearch $levels $to]
    for {set i $a} {$i <= $b} {incr i} {
        set m [lindex $margin $i]
        rect [lindex $levels $i] [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    }
    for {set i $a} {$i < $b} {incr i} { rect [lindex $cuts $i] $x1 $y1 $x2 $y2 }
}

# Via stack centred on x y
proc via {from to x y {w 0.32} {h 0.32}} {
    vias $from $to [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# m3 between two m2 points
proc riser {x y1 y2 {w 0.4}} {
    via m2 m3 $x $y1
    via m2 m3 $x $y2
    vwire m3 $x $y1 $y2 $w
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Substrate or well tap
proc tap {x1 y1 x2 y2 {kind p}} {
    rect ${kind}sd [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
    rect li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect ${kind}sc $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
}

# Tap ring on contact centre lines
proc ring {x1 y1 x2 y2 {kind p}} {
    tap [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y1 + 0.15}] $kind
    tap [expr {$x1 - 0.15}] [expr {$y2 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}] $kind
    tap [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x1 + 0.15}] [expr {$y2 + 0.15}] $kind
    tap [expr {$x2 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}] $kind
}

# Devices

# The generators draw wrongly unless Magic works in internal units. gencell_makecell also
# skips the generator's parameter check, which would stretch Rdamp to 1.65 um long.
proc place {model x y params {orient {}}} {
    global made
    set key "$model $params"
    if {![info exists made($key)]} {
        units internal
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
        units microns
    }
    getcell $made($key) {*}$orient child 0 0 parent [grid $x] [grid $y]
}

# Finger pitch, with the gate stretched to 0.185 um between fingers
proc pitch {l nf} {
    set half [expr {ceil(($nf > 1 ? max($l, 0.185) : $l) * 100 - 1e-6) / 200.0}]
    expr {2 * $half + 0.29}
}

# M1 and M2 get a gate contact at both ends of every finger, which quarters the
# distributed gate resistance; see proc gate for the bars that make it legal
set both_ends {M1 M2}

proc mos {name model x y} {
    global size dev both_ends
    lassign $size($name) w l nf
    set wf [expr {$w / double($nf)}]
    set params [list w $wf l $l nf $nf guard 0]
    if {$name in $both_ends} { lappend params min_allc 0 }
    place $model $x $y $params
    set pad [expr {[string match p* $model] ? 0.205 : 0.16}]
    set dev($name) [dict create x $x y $y wf $wf l $l nf $nf pitch [pitch $l $nf] pad $pad]
}

# x of source/drain stripe k, 0 to nf from the left
proc stripe {name k} {
    dict with ::dev($name) {}
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

# m2 bar, y from the device centre, with via1 on every stripe of one parity
proc bar {name parity y1 y2 {x1 {}} {x2 {}}} {
    dict with ::dev($name) {}
    set first [stripe $name $parity]
    set last [stripe $name [expr {$nf - ($nf - $parity) % 2}]]
    if {$x1 eq {}} { set x1 [expr {$first - 0.19}] }
    if {$x2 eq {}} { set x2 [expr {$last + 0.19}] }
    rect m2 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set s [stripe $name $k]
        rect m1 [expr {$s - 0.13}] [expr {$y + $y1}] [expr {$s + 0.13}] [expr {$y + $y2}]
        rect via1 [expr {$s - 0.13}] [expr {$y + $y1 + 0.06}] [expr {$s + 0.13}] [expr {$y + $y2 - 0.06}]
    }
}

# m1 from stripe k of a single finger sideways out to x, level with the device centre
proc spur {name k to} {
    dict with ::dev($name) {}
    set s [stripe $name $k]
    rect m1 [expr {min($s, $to) - 0.115}] [expr {$y - 0.2}] [expr {max($s, $to) + 0.115}] [expr {$y + 0.2}]
}

# Centre line of a gate strap
proc strap {name side} {
    dict with ::dev($name) {}
    expr {$y + ($side eq "top" ? 1 : -1) * ($wf / 2 + $pad + 0.38)}
}

# Below L 0.26 the generator alternates the poly contacts between the two sides, so both
# straps are drawn and joined at the ends. A single finger gets both as well, because its
# bare contact pad is under the m1 minimum area.
proc gate {name} {
    dict with ::dev($name) {}
    set sides [expr {$nf == 1 || $l < 0.26 ? {top bottom} : {top}}]
    set x1 [expr {[stripe $name 0] + $pitch / 2 - 0.23}]
    set x2 [expr {[stripe $name $nf] - $pitch / 2 + 0.23}]
    if {$nf > 1 && $l < 0.26} {
        set x1 [expr {[stripe $name 0] - 0.505}]
        set x2 [expr {[stripe $name $nf] + 0.505}]
        foreach x [list $x1 [expr {$x2 - 0.23}]] {
            rect m1 $x [expr {[strap $name bottom] - 0.3}] [expr {$x + 0.23}] [expr {[strap $name top] + 0.3}]
        }
    }
    foreach side $sides {
        set c [strap $name $side]
        rect m1 $x1 [expr {$c - 0.3}] $x2 [expr {$c + 0.3}]
    }

    # With a contact on both ends of every finger the neighbouring poly and li pads
    # sit closer than their spacing rules, so each row of pads is merged into one bar.
    if {$name in $::both_ends} {
        set x1 [expr {[stripe $name 0] + 0.1}]
        set x2 [expr {[stripe $name $nf] - 0.1}]
        foreach sign {1 -1} {
            set near [expr {$y + $sign * ($wf / 2 + 0.11)}]
            set far [expr {$y + $sign * ($wf / 2 + 0.44)}]
            rect poly $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
            set near [expr {$y + $sign * ($wf / 2 + 0.19)}]
            set far [expr {$y + $sign * ($wf / 2 + 0.36)}]
            rect li $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
        }
    }
}

# Dummy finger, all on one m1 plate that reaches the taps at ylo and yhi
proc dummy {x y wf l ylo yhi} {
    place nfet_01v8 [expr {$x + 0.22}] $y [list w $wf l $l nf 1 guard 0]
    rect m1 [expr {$x - 0.115}] $ylo [expr {$x + 0.555}] $yhi
}

# Row of devices from stripe x, with dummies between them; returns the last stripe. An
# entry {name pad} gets a second dummy pad um out on each side, which centres a short
# device under a longer one in the next row.
proc row {items model x y ylo yhi} {
    global size
    foreach item $items {
        lassign $item name pad
        lassign $size($name) w l nf
        set wf [expr {$w / double($nf)}]
        dummy $x $y $wf $l $ylo $yhi
        if {$pad ne {}} {
            set x [expr {$x + $pad}]
            dummy $x $y $wf $l $ylo $yhi
        }
        set x [expr {$x + 1.42}]
        set span [expr {$nf * [pitch $l $nf]}]
        mos $name $model [expr {$x + $span / 2}] $y
        set x [expr {$x + $span + 0.98}]
        if {$pad ne {}} {
            dummy $x $y $wf $l $ylo $yhi
            set x [expr {$x + $pad}]
        }
    }
    dummy $x $y $wf $l $ylo $yhi
    expr {$x + 0.44}
}

# The kit has generators for its standard widths only. Any other width is drawn by the
# narrowest one, widened, and extracts as the generic res_high_po.
proc resistor {name x y {orient {}}} {
    global size dev
    lassign $size($name) w l
    set kind [string map {. p} [format %.2f $w]]
    if {$kind ni {0p35 0p69 1p41 2p85 5p73}} { set kind 0p35 }
    place res_high_po_$kind $x $y [list w $w l $l guard 0] $orient
    set dev($name) [dict create x $x y $y l $l]
}

# Centre line of a resistor's contact head
proc head {name side} {
    dict with ::dev($name) {}
    expr {$y + ($side eq "top" ? 1 : -1) * ($l / 2 + 1.0)}
}

proc bridge {a b side} {
    set y [head $a $side]
    rect m1 [dict get $::dev($a) x] [expr {$y - 0.8}] [dict get $::dev($b) x] [expr {$y + 0.8}]
}

# MIM array from the lower left corner of its bottom plate
proc mim {name x y} {
    global size dev
    lassign $size($name) w l nx ny
    set dx [expr {$w + 3.06}]
    set dy [expr {$l + 1.6}]
    set width [expr {$nx * $dx - 1.2}]
    set height [expr {$ny * $dy - 1.2}]
    place cap_mim_m3_1 [expr {$x + $width / 2}] [expr {$y + $height / 2}] [list w $w l $l nx $nx ny $ny]
    set dev($name) [dict create x $x y $y w $w l $l nx $nx ny $ny dx $dx dy $dy \
        x2 [expr {$x + $width}] y2 [expr {$y + $height}]]
}

# Top plate of unit i j
proc unit {name i j} {
    dict with ::dev($name) {}
    set ux [expr {$x + $i * $dx + 0.2}]
    set uy [expr {$y + $j * $dy + 0.2}]
    list $ux $uy [expr {$ux + $w}] [expr {$uy + $l}]
}

# m4 strip on the bottom plates of column i
proc strip {name i} { expr {[lindex [unit $name $i 0] 2] + 1.4} }

# The generator joins no bottom plates across columns
proc plates {name} {
    dict with ::dev($name) {}
    for {set i 1} {$i < $nx} {incr i} {
        rect m3 [expr {$x + $i * $dx - 1.2}] $y [expr {$x + $i * $dx}] $y2
    }
    for {set j 1} {$j < $ny} {incr j} {
        rect m3 $x [expr {$y + $j * $dy - 1.2}] $x2 [expr {$y + $j * $dy}]
    }
}

# via4 on every top plate. Magic flags via4 over the cell's own via3 as an overlap between
# cells; the flattened layout that is signed off is clean.
proc tops {name {half 4}} {
    dict with ::dev($name) {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            lassign [unit $name $i $j] x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2}]
            set cy [expr {($y1 + $y2) / 2}]
            vias m4 m5 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
        }
    }
}

cellname create lna_core
load lna_core
units microns
drc off

# Floor plan: RF, trim and bias parts along the bottom edge under their buses, the PMOS
# mirror in a row of its own over the buses, decoupling on top
set yA 14.0
set yB 22.2
set yC 29.3
set ybus(rb) 43.5
set ybus(pbias) 45.5
set ybus(nbias) 47.5
set ybus(vcas) 49.5
set yrail 54.0
set ypmos 70.0
set ywell [expr {$ypmos + 14.5}]
set ytop [expr {$ywell + 2.8}]

# gm: DC block at the input corner, top plates on the gate
mim Cblk 2 4
plates Cblk
tops Cblk 5
lassign [unit Cblk 0 0] x1 y1 x2 y2
lassign [unit Cblk 1 1] x3 y3 x4 y4
set xgate [expr {$x4 - 5}]
rect m5 [expr {$x1 + 5}] [expr {$y1 + 5}] $xgate [expr {$y4 - 5}]
set xin [expr {($x1 + $x2) / 2}]
rect m3 [expr {$xin - 5}] 0 [expr {$xin + 5}] [expr {[dict get $dev(Cblk) y] + 1}]

# gm: M1 and M2 in row A, the cascodes in row B over them and the replicas in row C on
# top, each pair centred on MB
set xrow [expr {[dict get $dev(Cblk) x2] + 8.08}]
set pad [expr {([lindex $size(MB) 2] - [lindex $size(MBC) 2]) * [pitch 0.15 2] / 2}]
set rowA [row {M1 M2} nfet_01v8 $xrow $yA [expr {$yA - 4.1}] [expr {$yA + 4.1}]]
set rowB [row [list MACa [list MBC $pad] MACb MCC] nfet_01v8 $xrow $yB [expr {$yB - 4.1}] [expr {$yB + 4.1}]]
set rowC [row {MAa MB MAb} nfet_01v8 $xrow $yC [expr {$yB + 4.1}] [expr {$yC + 3}]]
set ringleft [expr {$xrow - 1.2}]
set ringright [expr {max($rowA, $rowB, $rowC) + 1.2}]
set ringtop [expr {$yC + 3}]
ring $ringleft [expr {$yA - 4.1}] $ringright $ringtop
foreach y [list $yA $yB] { tap $ringleft [expr {$y + 3.95}] $ringright [expr {$y + 4.25}] }
foreach name {M1 M2 MACa MBC MACb MCC MAa MB MAb} { gate $name }
via m1 m3 [expr {$ringleft + 1.2}] $ringtop 1.6 0.3
vwire m3 [expr {$ringleft + 1.2}] $ringtop [expr {$yrail + 0.5}] 2
via m3 m4 [expr {$ringleft + 1.2}] $yrail 1.6 0.6

# src, d1 and tank; M1's fingers are half as wide as M2's
bar M1 0 -0.95 -0.35
bar M1 1 0.35 0.95
bar M2 0 0.35 2.2
bar M2 1 -2.2 -0.35
rect m2 [stripe M1 1] [expr {$yA + 0.35}] [stripe M2 0] [expr {$yA + 2.2}]
set xsrc [dict get $dev(M1) x]
set xtank [dict get $dev(M2) x]
foreach x [list $xsrc $xtank] {
    vias m2 m3 [expr {$x - 1}] [expr {$yA - 2.14}] [expr {$x + 1}] [expr {$yA - 0.41}]
    vwire m3 $x 0 [expr {$yA - 0.4}] 2.2
}

# gate: DC block to M1 on m5, down to m4 clear of the bottom plate contacts
set ygate [strap M1 bottom]
set xjog [expr {[dict get $dev(Cblk) x2] + 4}]
via m1 m4 [expr {[stripe M1 0] - 0.325}] $ygate 0.5
hwire m4 $ygate $xjog [stripe M1 0] 0.6
via m4 m5 $xjog $ygate 1.4 1.4
hwire m5 $ygate [expr {$xgate - 1}] $xjog 1.6

# Rfeed from the gate to nbias
set half [expr {[lindex $size(Rfeed) 1] / 2 + 1.0}]
set xfeed [expr {[strip Cblk 1] + $half + 2.5}]
set yfeed 40.0
resistor Rfeed $xfeed $yfeed 90
foreach x [list [expr {$xfeed - $half}] [expr {$xfeed + $half}]] {
    vias m1 m2 [expr {$x - 0.9}] [expr {$yfeed - 0.13}] [expr {$x + 0.9}] [expr {$yfeed + 0.13}]
}
via m2 m5 [expr {$xfeed - $half}] $yfeed 1.2 1.2
hwire m5 $yfeed [expr {$xgate - 1}] [expr {$xfeed - $half + 0.8}] 1.6
riser [expr {$xfeed + $half}] $yfeed $ybus(nbias)
tap [expr {$xfeed - $half + 1.5}] [expr {$yfeed - 2.15}] [expr {$xfeed + $half - 1.5}] [expr {$yfeed - 1.85}]
via m1 m3 [expr {$ringleft + 1.2}] [expr {$yfeed - 2}] 1.6 0.3

# MA and its cascode MAC set nbias, with ad between them; each half of MA has its outer
# stripes on vss through the dummy beside it
foreach {part side} {a left b right} {
    set nf [dict get $dev(MA$part) nf]
    if {$side eq "left"} {
        bar MA$part 0 0.35 0.95 [expr {[stripe MA$part 0] - 1.5}]
        set x [expr {[stripe MA$part 0] - 1.2}]
    } else {
        bar MA$part 0 0.35 0.95 {} [expr {[stripe MA$part $nf] + 1.5}]
        set x [expr {[stripe MA$part $nf] + 1.2}]
    }
    via m1 m2 $x [expr {$yC + 0.65}] 0.26 0.6
    bar MA$part 1 -0.95 -0.35
    bar MAC$part 0 0.35 2.2
    bar MAC$part 1 -2.2 -0.35
    rect m2 [expr {[stripe MA$part 1] - 0.19}] [expr {$yB + 0.35}] [expr {[stripe MA$part [expr {$nf - 1}]] + 0.19}] [expr {$yC - 0.35}]
}

# The two halves' ad meet on m4 over MB, clear of the risers on m3
foreach part {a b} { via m2 m4 [stripe MA$part 3] [expr {$yB + 4.1}] 0.32 0.5 }
hwire m4 [expr {$yB + 4.1}] [stripe MAa 3] [stripe MAb 3] 0.6

# MB and its cascode MBC from rb to pbias, with bc between them
bar MB 0 0.35 0.95
bar MB 1 -0.95 -0.35
bar MBC 0 0.35 2.2
bar MBC 1 -2.2 -0.35
rect m2 [expr {[stripe MBC 0] - 0.19}] [expr {$yB + 0.35}] [expr {[stripe MBC [dict get $dev(MBC) nf]] + 0.19}] [expr {$yC - 0.35}]

# nbias on the top straps of row C, down to the drains of both halves of MAC
set ynbias [strap MB top]
set nf [dict get $dev(MAb) nf]
hwire m2 $ynbias [expr {[stripe MAa 0] - 0.39}] [expr {[stripe MAb $nf] + 0.39}] 0.44
foreach name {MAa MB MAb} {
    set nf [dict get $dev($name) nf]
    for {set k 0} {$k <= $nf} {incr k 4} { via m1 m2 [expr {[stripe $name $k] + 0.24}] $ynbias 0.26 0.32 }
}
foreach part {a b} {
    riser [stripe MAC$part 1] [expr {$yB - 1.3}] $ybus(nbias)
    via m2 m3 [stripe MAC$part 1] $ynbias
}
riser [stripe MB 4] [expr {$yC + 0.65}] $ybus(rb)
riser [stripe MBC 3] [expr {$yB - 1.3}] $ybus(pbias)

# vcas: one m2 plate between the top straps of M2 and the bottom straps of row B
set yvcas [strap MACa bottom]
set xvcas [expr {$rowB + 1.4}]
rect m2 [expr {[stripe M2 0] - 0.3}] [expr {[strap M2 top] - 0.24}] [expr {[stripe M2 20] + 0.3}] [expr {$yvcas + 0.22}]
for {set k 0} {$k <= 20} {incr k 2} { via m1 m2 [stripe M2 $k] [strap M2 top] }
hwire m2 $yvcas [stripe MACa 1] $xvcas 0.44
foreach {name k} {MACa 1 MACa 3 MBC 1 MBC 7 MBC 15 MACb 1 MACb 3} { via m1 m2 [stripe $name $k] $yvcas }
riser $xvcas $yvcas $ybus(vcas)

# MCC as a diode on vcas, its source through RC to vss
set h [expr {[dict get $dev(MCC) wf] / 2 - 0.25}]
bar MCC 1 -$h -0.2
bar MCC 0 0.2 $h
via m1 m2 [expr {[stripe MCC 1] - [dict get $dev(MCC) pitch] / 2}] [strap MCC bottom]
rect m2 [expr {[stripe MCC 1] - 0.19}] $yvcas [expr {[stripe MCC 1] + 0.19}] [expr {$yB - 0.2}]
set xcx [stripe MCC 0]
set xrc [expr {$xcx - [lindex $size(RC) 1] / 2 - 1.0}]
set yrc 35.0
resistor RC $xrc $yrc 90
set xend [expr {2 * $xrc - $xcx}]
via m2 m3 $xcx [expr {$yB + 0.6}]
vwire m3 $xcx [expr {$yB + 0.6}] $yrc
vias m1 m3 [expr {$xcx - 0.9}] [expr {$yrc - 0.16}] [expr {$xcx + 0.9}] [expr {$yrc + 0.16}]
rect m1 [expr {$xend - 0.25}] $ringtop [expr {$xend + 0.25}] $yrc

# trim: one column of unit MIMs per bit
set xtrim [expr {$ringright + 4}]
set column 0
foreach cap {C2 C1 C0} {
    mim $cap [expr {$xtrim + $column * 7}] 6
    lassign [unit $cap 0 0] x1 y1 x2 y2
    vwire m4 [expr {($x1 + $x2) / 2}] 3 [expr {$y1 + 1}] [expr {$x2 - $x1 - 0.8}]
    incr column
}
hwire m4 3 [expr {$xtank - 1}] [dict get $dev(C0) x2] 3
vias m3 m4 [expr {$xtank - 1}] 1.6 [expr {$xtank + 1}] 4.4

# trim: switches above their columns
set ytrim [expr {[dict get $dev(C2) y2] + 5.8}]
foreach {switch cap bit} {MT2 C2 2 MT1 C1 1 MT0 C0 0} {
    mos $switch nfet_01v8 [strip $cap 0] $ytrim
    gate $switch
    bar $switch 0 0.35 2.2
    bar $switch 1 -2.2 -0.35
    set x [stripe $switch 1]
    via m2 m4 $x [expr {$ytrim - 1.275}] 0.4 1.2
    vwire m4 $x [expr {[dict get $dev($cap) y2] - 1}] [expr {$ytrim - 1}] 0.6
    vwire m2 [stripe $switch 0] [expr {$ytrim + 1}] [expr {$ytrim + 4.1}]
    via m1 m2 [stripe $switch 0] [expr {$ytrim + 4.1}] 0.26 0.3
    set x [expr {[dict get $dev($switch) nf] > 1 ? [stripe $switch 0] - 0.39 : [dict get $dev($switch) x]}]
    via m1 m2 $x [strap $switch bottom] 0.26 0.32
    vwire m2 $x 0 [strap $switch bottom]
    pin tank_trim$bit m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1
}
set trimleft [expr {[stripe MT2 0] - 1.5}]
ring $trimleft [expr {$ytrim - 4.1}] [expr {[stripe MT0 1] + 1.5}] [expr {$ytrim + 4.1}]
via m1 m3 [expr {$trimleft + 1.2}] [expr {$ytrim + 4.1}] 1.6 0.3
vwire m3 [expr {$trimleft + 1.2}] [expr {$ytrim + 4.1}] [expr {$yrail + 0.5}] 2
via m3 m4 [expr {$trimleft + 1.2}] $yrail 1.6 0.6

# bias: Rb and its trim arms, 1.6 um apart
set xbias [expr {[dict get $dev(C0) x2] + 6}]
set yres 24.5
set yswitch 10.5
set wmain [lindex $size(Rmain) 0]
set warm [lindex $size(R2) 0]
resistor Rmain [expr {$xbias + 1.135 + $wmain / 2}] $yres
set x [expr {$xbias + 1.135 + $wmain + 1.6 + $warm / 2}]
foreach name {R2 R1A R1B R0A R0B R0C R0D RH} {
    resistor $name $x $yres
    set x [expr {$x + $warm + 1.6}]
}
set xmain [dict get $dev(Rmain) x]
set reach [expr {$wmain / 2 - 0.6}]
rect m2 [expr {$xmain - $reach - 0.2}] [expr {$yres + 5.55}] [expr {[dict get $dev(RH) x] + 0.6}] [expr {$yres + 6.25}]
vias m1 m2 [expr {$xmain - $reach}] [expr {$yres + 5.7}] [expr {$xmain + $reach}] [expr {$yres + 6.1}]
set reach [expr {$warm / 2 - 0.6}]
foreach name {R2 R1A R0A RH} {
    set x [dict get $dev($name) x]
    vias m1 m2 [expr {$x - $reach}] [expr {$yres + 5.7}] [expr {$x + $reach}] [expr {$yres + 6.1}]
}
bridge R1A R1B bottom
bridge R0A R0B bottom
bridge R0B R0C top
bridge R0C R0D bottom
set reach [expr {$wmain / 2 - 0.5}]
rect m1 [expr {$xmain - $reach}] [expr {$yres - 8}] [expr {$xmain + $reach}] [expr {[head Rmain bottom] + 0.3}]
riser [expr {$xmain + 1.5}] [expr {$yres + 5.9}] $ybus(rb)

# bias: arm switches under their arms
foreach {switch arm side} {MS2 R2 bottom MS1 R1B top MS0 R0D top MSH RH bottom} {
    mos $switch nfet_01v8 [dict get $dev($arm) x] $yswitch
    gate $switch
    set h [expr {[dict get $dev($switch) wf] / 2 - 0.1}]
    bar $switch 1 0.2 $h
    bar $switch 0 -$h -0.2 [expr {[stripe $switch 0] - 1.2}]
    vwire m2 [expr {[stripe $switch 0] - 1}] [expr {$yswitch - 4.1}] [expr {$yswitch - 0.5}]
    via m1 m2 [expr {[stripe $switch 0] - 1}] [expr {$yswitch - 4.1}] 0.26 0.3
    set x [stripe $switch 1]
    set y [expr {$side eq "top" ? [head $arm top] - 0.55 : [head $arm bottom]}]
    via m1 m3 $x $y 0.32 0.6
    via m2 m3 $x [expr {$yswitch + $h / 2 + 0.1}]
    vwire m3 $x [expr {$yswitch + $h / 2 + 0.1}] $y
}
foreach {switch bit} {MS2 2 MS1 1 MS0 0} {
    set x [expr {[dict get $dev($switch) nf] > 1 ? [stripe $switch 0] - 0.39 : [dict get $dev($switch) x]}]
    via m1 m3 $x [strap $switch bottom]
    vwire m3 $x 0 [strap $switch bottom]
    pin bias_trim$bit m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1
}

# hg: straight up to the gate of MSH
set xhg [expr {[stripe MSH 0] - 0.39}]
via m1 m3 $xhg [strap MSH bottom]
vwire m3 $xhg 0 [strap MSH bottom]
pin hg m3 [expr {$xhg - 0.3}] 0 [expr {$xhg + 0.3}] 1

set biasright [expr {[dict get $dev(RH) x] + $warm / 2 + 1.8}]
ring $xbias [expr {$yswitch - 4.1}] $biasright [expr {$yres - 8}]
ring $xbias [expr {$yres - 8}] $biasright [expr {$yres + 8}]
via m1 m3 [expr {$xbias + 1.5}] [expr {$yres + 8}] 1.6 0.3
vwire m3 [expr {$xbias + 1.5}] [expr {$yres + 8}] [expr {$yrail + 0.5}] 2
via m3 m4 [expr {$xbias + 1.5}] $yrail 1.6 0.6

# startup: MPU in a small n-well of its own with the power-down PMOS, under the ring of
# the start-up and power-down NMOS
set ysmall 18.5
set ypullup [expr {$ysmall + 9}]
set xpu [expr {$biasright + 22}]
mos MPU pfet_01v8 $xpu $ypullup
gate MPU
set xkick [stripe MPU 0]
set smallleft [expr {$xkick - 2}]
set smallright [expr {[stripe MPU 1] + 1.3}]
set ysmalltop [expr {$ysmall + 14.5}]
rect m2 [expr {$smallleft - 0.15}] [expr {$ysmall + 0.35}] [expr {$smallright + 0.15}] [expr {$ysmall + 4}]
foreach x [list $smallleft $smallright] { via m1 m2 $x [expr {$ysmall + 2.175}] 0.3 3 }
rect nwell [expr {$smallleft - 0.6}] [expr {$ysmall - 14.1}] [expr {$smallright + 0.6}] [expr {$ysmalltop + 0.6}]
ring $smallleft [expr {$ysmall - 13.5}] $smallright $ysmalltop n

# startup: MPU source on the ring, gate on en_b
rect m1 [expr {[stripe MPU 1] - 0.115}] [expr {$ypullup - 0.21}] $smallright [expr {$ypullup + 0.21}]
via m1 m3 [dict get $dev(MPU) x] [strap MPU top]

# startup: MSENSE over MSENSE2 senses nbias and vcas, MKICK pulls pbias down
set xstart [expr {$xkick - 6.5}]
set ystart 39.0
mos MSENSE2 nfet_01v8 [expr {$xstart + 2}] $ystart
mos MSENSE nfet_01v8 [expr {$xstart + 5}] $ystart
mos MKICK nfet_01v8 [expr {$xstart + 8}] $ystart
foreach name {MSENSE2 MSENSE MKICK} { gate $name }
foreach name {MSENSE2 MKICK} {
    set x [stripe $name 0]
    via m1 m2 $x $ystart 0.26 0.6
    vwire m2 $x [expr {$ystart - 3.5}] $ystart
    via m1 m2 $x [expr {$ystart - 3.5}] 0.26 0.3
}
foreach {name k} {MSENSE2 1 MSENSE 0 MSENSE 1} { via m1 m2 [stripe $name $k] $ystart 0.26 0.6 }
hwire m2 $ystart [stripe MSENSE2 1] [stripe MSENSE 0]
hwire m2 $ystart [stripe MSENSE 1] [expr {$xkick + 0.2}]
via m1 m2 $xkick $ypullup 0.26 0.26
vwire m2 $xkick $ypullup [expr {[strap MKICK top] + 0.22}]
via m1 m2 [dict get $dev(MKICK) x] [strap MKICK top]
hwire m2 [strap MKICK top] [expr {$xkick - 0.2}] [dict get $dev(MKICK) x] 0.44
foreach {name net} {MSENSE2 vcas MSENSE nbias} {
    set x [dict get $dev($name) x]
    via m1 m3 $x [strap $name top]
    vwire m3 $x [strap $name top] $ybus($net)
    via m2 m3 $x $ybus($net)
}
via m1 m3 [stripe MKICK 1] $ystart 0.32 0.6
vwire m3 [stripe MKICK 1] $ystart $ybus(pbias)
via m2 m3 [stripe MKICK 1] $ybus(pbias)
via m1 m3 [expr {$xstart + 0.8}] [expr {$ystart + 3.5}] 1.2 0.3
vwire m3 [expr {$xstart + 0.8}] [expr {$ystart + 3.5}] [expr {$yrail + 0.5}] 1.2
via m3 m4 [expr {$xstart + 0.8}] $yrail 1.2 0.6

# power-down: switches on either side of the start-up devices, in their ring
set xen [expr {$xpu + 3}]
set yenb [expr {$ystart + 2.5}]
mos MNOFF nfet_01v8 [expr {$xpu - 17.9}] $ystart
mos MCOFF nfet_01v8 [expr {$xpu - 14.9}] $ystart
mos MKOFF nfet_01v8 $xpu $ystart
mos MINN nfet_01v8 $xen $ystart
ring [expr {[dict get $dev(MNOFF) x] - 2}] [expr {$ystart - 3.5}] [expr {$xen + 2}] [expr {$ystart + 3.5}]

# Source and drain leave sideways on m1, because the stripes of these short
# fingers are too close together for a via on each
foreach name {MNOFF MCOFF MKOFF MINN} {
    set x [dict get $dev($name) x]
    gate $name
    spur $name 0 [expr {$x - 0.9}]
    spur $name 1 [expr {$x + 0.9}]
    set x [expr {$name eq "MKOFF" ? $x + 0.9 : $x - 0.9}]
    vwire m1 $x [expr {$ystart - 3.5}] $ystart 0.23
}

# drains to nbias, vcas and kick
foreach {name net} {MNOFF nbias MCOFF vcas} {
    set x [expr {[dict get $dev($name) x] + 0.9}]
    via m1 m3 $x $ystart
    vwire m3 $x $ystart $ybus($net)
    via m2 m3 $x $ybus($net)
}
set x [expr {[dict get $dev(MKOFF) x] - 0.9}]
via m1 m2 $x $ystart 0.26 0.26
vwire m2 $x $ystart [strap MKICK top]
hwire m2 [strap MKICK top] [dict get $dev(MKICK) x] $x 0.44

# power-down: MPOFF and MINP in the small well, under its vdd plate
set yoff 11.5
mos MPOFF pfet_01v8 $xkick $yoff
mos MINP pfet_01v8 [expr {$xpu - [pitch 0.15 1] / 2}] [expr {$yoff - 0.5}]
foreach name {MPOFF MINP} { gate $name }
bar MPOFF 0 -0.9 -0.2 [expr {[stripe MPOFF 0] - 0.8}]
bar MPOFF 1 0.2 0.9
bar MINP 0 -0.45 -0.07 [expr {[stripe MINP 0] - 0.8}]
bar MINP 1 0.07 0.45
foreach name {MPOFF MINP} {
    vwire m2 [expr {[stripe $name 0] - 0.6}] [expr {[dict get $dev($name) y] - 0.3}] [expr {$ysmall + 0.5}]
}
riser [stripe MPOFF 1] [expr {$yoff + 0.55}] $ybus(pbias)

# en_b: from MINP past the gates of MPU and MKOFF to its own line over the start-up ring
vwire m2 [stripe MINP 1] [expr {$yoff - 0.3}] [expr {$yoff + 1.2}]
riser [stripe MINP 1] [expr {$yoff + 1.2}] $yenb
via m1 m3 [dict get $dev(MKOFF) x] [strap MKOFF bottom]
set x [expr {$xen + 0.9}]
via m1 m2 $x $ystart 0.26 0.26
vwire m2 $x $ystart $yenb
foreach name {MNOFF MCOFF} {
    set x [dict get $dev($name) x]
    via m1 m2 $x [strap $name top] 0.26 0.26
    vwire m2 $x [strap $name top] $yenb
}
hwire m2 $yenb [dict get $dev(MNOFF) x] [expr {$xen + 0.9}]

# en: from the bottom edge to the gates of MPOFF, MINP and MINN
foreach name {MPOFF MINP} { via m1 m2 [dict get $dev($name) x] [strap $name bottom] 0.26 0.26 }
hwire m2 [strap MPOFF bottom] [dict get $dev(MPOFF) x] $xen
via m2 m3 $xen [strap MPOFF bottom]
via m1 m3 $xen [strap MINN bottom]
vwire m3 $xen 0 [strap MINN bottom]
pin en m3 [expr {$xen - 0.3}] 0 [expr {$xen + 0.3}] 1

# bias: CV from vcas to vss beside the start-up
mim CV [expr {$smallright + 4}] 6
plates CV
tops CV 3
lassign [unit CV 0 0] x1 y1 x2 y2
lassign [unit CV 1 0] x3 y3 x4 y4
set ycv [expr {($y1 + $y2) / 2}]
set xcv [expr {($x3 + $x4) / 2}]
rect m5 [expr {($x1 + $x2) / 2 - 4}] [expr {$ycv - 4}] [expr {$xcv + 4}] [expr {$ycv + 4}]
vwire m5 $xcv $ycv [expr {$ybus(vcas) + 0.8}] 1.6
via m2 m5 $xcv $ybus(vcas) 1.2 1.2
set x [expr {($x1 + $x2) / 2 + 10}]
vwire m3 $x [expr {[dict get $dev(CV) y2] - 1}] [expr {$yrail + 0.5}] 2
via m3 m4 $x $yrail 1.6 0.6

# bias: CN from nbias to vss
mim CN [expr {[dict get $dev(CV) x2] + 3}] 6
lassign [unit CN 0 0] x1 y1 x2 y2
set xcn [expr {($x1 + $x2) / 2}]
vwire m4 $xcn [expr {$y2 - 2}] 41 3
via m3 m4 $xcn 41 0.6 0.6
vwire m3 $xcn 41 $ybus(nbias)
via m2 m3 $xcn $ybus(nbias)
set x [expr {$xcn + 10}]
vwire m3 $x [expr {[dict get $dev(CN) y2] - 1}] [expr {$yrail + 0.5}] 2
via m3 m4 $x $yrail 1.6 0.6

# bias: lvt PMOS mirror in one n-well over the buses, gates on one m1 strap along the top
set wellleft 4.0
set x [expr {$wellleft + 1.3}]
foreach name {MP1a MP2a MP2b MP1b MP3} {
    lassign $size($name) w l nf
    set span [expr {$nf * [pitch $l $nf]}]
    mos $name pfet_01v8_lvt [expr {$x + $span / 2}] $ypmos
    gate $name
    bar $name 0 0.35 4
    bar $name 1 -4 -0.35
    set x [expr {$x + $span + 2}]
}
set wellright [expr {$x - 0.7}]
set ygates [strap MP1a top]
rect m1 [expr {[stripe MP1a 32] - 0.4}] [expr {$ygates - 0.3}] [expr {[stripe MP3 0] + 0.4}] [expr {$ygates + 0.3}]
rect m2 [expr {$wellleft - 0.15}] [expr {$ypmos + 0.35}] [expr {$wellright + 0.15}] [expr {$ypmos + 4}]
foreach x [list $wellleft $wellright] { via m1 m2 $x [expr {$ypmos + 2.175}] 0.3 3 }
rect nwell [expr {$wellleft - 0.6}] [expr {$ypmos - 14.1}] [expr {$wellright + 0.6}] [expr {$ywell + 0.6}]
ring $wellleft [expr {$ypmos - 13.5}] $wellright $ywell n

# drains down to their buses; MP2 is the diode, so its risers start on the gate strap
foreach name {MP1a MP1b} { riser [stripe $name 31] [expr {$ypmos - 2}] $ybus(nbias) }
foreach name {MP2a MP2b} {
    set x [stripe $name 15]
    via m1 m3 $x $ygates
    vwire m3 $x $ybus(pbias) $ygates
    via m2 m3 $x [expr {$ypmos - 2}]
    via m2 m3 $x $ybus(pbias)
}
riser [stripe MP3 1] [expr {$ypmos - 2}] $ybus(vcas)

# vdd: the well's top edge under the decoupling's vdd plate, and the small well below
foreach name {MP1a MP2a MP2b MP1b MP3} { via m1 m5 [dict get $dev($name) x] $ywell 1.4 1.4 }
via m1 m5 [expr {$smallleft + 0.5}] $ysmalltop 1.4 1.4
vwire m5 [expr {$smallleft + 0.5}] $ysmalltop [expr {$ypmos - 13.5}] 1.6
via m1 m5 [expr {$smallleft + 0.5}] [expr {$ypmos - 13.5}] 1.4 1.4

# bias: CP from vdd to pbias beside the mirror
mim CP [expr {$wellright + 4}] [expr {$ypmos - 10}]
tops CP 3
lassign [unit CP 0 0] x1 y1 x2 y2
set xcp [expr {($x1 + $x2) / 2}]
vwire m5 $xcp [expr {($y1 + $y2) / 2}] [expr {$ytop + 1}] 3.0
set xcpb [expr {$x2 - 3}]
vwire m3 $xcpb $ybus(pbias) [expr {[dict get $dev(CP) y] + 1}] 2
via m2 m3 $xcpb $ybus(pbias)

# vss: one m4 rail over the buses, up to the bottom plates of Crf between the mirror halves
hwire m4 $yrail 0 [dict get $dev(CP) x2] 1.0
set straps [list [expr {$wellleft - 2.2}] [expr {$wellright + 2}]]
foreach {left right} {MP1a MP2a MP2a MP2b MP2b MP1b MP1b MP3} {
    lappend straps [expr {([stripe $left [dict get $dev($left) nf]] + [stripe $right 0]) / 2}]
}
foreach x $straps {
    vwire m4 $x $yrail [expr {$ytop - 0.4}] 1.0
    via m3 m4 $x [expr {$ytop - 0.7}] 0.6 0.6
    vwire m3 $x [expr {$ytop - 1}] [expr {$ytop + 0.3}] 1.2
}

# bias buses
hwire m2 $ybus(rb) [stripe MB 4] [expr {$xmain + 1.5}] 0.8
hwire m2 $ybus(pbias) [stripe MBC 3] $xcpb 0.8
hwire m2 $ybus(nbias) [stripe MACa 1] $xcn 0.8
hwire m2 $ybus(vcas) $xvcas [stripe MP3 1] 0.8

# decoupling: Crf on vss below Cbulk on damp, all top plates under one vdd m5 plate that
# reaches down over the mirror's well
mim Crf 0 $ytop
mim Cbulk 0 [expr {[dict get $dev(Crf) y2] + 7.2}]
foreach name {Crf Cbulk} {
    plates $name
    tops $name
}
set xright [dict get $dev(Crf) x2]
rect m5 0 [expr {$ywell - 0.7}] $xright [dict get $dev(Cbulk) y2]

# decoupling: Rdamp between the two bottom plates
set xdamp [expr {$xright - 12}]
set ydamp [expr {[dict get $dev(Crf) y2] + 3.6}]
lassign $size(Rdamp) w l
place res_generic_po $xdamp $ydamp [list w $w l $l guard 0]
vias m1 m3 [expr {$xdamp - 1.7}] [expr {$ydamp - 2.0}] [expr {$xdamp + 1.7}] [expr {$ydamp - 1.4}]
rect m3 [expr {$xdamp - 1.7}] [expr {[dict get $dev(Crf) y2] - 0.5}] [expr {$xdamp + 1.7}] [expr {$ydamp - 1.4}]
vias m1 m3 [expr {$xdamp - 1.7}] [expr {$ydamp + 1.4}] [expr {$xdamp + 1.7}] [expr {$ydamp + 2.0}]
rect m3 [expr {$xdamp - 1.7}] [expr {$ydamp + 1.4}] [expr {$xdamp + 1.7}] [expr {[dict get $dev(Cbulk) y] + 0.5}]
tap [expr {$xdamp + 5}] [expr {$ydamp - 2.5}] [expr {$xdamp + 5.3}] [expr {$ydamp - 0.6}]
rect m1 [expr {$xdamp + 1.6}] [expr {$ydamp - 2.0}] [expr {$xdamp + 5.3}] [expr {$ydamp - 1.4}]

# Pins: RF on the bottom edge toward the coils, supplies on the right
pin in m3 [expr {$xin - 5}] 0 [expr {$xin + 5}] 1
pin src m3 [expr {$xsrc - 1.1}] 0 [expr {$xsrc + 1.1}] 1
pin tank m3 [expr {$xtank - 1.1}] 0 [expr {$xtank + 1.1}] 1
pin vss m3 [expr {$xright - 2}] [expr {$ytop + 1}] $xright [expr {[dict get $dev(Crf) y2] - 1}]
pin vdd m5 [expr {$xright - 2}] [expr {[dict get $dev(Cbulk) y] + 1}] $xright [expr {[dict get $dev(Cbulk) y2] - 1}]

file mkdir $root/build/layout
gds write $root/build/layout/lna_core.gds
lef write $root/build/layout/lna_core.lef
quit -noprompt
