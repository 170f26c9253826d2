# lna_load layout on the kit's Magic device generators, placed and wired by hand
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_load.tcl

set root [file dirname [file dirname [file normalize [info script]]]]

# Sizes as in the schematic: MOS {W L nf}, resistors and MIMs {W L}

# de-Q: Rdeq near 1.2 kohm, MDQ 170 to 220 ohm on
array set size {MDQ {20 0.15 4}  Rdeq {1 24}}

# tap to 50 ohm: Ca 0.47 pF in series, Cb 0.4 pF to ground through Rtap, about 10 ohm
array set size {Ca {15.25 15.25}  Cb {14 14}  Rtap {5 1}}

# Shapes, in um on the 5 nm grid

proc grid {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hwire {layer y x1 x2 {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# Via stack over a rectangle
proc vias {from to x1 y1 x2 y2} {
    set levels {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set margin {0 0.06 0.06 0.06 0.06 0.12}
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
    vias $from $to [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# Substrate or well tap
proc tap {x1 y1 x2 y2 {kind p}} {
    foreach {layer m} [list ${kind}sd 0.13 li 0.08 m1 0.06 ${kind}sc 0 mcon 0] {
        rect $layer [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    }
}

# Tap ring on contact centre lines
proc ring {x1 y1 x2 y2 {kind p}} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        tap [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}] $kind
    }
}

# Devices: the generators draw wrongly unless Magic works in internal units
proc place {model x y params {orient {}}} {
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$params]
    units microns
    getcell $cell {*}$orient child 0 0 parent [grid $x] [grid $y]
}

# The finger pitch has the gate stretched to 0.185 um between fingers
proc mos {name model x y} {
    global size dev
    lassign $size($name) w l nf
    set wf [expr {$w / double($nf)}]
    place $model $x $y [list w $wf l $l nf $nf guard 0]
    set half [expr {ceil(($nf > 1 ? max($l, 0.185) : $l) * 100 - 1e-6) / 200.0}]
    set pad [expr {[string match p* $model] ? 0.205 : 0.16}]
    set dev($name) [dict create x $x y $y wf $wf l $l nf $nf pitch [expr {2 * $half + 0.29}] pad $pad]
}

# x of source/drain stripe k, 0 to nf from the left
proc stripe {name k} { dict with ::dev($name) {}; expr {$x + ($k - $nf / 2.0) * $pitch} }

# m2 bar, y from the device centre, with via1 on every stripe of one parity
proc bar {name parity y1 y2} {
    dict with ::dev($name) {}
    set x1 [expr {[stripe $name $parity] - 0.19}]
    set x2 [expr {[stripe $name [expr {$nf - ($nf - $parity) % 2}]] + 0.19}]
    rect m2 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set s [stripe $name $k]
        rect m1 [expr {$s - 0.13}] [expr {$y + $y1}] [expr {$s + 0.13}] [expr {$y + $y2}]
        rect via1 [expr {$s - 0.13}] [expr {$y + $y1 + 0.06}] [expr {$s + 0.13}] [expr {$y + $y2 - 0.06}]
    }
}

# Centre line of a gate strap
proc strap {name side} { dict with ::dev($name) {}; expr {$y + ($side eq "top" ? 1 : -1) * ($wf / 2 + $pad + 0.38)} }

# Below L 0.26 the generator alternates the poly contacts between the two sides, so both
# straps are drawn and joined at the ends
proc gate {name} {
    dict with ::dev($name) {}
    set x1 [expr {[stripe $name 0] - 0.505}]
    set x2 [expr {[stripe $name $nf] + 0.505}]
    set y1 [strap $name bottom]
    set y2 [strap $name top]
    foreach x [list $x1 [expr {$x2 - 0.23}]] { rect m1 $x [expr {$y1 - 0.3}] [expr {$x + 0.23}] [expr {$y2 + 0.3}] }
    foreach y [list $y1 $y2] { rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
}

# Poly resistor laid along x; its heads are 2.1 um long
proc resistor {name x y} {
    global size dev
    lassign $size($name) w l
    place res_generic_po $x $y [list w $w l $l guard 0] 90
    set dev($name) [dict create x $x y $y w $w l $l]
}

# x of a resistor's contact head centre
proc head {name side} { dict with ::dev($name) {}; expr {$x + ($side eq "right" ? 1 : -1) * ($l / 2.0 + 1.08)} }

# MIM from the lower left corner of its bottom plate, with via4 over the top plate. Magic
# flags via4 over the cell's own via3 as an overlap between cells; the flattened layout
# that is signed off is clean.
proc mim {name x y half} {
    global size dev
    lassign $size($name) w l
    set x2 [expr {$x + $w + 1.86}]
    set y2 [expr {$y + $l + 0.4}]
    place cap_mim_m3_1 [expr {($x + $x2) / 2.0}] [expr {($y + $y2) / 2.0}] [list w $w l $l]
    set cx [expr {$x + 0.2 + $w / 2.0}]
    set cy [expr {$y + 0.2 + $l / 2.0}]
    vias m4 m5 [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    set dev($name) [dict create x $x x2 $x2 y2 $y2 cx $cx cy $cy]
}

cellname create lna_load
load lna_load
units microns
drc off

# Floor plan: Ca and Cb side by side over Rdeq, MDQ under Rtap in a column at the right
set yres 1.8
set ycap 3.8

# Ca: top plate on tank, bottom plate on rfout
mim Ca 1.2 $ycap 6.5

# Cb: the m4 of Ca's bottom plate contact is bridged onto Cb's top plate
mim Cb [expr {[dict get $dev(Ca) x2] + 1.5}] $ycap 5.5
set y [dict get $dev(Cb) cy]
rect m4 [expr {[dict get $dev(Ca) x2] - 0.5}] [expr {$y - 6}] [expr {[dict get $dev(Cb) x] + 1}] [expr {$y + 6}]

# Rdeq: tank end on m5 from the top plate of Ca
resistor Rdeq [expr {4.2 + [lindex $size(Rdeq) 1] / 2.0}] $yres
set xtank [expr {[head Rdeq left] - 1.6}]
hwire m1 $yres $xtank [head Rdeq left] 0.9
via m1 m5 $xtank $yres 1.2 1.2
rect m5 [expr {$xtank - 1}] [expr {$yres - 0.72}] [expr {[dict get $dev(Ca) cx] - 6}] [dict get $dev(Ca) cy]
set xdq [expr {[head Rdeq right] + 1.6}]
hwire m1 $yres [head Rdeq right] $xdq 0.9
via m1 m2 $xdq $yres 0.6 0.6

# MDQ in its own well, the n-tap ring on vdd
set xcol [expr {[dict get $dev(Cb) x2] + 4.3}]
set ydq [expr {$ycap + 3.2}]
mos MDQ pfet_01v8 $xcol $ydq
gate MDQ
set wellright [expr {[stripe MDQ 4] + 1.2}]
set wellleft [expr {2 * $xcol - $wellright}]
ring $wellleft [expr {$ydq - 4.1}] $wellright [expr {$ydq + 4.1}] n
rect nwell [expr {$wellleft - 0.6}] [expr {$ydq - 4.7}] [expr {$wellright + 0.6}] [expr {$ydq + 4.7}]

# source on the ring's sides, drain to the dq end of Rdeq
bar MDQ 0 0.35 2.2
rect m2 [expr {$wellleft - 0.15}] [expr {$ydq + 0.35}] [expr {$wellright + 0.15}] [expr {$ydq + 2.2}]
foreach x [list $wellleft $wellright] { via m1 m2 $x [expr {$ydq + 1.275}] 0.3 1.85 }
bar MDQ 1 -2.2 -0.35
vwire m2 $xcol $yres [expr {$ydq - 0.5}] 0.6
hwire m2 $yres $xdq $xcol 0.6

# Rtap: tapr end on m3 to Cb's bottom plate, vss_tap end up to m4
resistor Rtap $xcol [expr {[dict get $dev(Cb) y2] - 2.7}]
set ytap [dict get $dev(Rtap) y]
foreach {side metal} {left m3 right m4} {
    set x [head Rtap $side]
    vias m1 $metal [expr {$x - 0.9}] [expr {$ytap - 2.3}] [expr {$x + 0.9}] [expr {$ytap + 2.3}]
}
rect m3 [expr {[dict get $dev(Cb) x2] - 1}] [expr {$ytap - 2.36}] [head Rtap left] [expr {$ytap + 2.36}]

# Substrate ring on vss, its implant on the cell's edge
set inset 0.405
set xedge [expr {$wellright + 2.6}]
set yedge [expr {[dict get $dev(Ca) y2] + 1.3}]
ring $inset $inset [expr {$xedge - $inset}] [expr {$yedge - $inset}]

# Pins: tank on the left edge, rfout on the top, vss_tap on the right, the rest on the bottom
set y [dict get $dev(Ca) cy]
rect m5 0 [expr {$y - 3}] [expr {[dict get $dev(Ca) cx] - 6}] [expr {$y + 3}]
pin tank m5 0 [expr {$y - 3}] 1 [expr {$y + 3}]
set x [dict get $dev(Cb) cx]
rect m5 [expr {$x - 3}] [expr {[dict get $dev(Cb) cy] + 5}] [expr {$x + 3}] $yedge
pin rfout m5 [expr {$x - 3}] [expr {$yedge - 1}] [expr {$x + 3}] $yedge
set x [expr {$xcol - 1.4}]
via m1 m3 $x [expr {$ydq - 4.1}] 0.8 0.3
vwire m3 $x 0 [expr {$ydq - 3.9}] 1.0
pin vdd m3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1
set x [dict get $dev(Ca) cx]
via m1 m3 $x $inset 1.6 0.3
pin vss m3 [expr {$x - 1}] 0 [expr {$x + 1}] 1
rect m4 [head Rtap right] [expr {$ytap - 2.36}] $xedge [expr {$ytap + 2.36}]
pin vss_tap m4 [expr {$xedge - 1}] [expr {$ytap - 2.36}] $xedge [expr {$ytap + 2.36}]
set x [expr {[stripe MDQ 4] + 0.2}]
via m1 m3 $x [strap MDQ bottom]
vwire m3 $x 0 [strap MDQ bottom]
pin hg m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1

file mkdir $root/build/layout
gds write $root/build/layout/lna_load.gds
lef write $root/build/layout/lna_load.lef
quit -noprompt
