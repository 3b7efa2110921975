# ---- cp_ssc.tcl  pump, sensing circuit and Cp in Magic ----
set ROOT [pwd]
file delete -force $ROOT/build/layout/mag
file mkdir $ROOT/build/layout/mag
cd $ROOT/build/layout/mag

# ---- drawing helpers (um) ----------------------------------------------------------------------

snap internal
drc off

proc um {x} { return [expr {int(round($x * 200.0))}] }
proc B {x0 y0 x1 y1} { box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]] }
# P layer x0 y0 x1 y1: paint a rectangle
proc P {layer x0 y0 x1 y1} { B $x0 $y0 $x1 $y1; paint $layer }
# W layer w x0 y0 x1 y1: a wire of width w from (x0,y0) to (x1,y1), horizontal or vertical
proc W {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    if {$y0 == $y1} { P $layer [expr {min($x0,$x1)-$h}] [expr {$y0-$h}] [expr {max($x0,$x1)+$h}] [expr {$y0+$h}]
    } else { P $layer [expr {$x0-$h}] [expr {min($y0,$y1)-$h}] [expr {$x0+$h}] [expr {max($y0,$y1)+$h}] }
}
# L layer x0 y0 x1 y1 ...: a path of 0.14 (li 0.17) wide segments through the points, corners filled
proc L {layer args} {
    set w [expr {$layer eq "locali" ? 0.17 : ($layer eq "metal3" ? 0.3 : 0.14)}]
    foreach {x0 y0} [lrange $args 0 1] break
    foreach {x1 y1} [lrange $args 2 end] { W $layer $w $x0 $y0 $x1 $y1; set x0 $x1; set y0 $y1 }
}
# mc: li to metal1 contact at (x,y);  v1: metal1 to metal2;  v2: metal2 to metal3 (with pads)
proc mc {x y} {
    P locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    P metal1 [expr {$x-0.13}] [expr {$y-0.145}] [expr {$x+0.13}] [expr {$y+0.145}]
    P mcon   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
proc v1 {x y} {
    P metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    P metal2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    P via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    P metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    B [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw
}
# poly contact (gate pad) at (x,y): poly, licon and li; mc on top for metal1
proc pc {x y} {
    P poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    P polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    P locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
}
# tap strip: kind p (p+ tap to the substrate, vss) or n (n+ tap in an n-well, vdd); li over it,
# mcon to metal1 every 0.5 um along its length. At least 0.34 wide.
proc tap {kind x0 y0 x1 y1} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    P $d $x0 $y0 $x1 $y1
    if {$x1 - $x0 >= $y1 - $y0} {
        set ym [expr {($y0+$y1)/2.0}]
        P $c [expr {$x0+0.15}] [expr {$ym-0.085}] [expr {$x1-0.15}] [expr {$ym+0.085}]
        P locali [expr {$x0+0.02}] [expr {$ym-0.085}] [expr {$x1-0.02}] [expr {$ym+0.085}]
    } else {
        set xm [expr {($x0+$x1)/2.0}]
        P $c [expr {$xm-0.085}] [expr {$y0+0.15}] [expr {$xm+0.085}] [expr {$y1-0.15}]
        P locali [expr {$xm-0.085}] [expr {$y0+0.02}] [expr {$xm+0.085}] [expr {$y1-0.02}]
    }
}
# guard ring of tap strips 0.34 wide, outer edge x0 y0 x1 y1: the sides stop short of the top and
# bottom strips, whose contacts would otherwise overlap theirs, and li joins the corners
proc ring {kind x0 y0 x1 y1} {
    tap $kind $x0 $y0 $x1 [expr {$y0+0.34}]
    tap $kind $x0 [expr {$y1-0.34}] $x1 $y1
    foreach x [list $x0 [expr {$x1-0.34}]] {
        tap $kind $x [expr {$y0+0.34}] [expr {$x+0.34}] [expr {$y1-0.34}]
        P locali [expr {$x+0.085}] [expr {$y0+0.085}] [expr {$x+0.255}] [expr {$y1-0.085}]
    }
}

# dev INST MODEL W L NF X Y ?key value ...?: a kit generator device (guard 0, full_metal, gate
# contact on top by default) placed as a subcell with its origin at (X,Y). Extra keys go to the
# generator (topc 0 botc 1, nx, snake, ...). Returns its contacts in absolute um, sorted by x:
# a list of {kind x0 y0 x1 y1}, kind g (gate pad), d (source/drain column), r (resistor head),
# t (top plate of a MIM, metal4), b (its bottom plate, metal3).
array set DEVCELL {}
proc dev {inst model w l nf x y args} {
    global DEVCELL PART
    set key [string map {. p - m} "${model}_w${w}_l${l}_f${nf}_[join $args _]"]
    set cell "d_$key"
    if {![info exists DEVCELL($cell)]} {
        load $cell
        box values 0 0 0 0
        set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [expr {[string match res_* $model] ? [list w $w l $l m 1 guard 0] : [list w $w l $l nf $nf m 1 guard 0 full_metal 1]}] \
            [expr {[string match *fet* $model] ? [list topc 1 botc 0] : {}}] $args]
        if {[string match cap_* $model]} { dict set p bconnect 0 }
        if {[string match res_* $model]} { dict set p guard 0 }
        sky130::sky130_fd_pr__${model}_draw $p
        save $cell
        # read the pins back from the saved cell
        set pins {}
        set f [open $cell.mag]; set layer ""; set scale 100.0
        while {[gets $f line] >= 0} {
            if {[regexp {^magscale 1 2} $line]} { set scale 200.0 }
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                if {[catch {dict get {polycont g ndiffc d pdiffc d xpolycontact r mimcap b mimcapcontact t} $layer} k]} continue
                lappend pins [list $k [expr {$a/$scale}] [expr {$b/$scale}] [expr {$c/$scale}] [expr {$d/$scale}]]
            }
        }
        close $f
        set DEVCELL($cell) $pins
        load $PART
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $inst
    # resistors go flat into the part: from a subcell, Magic writes no urpm marker to the GDS
    if {[string match res_* $model]} { flatten -doinplace $inst }
    set out {}
    foreach p $DEVCELL($cell) {
        lassign $p k a b c d
        lappend out [list $k [expr {$a+$x}] [expr {$b+$y}] [expr {$c+$x}] [expr {$d+$y}]]
    }
    return [lsort -real -index 1 $out]
}
# label a pin: metal layer, box, net name (port)
proc pin {layer x0 y0 x1 y1 net} {
    dict set ::PINS $::PART $net [list $x0 $y0 $x1 $y1]
    B $x0 $y0 $x1 $y1
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

set PARTS {dacn dacp sw pump amp}
set PINS {}
set HEIGHT {}
set GAP 0.6
proc done {part} {
    load cp_ssc_$part
    select top cell
    dict set ::HEIGHT $part [expr {[lindex [box values] 3] / 200.0}]
    save cp_ssc_$part
}

# ---- dacn: reference mirror, NMOS DAC and trim inverters -------------------------------
set PART cp_ssc_dacn
load $PART
set H 22.2

# supply straps
P metal1 0 0 60 0.8
P metal1 0 [expr {$H-0.8}] 60 $H
pin metal1 1.0 0.1 2.0 0.7 vss
pin metal1 1.0 [expr {$H-0.7}] 2.0 [expr {$H-0.1}] vdd

# DAC array: 8 rows of sink (L=4) over cascode (L=1) stacks
# row: left unit (own drain), pairs P0 (f4) P1 P2 (nfd), right unit (f3)
set XL 13.96
proc yc {r} { expr {1.635 + 0.97*$r} }
proc yb {k} { expr {1.15 + 0.97*$k} }
proc unit {name x4 x1 r} {
    set y [yc $r]
    if {$r % 2 == 0} {
        dev ${name}s nfet_01v8 0.42 4 1 $x4 [expr {$y+0.155}]
        dev ${name}c nfet_01v8 0.42 1 1 $x1 [expr {$y-0.155}] topc 0 botc 1
    } else {
        dev ${name}s nfet_01v8 0.42 4 1 $x4 [expr {$y-0.155}] topc 0 botc 1
        dev ${name}c nfet_01v8 0.42 1 1 $x1 [expr {$y+0.155}]
    }
}
set hb {f2 f2 f2 f2 f1 f1 f0 fs}
for {set r 0} {$r < 8} {incr r} {
    unit h${r}_[lindex $hb $r] [expr {$XL+3.435}] [expr {$XL+0.645}] $r
    foreach p {0 1 2} {
        set xv [expr {$XL+5.58+11.16*$p}]
        unit p${p}a$r [expr {$xv+2.145}] [expr {$xv+4.935}] $r
        unit p${p}b$r [expr {$xv+9.015}] [expr {$xv+6.225}] $r
    }
    unit h2_$r [expr {$XL+41.205}] [expr {$XL+43.995}] $r
}
ring p 13.175 0.25 59.385 9.81
foreach x {14 20 25 30 35 40 45 50 55 59.2} { mc $x 0.42 }

# gate rails: issc on even boundaries, nfd on odd ones
for {set k 0} {$k <= 8} {incr k} { W metal1 0.23 [expr {$XL+0.165}] [yb $k] 58.44 [yb $k] }
# f3 strip joins the right drains
W metal1 0.23 59.1 [yc 0] 59.1 10.65
for {set r 0} {$r < 8} {incr r} { W metal1 0.23 58.6 [yc $r] 59.1 [yc $r] }

# vss lines on the shared source columns, up to the ring
foreach x {19.54 30.7 41.86 53.02} {
    W metal2 0.26 $x [yc 0] $x 9.64
    for {set r 0} {$r < 8} {incr r} { v1 $x [yc $r] }
    v1 $x 9.64
    mc $x 9.64
}
# drain lines up to the channel: f4 (P0), nfd (P1, P2)
foreach x {25.12 36.28 47.44} {
    W metal2 0.2 $x [yc 0] $x 10.15
    for {set r 0} {$r < 8} {incr r} { v1 $x [yc $r] }
}
# sink drains: dg4 (P0) and nfdd (P1, P2) joined below the array
foreach {x y} {23.83 1.05 26.41 1.05 34.99 0.5 37.57 0.5 46.15 0.5 48.73 0.5} {
    W metal2 0.2 $x $y $x [yc 7]
    for {set r 0} {$r < 8} {incr r} { v1 $x [yc $r] }
}
W metal2 0.2 23.83 1.05 26.41 1.05
W metal2 0.2 34.99 0.5 48.73 0.5
# edge units: dg2, dg1 on the left, dg3 on the right
W metal2 0.2 15.25 [yc 0] 15.25 [yc 3]
W metal2 0.2 15.25 [yc 4] 15.25 [yc 5]
W metal2 0.2 57.31 [yc 0] 57.31 [yc 7]
for {set r 0} {$r < 8} {incr r} { v1 57.31 [yc $r]; if {$r < 6} { v1 15.25 [yc $r] } }
# gate trunks: nfd over P1, issc over P2 (up to the mirror rail)
W metal2 0.2 32.8 [yb 1] 32.8 10.15
for {set k 1} {$k <= 7} {incr k 2} { v1 32.8 [yb $k] }
W metal2 0.2 44.26 [yb 0] 44.26 16.185
for {set k 0} {$k <= 8} {incr k 2} { v1 44.26 [yb $k] }
# left drains leave to the switch columns
set trk {f2 9.6 f1 9.1 f0 8.6 fs 8.1 f3 7.6 f4 7.1}
for {set r 0} {$r < 8} {incr r} {
    set x [dict get $trk [lindex $hb $r]]
    W metal1 0.23 $XL [yc $r] $x [yc $r]
    v1 $x [yc $r]
}

# trim inverters and steering switches, one row per bit
set bits {t2 f2 t1 f1 t0 f0 dsm fs t3 f3 t4 f4}
P nwell 0 0.85 2.7 9.95
tap n 0.2 1.1 0.54 9.7
P metal1 0 0.95 0.6 $H
tap p 4.1 0.45 4.44 9.8
mc 4.27 0.6
proc ysw {k} { expr {1.55 + 1.5*$k} }
set k 0
foreach {tn fn} $bits {
    set ys [ysw $k]
    set xk [dict get $trk $fn]
    # odd rows shift the pfet so the gate ends clear the pad below
    set xp [expr {1.6 + 0.5*($k % 2)}]
    dev ip$k pfet_01v8 0.84 0.15 1 $xp [expr {$ys+0.18}]
    dev in$k nfet_01v8 0.42 0.15 1 3.45 [expr {$ys+0.155}]
    dev sw$k nfet_01v8 0.42 0.15 2 5.35 $ys
    mc 0.37 $ys
    # supplies
    W locali 0.17 0.37 $ys [expr {$xp-0.22}] $ys
    W locali 0.17 3.67 $ys 4.27 $ys
    W metal1 0.23 5.83 $ys 6.45 $ys
    # input: pin, both inverter gates, switch to vdd
    pin metal2 0 [expr {$ys+0.5}] 0.3 [expr {$ys+0.8}] $tn
    P metal2 0 [expr {$ys+0.5}] 0.9 [expr {$ys+0.8}]
    v1 0.9 [expr {$ys+0.65}]
    L metal1 0.9 [expr {$ys+0.65}] 5.59 [expr {$ys+0.65}]
    # output to the switch toward m
    W locali 0.17 [expr {$xp+0.22}] $ys 3.23 $ys
    L metal1 3.23 $ys 3.23 [expr {$ys-0.485}]
    L metal1 3.23 [expr {$ys-0.485}] 5.11 [expr {$ys-0.485}]
    # m column and drain track
    v1 4.87 $ys
    v1 5.35 $ys
    W metal2 0.2 5.35 $ys $xk $ys
    v1 $xk $ys
    incr k
}
W metal1 0.23 6.45 [ysw 0] 6.45 10.2
W metal1 0.23 0.3 10.2 6.45 10.2
W metal2 0.2 4.87 [ysw 0] 4.87 11.15
W metal2 0.2 9.6 [ysw 0] 9.6 [yc 3]
W metal2 0.2 9.1 [ysw 1] 9.1 [yc 5]
W metal2 0.2 8.6 [ysw 2] 8.6 [yc 6]
W metal2 0.2 8.1 [ysw 3] 8.1 [yc 7]
W metal2 0.2 7.6 [ysw 4] 7.6 10.65
W metal2 0.2 7.1 [ysw 5] 7.1 10.15

# channel: f4 and nfd, f3, m
W metal1 0.23 7.1 10.15 25.12 10.15
W metal1 0.23 32.8 10.15 47.44 10.15
W metal1 0.23 7.6 10.65 59.1 10.65
W metal1 0.23 4.87 11.15 45.0 11.15
foreach {x y} {7.1 10.15 25.12 10.15 32.8 10.15 36.28 10.15 47.44 10.15 41.1 10.15 7.6 10.65 4.87 11.15 45.0 11.1} { v1 $x $y }

# mirror: L=4 W=4 devices in two rows sharing the issc gate rail
ring p 0.8 11.1 33.68 21.29
dev mnr0 nfet_01v8 4 4 1 3.73 13.895
dev mnr6 nfet_01v8 4 4 6 19.385 13.895
dev mnin nfet_01v8 4 4 4 10.165 18.525 topc 0 botc 1
dev mnr1 nfet_01v8 4 4 2 23.675 18.525 topc 0 botc 1
dev mncb nfet_01v8 4 4 1 30.75 18.525 topc 0 botc 1
# the two rows keep their pad rows 0.22 apart (0.19 reads back from GDS as too close); one
# poly strip and one rail join them
P poly 1.44 15.85 33.04 16.54
P metal1 1.44 15.9 33.04 16.47
W metal1 0.23 33.04 16.185 44.26 16.185
v1 44.26 16.185
foreach x {5.875 14.455} { P metal1 [expr {$x-0.3}] 15.9 [expr {$x+0.3}] 16.8 }
# issc pin
v1 2.4 16.185
P metal2 0 16.035 2.4 16.335
pin metal2 0 16.035 0.3 16.335 issc
# nsr6 sources join below the bottom row and reach the first resistor
W metal1 0.18 6.515 11.51 34.4 11.51
foreach x {6.515 15.095 23.675 32.255} { P metal1 [expr {$x-0.115}] 11.5 [expr {$x+0.115}] 11.9 }
# row bars in metal2: y, columns, end x
foreach {y cols x1} {12.6 {1.585} 36.205  14.0 {5.875} 40.6  14.8 {10.805 19.385 27.965} 40.6
                     16.95 {23.675} 40.6  17.6 {28.605} 40.6  18.3 {32.895} 40.6
                     19.0 {1.585 10.165 18.745} 35.6  19.7 {19.385 27.965} 37.4} {
    W metal2 0.2 [lindex $cols 0] $y $x1 $y
    foreach x $cols { v1 $x $y }
    v1 $x1 $y
}
# tracks over the resistor bodies: nr0, vpg, nr1, vcas, nscb
W metal1 0.2 40.6 14.0 54.93 14.0
W metal1 0.2 40.6 14.8 56.37 14.8
W metal1 0.2 40.6 16.95 55.93 16.95
W metal1 0.2 40.6 17.6 43.7 17.6
W metal1 0.2 40.6 18.3 47.885 18.3

# degeneration resistors: snakes with both heads at the bottom (y 11.4), the left head on the
# source, the other down to the DAC ring on li (RNR1 the other way round, clear of the issc
# trunk); legs set so the extracted length is the schematic's
foreach {nm n leg xc side} {rnr6 2 4.12 34.94 1  rnr0 8 6.90 39.11 1  rnin 2 6.56 43.28 1  rnr1 4 6.79 45.79 0  rncb 8 6.90 50.79 1} {
    set r [dev $nm res_xhigh_po_0p35 0.35 $leg 1 $xc [expr {11.4 + round(($leg + 2.69)*100)/200.0}] nx $n snake 1]
    set xr [expr {([lindex $r $side 1] + [lindex $r $side 3])/2.0}]
    W locali 0.17 $xr 9.6 $xr 11.8
}
# sources to the left heads: nsr6 on metal1, nsr0 on its bar, the top row's three from above
W metal1 0.18 34.4 11.51 34.525 11.51
mc 34.525 11.6
v1 36.205 12.6; mc 36.205 12.5
foreach {y x0 x} {19.0 35.6 42.865  19.7 37.4 47.035  18.3 47.885 47.885} {
    W metal1 0.2 $x0 $y $x $y
    v1 $x $y; v1 $x 12.5; mc $x 12.5
    W metal2 0.26 $x 12.5 $x $y
}

# r0 and r1 switches to vpg
dev msr0 nfet_01v8 0.42 0.15 1 55.15 13.845 topc 0 botc 1
dev msr1 nfet_01v8 0.42 0.15 1 56.15 17.105
W metal1 0.23 55.37 14.8 55.37 14.0
W metal1 0.23 56.37 14.8 56.37 16.95
tap p 56.95 11.5 57.29 16.0
W locali 0.17 57.12 9.6 57.12 11.6
foreach {net y} {r0 13.36 r1 17.435} {
    W metal1 0.23 [expr {$net eq "r0" ? 55.15 : 56.15}] $y 57.2 $y
    v1 57.2 $y
    P metal2 57.07 [expr {$y-0.15}] 60 [expr {$y+0.15}]
    pin metal2 59.7 [expr {$y-0.15}] 60 [expr {$y+0.15}] $net
}

# top pins
P metal2 40.95 10.15 41.25 $H
v1 42.4 14.8
P metal2 42.25 14.8 42.55 $H
v1 43.7 17.6
P metal2 43.55 17.6 43.85 $H
P metal2 44.85 10.95 45.15 $H
foreach {x net} {41.1 nfd 42.4 vpg 43.7 vcas 45.0 m} { pin metal2 [expr {$x-0.15}] [expr {$H-0.3}] [expr {$x+0.15}] $H $net }

done dacn

# ---- dacp: binary PMOS mirror and coarse switches --------------------------------------
set PART cp_ssc_dacp
load $PART
set YR0 5.45
set H [expr {$YR0+9.1}]
# outline straps
P metal1 0 0 60 0.8
P metal1 0 [expr {$H-0.8}] 60 $H
pin metal1 0 0 0.6 0.8 vss
pin metal1 0 [expr {$H-0.8}] 0.6 $H vdd

# mirror ring: the ring of common.tcl overlaps its contacts at the corners, so the side strips stop short
set XR1 53.32
tap n 0.3 $YR0 $XR1 [expr {$YR0+0.34}]
tap n 0.3 [expr {$H-0.54}] $XR1 [expr {$H-0.2}]
tap n 0.3 [expr {$YR0+0.34}] 0.64 [expr {$H-0.54}]
tap n [expr {$XR1-0.34}] [expr {$YR0+0.34}] $XR1 [expr {$H-0.54}]
foreach x [list 0.47 [expr {$XR1-0.17}]] { W locali 0.17 $x [expr {$YR0+0.17}] $x [expr {$H-0.37}] }
for {set x 0.8} {$x < $XR1} {set x [expr {$x+1.0}]} { mc $x [expr {$H-0.37}] }
P nwell 0.12 [expr {$YR0-0.18}] [expr {$XR1+0.18}] [expr {$H-0.02}]

# mirror rows, pairs face to face
set y1 [expr {$YR0+1.54}]
set ROWS [list $y1 [expr {$y1+1.78}] [expr {$y1+3.91}] [expr {$y1+5.69}]]
# free metal2 levels across the array
set YB [expr {$y1+0.89}]
set YC [expr {$y1+2.845}]

# slices: diff edge, fingers, source wire, drain wire, rows
set SL {
    3.09  8 2.79  14.0  {MPC4 MPC4 MPC4 MPC4}
    14.70 4 14.4  20.45 {MPC3 MPC3 MPC3 MPC3}
    21.15 2 24.32 20.85 {MPC2 MPC2 MPC2 MPC2}
    25.02 1 24.72 26.9  {MPC1 MPC1 MPC1 MPC1}
    28.40 2 {27.3 27.7 28.1} {31.57 31.97 32.37} {MPC0 MPFA MPFB {}}
    33.07 4 32.77 38.82 {MPD MPD MPD MPD}
    39.52 8 39.22 50.83 {MPH MPH MPH MPH}
}
foreach {xl nf ws wd insts} $SL {
    set xo [expr {$xl + (1.29*$nf+0.29)/2.0}]
    for {set r 0} {$r < 4} {incr r} {
        set inst [lindex $insts $r]
        if {$inst eq ""} continue
        set y [lindex $ROWS $r]
        set s [expr {$r % 2 ? 1 : -1}]
        if {$s > 0} { set c [dev ${inst}_$r pfet_01v8 1.5 1 $nf $xo $y topc 0 botc 1]
        } else { set c [dev ${inst}_$r pfet_01v8 1.5 1 $nf $xo $y] }
        set xs [lindex $ws [expr {[llength $ws] > 1 ? $r : 0}]]
        set xd [lindex $wd [expr {[llength $wd] > 1 ? $r : 0}]]
        # source track outside, drain track by the pads
        set ys [expr {$y + 0.55*$s}]
        set yd [expr {$y - 0.25*$s}]
        set cols [lmap p $c {if {[lindex $p 0] ne "d"} continue; expr {([lindex $p 1]+[lindex $p 3])/2.0}}]
        set i 0
        foreach x $cols { if {$i % 2 == 0} { v1 $x $ys } else { v1 $x $yd }; incr i }
        W metal2 0.2 [expr {min($xs,[lindex $cols 0])}] $ys [expr {max($xs,[lindex $cols end])}] $ys
        W metal2 0.2 [expr {min($xd,[lindex $cols 1])}] $yd [expr {max($xd,[lindex $cols end-1])}] $yd
        v1 $xs $ys
        v1 $xd $yd
        foreach {x yy} [list $xs $ys $xd $yd] {
            if {![info exists WTOP($x)] || $WTOP($x) < $yy} { set WTOP($x) $yy }
            if {![info exists WMIN($x)] || $WMIN($x) > $yy} { set WMIN($x) $yy }
        }
    }
}
# poly joined between the pairs
foreach {xl nf} {3.09 8 14.70 4 21.15 2 25.02 1 28.40 2 33.07 4 39.52 8} {
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$xl+0.29+1.29*$i}]
        P poly $xg [expr {$y1+2.8}] [expr {$xg+1.0}] [expr {$y1+2.9}]
    }
}
# gate bars and the diode
foreach r {0 2} {
    set yg [expr {[lindex $ROWS $r]+0.89}]
    W locali 0.17 3.46 $yg 49.76 $yg
    mc 38.82 $yg
}
# dummies, all terminals on the ring
foreach {xo xr} [list 1.7 0.47 51.92 [expr {$XR1-0.17}]] {
    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $ROWS $r]
        set s [expr {$r % 2 ? 1 : -1}]
        set nm DUM[expr {$xo < 10 ? "L" : "R"}]_$r
        if {$s > 0} { dev $nm pfet_01v8 1.5 1 1 $xo $y topc 0 botc 1 } else { dev $nm pfet_01v8 1.5 1 1 $xo $y }
        L locali $xr [expr {$y+0.2*$s}] [expr {$xo+($xr < $xo ? 0.645 : -0.645)}] [expr {$y+0.2*$s}]
        if {$s < 0} { L locali $xr [expr {$y+0.89}] $xo [expr {$y+0.89}] }
    }
    P poly [expr {$xo-0.5}] [expr {$y1+2.8}] [expr {$xo+0.5}] [expr {$y1+2.9}]
}
# street wires
set YT0 [expr {$H-1.32}]
array set WBOT [list 2.79 $YB 14.0 4.9 14.4 $YC 20.45 5.32 20.85 5.74 24.32 2.195 24.72 4.435 26.9 1.15 \
    27.3 3.875 27.7 3.315 28.1 2.755 31.57 4.9 31.97 3.4 32.37 2.95 32.77 2.195 38.82 2.95 39.22 4.435 50.83 3.4]
set WTOP(50.43) $YT0
set WBOT(50.43) 2.05
set WMIN(50.43) $YT0
foreach x [lsort -real [array names WTOP]] { W metal1 0.2 $x [expr {min($WBOT($x),$WMIN($x))}] $x $WTOP($x) }

# top pins over the vdd strap
v1 50.43 $YT0
L metal2 50.43 $YT0 50.43 [expr {$H-0.85}] 43.7 [expr {$H-0.85}]
P metal2 43.55 [expr {$H-0.95}] 43.85 $H
pin metal2 43.55 [expr {$H-0.3}] 43.85 $H vcas
L metal2 50.83 [expr {$H-2.12}] 50.83 [expr {$H-0.45}] 45.0 [expr {$H-0.45}]
P metal2 44.85 [expr {$H-0.55}] 45.15 $H
pin metal2 44.85 [expr {$H-0.3}] 45.15 $H m

# trim bits: inverter IN IP, switches SA SB
set T 4.12
tap p 1.3 0.2 18.7 0.54
for {set x 1.6} {$x < 18.5} {set x [expr {$x+0.6}]} { mc $x 0.37 }
P nwell 1.3 2.16 22.4 $YR0
foreach k {0 1 2 3 4} t {t9 t8 t7 t6 t5} w {1.68 0.84 0.42 0.42 0.42} yc {4.9 5.32 5.74 1.15 4.9} xc {14.0 20.45 20.85 26.9 31.57} yt {1.15 1.6 2.05 2.5 2.95} {
    set bx [expr {1.5 + 3.5*$k}]
    set xa [expr {$bx+0.485}]; set xb [expr {$xa+1.0}]; set xp [expr {$xb+1.12}]
    dev SA$k pfet_01v8 $w 0.15 1 $xa [expr {$T+0.18-$w/2.0}]
    dev SB$k pfet_01v8 $w 0.15 1 $xb [expr {$T+0.18-$w/2.0}]
    dev IP$k pfet_01v8 0.84 0.15 1 $xp [expr {$T-0.24}]
    dev IN$k nfet_01v8 0.42 0.15 1 $xp 1.45 topc 0 botc 1
    # m and dc
    P metal1 [expr {$xa-0.485}] 3.22 [expr {$xa-0.105}] $T
    v1 [expr {$xa-0.385}] 3.4
    P metal1 [expr {$xa+0.105}] [expr {$T-$w}] [expr {$xb-0.105}] $T
    W metal1 0.2 [expr {$xa+0.385}] [expr {$T-0.1}] [expr {$xa+0.385}] $yc
    v1 [expr {$xa+0.385}] $yc
    W metal2 0.2 [expr {$xa+0.385}] $yc $xc $yc
    v1 $xc $yc
    # vss
    W metal1 0.23 [expr {$xb+0.22}] 0.7 [expr {$xb+0.22}] [expr {$T-0.1}]
    L locali [expr {$xp-0.22}] 1.6 [expr {$xp-0.6}] 1.6 [expr {$xp-0.6}] 0.37
    # vdd to the ring
    L locali [expr {$xp-0.22}] 3.3 [expr {$xp-0.22}] 3.02 [expr {$xp-0.56}] 3.02 [expr {$xp-0.56}] [expr {$YR0+0.17}]
    # t and tb
    W metal1 0.2 [expr {$xp+0.61}] 1.12 [expr {$xp+0.61}] [expr {$T+0.32}]
    P metal1 [expr {$xp-0.145}] 1.005 [expr {$xp+0.71}] 1.235
    P metal1 [expr {$xb-0.145}] [expr {$T+0.205}] [expr {$xp+0.71}] [expr {$T+0.435}]
    W metal1 0.23 [expr {$xp+0.22}] 1.7 [expr {$xp+0.22}] 3.3
    v1 $xa [expr {$T+0.32}]
    v1 [expr {$xp+0.22}] [expr {$T-0.18}]
    L metal2 $xa [expr {$T+0.32}] [expr {$xp+0.22}] [expr {$T+0.32}] [expr {$xp+0.22}] [expr {$T-0.18}]
    # input pin
    v1 [expr {$xp+0.61}] $yt
    W metal2 0.2 1.2 $yt [expr {$xp+0.61}] $yt
    P metal2 0 [expr {$yt-0.15}] 1.2 [expr {$yt+0.15}]
    pin metal2 0 [expr {$yt-0.15}] 0.3 [expr {$yt+0.15}] $t
}

# cascode bias MPCB MPFBC
dev MPCB pfet_01v8_lvt 0.42 1 1 19.89 [expr {$T-0.03}]
dev MPFBC pfet_01v8_lvt 0.5 0.5 1 21.5 [expr {$T-0.07}]
P metal1 19.41 [expr {$T+0.205}] 21.7 [expr {$T+0.435}]
v1 20.9 [expr {$T+0.32}]
v1 20.535 [expr {$T-0.2}]
L metal2 20.9 [expr {$T+0.32}] 20.535 [expr {$T+0.32}] 20.535 [expr {$T-0.2}]
foreach x {19.245 20.535 21.105 21.895} y {1.6 2.05 2.95 2.5} {
    W metal1 0.23 $x $y $x [expr {$T-0.2}]
    v1 $x $y
}

# band tracks: spcb vcas nfd fbc vpg m
W metal2 0.2 19.245 1.6 53.0 1.6
W metal2 0.2 20.535 2.05 55.5 2.05
W metal2 0.2 21.895 2.5 41.1 2.5
W metal2 0.2 21.105 2.95 32.37 2.95
W metal2 0.2 38.82 2.95 42.4 2.95
W metal2 0.2 1.6 3.4 50.83 3.4
foreach {x y} {50.43 2.05 32.37 2.95 38.82 2.95 31.97 3.4 50.83 3.4} { v1 $x $y }
# bottom pins
foreach x {41.1 42.4 43.7 45.0} y {2.5 2.95 2.05 3.4} net {nfd vpg vcas m} {
    P metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 1.23
    pin metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 $net
    v1 $x 1.13
    W metal1 0.26 $x 1.13 $x $y
    v1 $x $y
}

# source resistors
proc res {x0 y l} {
    set x1 [expr {$x0+2.16}]; set x2 [expr {$x1+$l-0.16}]
    P xpolycontact $x0 $y $x1 [expr {$y+0.35}]
    P xpolyres $x1 $y $x2 [expr {$y+0.35}]
    P xpolycontact $x2 $y [expr {$x2+2.16}] [expr {$y+0.35}]
}
foreach {x0 k l xs xv} {22.9 2 4.8 24.32 30.2  39.0 6 1.22 39.22 42.8  24.5 6 9.58 24.72 36.5
        26.9 5 19.12 27.3 48.5  27.5 4 19.12 27.7 49.2  27.9 3 19.7 28.1 51.4  32.5 2 2.42 32.77 37.3} {
    set y [expr {0.9+0.56*$k}]
    res $x0 $y $l
    mc $xs [expr {$y+0.175}]
    mc $xv [expr {$y+0.175}]
    W metal1 0.2 $xv [expr {$y+0.175}] $xv [expr {$YR0+0.17}]
    mc $xv [expr {$YR0+0.17}]
    v1 $xv [expr {$YR0+0.17}]
}
# the fifth row's left head runs on under the sixth row's first resistor: a lone row of
# resistor marker is narrower than 1.27 (urpm.1a)
P xpolycontact 24.5 [expr {0.9+0.56*5}] 26.9 [expr {0.9+0.56*5+0.35}]
# RPCB, two legs
set LB 28.295
P xpolyres 22.59 0.9 22.94 1.81
foreach y {0.9 1.46} {
    P xpolyres 22.94 $y [expr {22.94+$LB}] [expr {$y+0.35}]
    P xpolycontact [expr {22.94+$LB}] $y [expr {25.1+$LB}] [expr {$y+0.35}]
}
mc 53.0 1.12
W metal1 0.26 53.0 1.12 53.0 1.6
v1 53.0 1.6
mc 52.4 1.635
W metal1 0.2 52.4 1.635 52.4 [expr {$YR0+0.17}]
mc 52.4 [expr {$YR0+0.17}]
v1 52.4 [expr {$YR0+0.17}]
# resistor vdd bus over the ring, up to the strap outside it
W metal2 0.2 30.2 [expr {$YR0+0.17}] 53.65 [expr {$YR0+0.17}]
v1 53.65 [expr {$YR0+0.17}]
W metal1 0.2 53.65 [expr {$YR0+0.17}] 53.65 [expr {$H-0.5}]

# decoupling MCVC
dev MCVC nfet_01v8 5 5 1 57.18 3.49
tap p 54.2 0.2 59.8 0.54
for {set x 54.5} {$x < 59.6} {set x [expr {$x+0.6}]} { mc $x 0.37 }
foreach x {54.535 59.825} { W metal1 0.23 $x 0.7 $x 1.2 }
W metal2 0.2 55.5 2.05 55.5 6.11
v1 55.5 6.11

# RPC4 and RPC3, fed over the array
v1 2.79 $YB
W metal2 0.2 2.79 $YB 57.3 $YB
v1 57.3 $YB
L metal1 57.3 $YB 58.0 $YB 58.0 [expr {$H-5.57}]
P xpolycontact 57.825 [expr {$H-5.77}] 58.175 [expr {$H-3.61}]
P xpolyres 57.825 [expr {$H-3.61}] 58.175 [expr {$H-2.55}]
P xpolycontact 57.825 [expr {$H-2.55}] 58.175 [expr {$H-0.39}]
mc 58.0 [expr {$H-5.57}]
mc 58.0 [expr {$H-0.55}]
v1 14.4 $YC
W metal2 0.2 14.4 $YC 57.3 $YC
v1 57.3 $YC
L metal1 57.3 $YC 58.6 $YC
P xpolycontact 58.425 [expr {$H-6.78}] 58.775 [expr {$H-4.62}]
P xpolyres 58.425 [expr {$H-4.62}] 58.775 [expr {$H-2.36}]
P xpolycontact 58.425 [expr {$H-2.36}] 58.775 [expr {$H-0.2}]
mc 58.6 $YC
mc 58.6 [expr {$H-0.4}]

done dacp

# inner nets the cpssc bench probes, for a drawing that no longer matches (a planted fault)
set PROBE [list dacp {spd 32.77 2.195  sph 39.22 4.435  spfa 27.7 3.315  spc0 27.3 3.875
    spc1 24.72 4.435  spc2 24.32 2.755  spfb 28.1 2.755} ]
lappend PROBE dacp [list spc4 58.0 [expr {$H-5.57}]  spc3 58.6 $YC]

# ---- sw: Cx's switches, cascode and phase generator ------------------------------------
set PART cp_ssc_sw
load $PART
set H  14.5
set Yn 4.75
set Yp 9.5

# rails
P metal1 0 0 60 0.8
P metal1 0 [expr {$H-0.8}] 60 $H
tap p 1.5 0.23 45.5 0.57
P nwell 1.3 [expr {$Yp-0.1}] 45.7 $H
tap n 1.5 [expr {$H-0.57}] 45.5 [expr {$H-0.23}]
for {set x 2.0} {$x < 45.2} {set x [expr {$x+1.0}]} { mc $x 0.4; mc $x [expr {$H-0.4}] }
pin metal1 57 0 57.5 0.8 vss
pin metal1 57 [expr {$H-0.8}] 57.5 $H vdd

# channel tracks, bottom to top, 0.55 apart; each holds nets with disjoint spans
proc ty {k} { return [expr {$::Yn + 0.45 + 0.55 * $k}] }
set TRACK {
  set 0  c2 0  q 0  ck2b 0  p1 0  s 0
  en 1  c4 1  qb 1  p1x 1  vc 1  m 1
  ck4 2  c3 2  p2b 2  x 2
  ck2 3  vss 3  vcas 3
  setb 4  dmpb 4
  okb 5  p1b 5
  chgb 6
  p2 7
}
array set SPAN {}
proc reach {net x} {
    global SPAN
    if {![info exists SPAN($net)]} { set SPAN($net) [list $x $x]; return }
    lassign $SPAN($net) a b
    set SPAN($net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# one column to its net: rail, bridge (+) to the next column, taken by a bridge (.), or a metal2
# stub to the net's track
proc column {row box net next} {
    global H TRACK
    lassign $box k x0 y0 x1 y1
    set xc [expr {($x0+$x1)/2.0}]
    switch -- [expr {$net in {vss vdd} && ($row eq "n") != ($net eq "vdd") ? "rail$net" : $net}] {
        railvss { P metal1 [expr {$xc-0.115}] 0.4 [expr {$xc+0.115}] $y1 }
        railvdd { P metal1 [expr {$xc-0.115}] $y0 [expr {$xc+0.115}] [expr {$H-0.4}] }
        .   {}
        +   {
            lassign $next k a0 b0 a1 b1
            set lo [expr {max($y0,$b0)}]; set hi [expr {min($y1,$b1)}]
            P metal1 $xc [expr {($lo+$hi)/2-0.115}] [expr {($a0+$a1)/2.0}] [expr {($lo+$hi)/2+0.115}]
        }
        default {
            set yt [ty [dict get $TRACK $net]]
            set yv [expr {$row eq "n" ? $y1-0.18 : $y0+0.18}]
            v1 $xc $yv; v1 $xc $yt
            P metal2 [expr {$xc-0.13}] [expr {min($yv,$yt)}] [expr {$xc+0.13}] [expr {max($yv,$yt)}]
            reach $net $xc
        }
    }
}
# a gate pad to its track on li
proc gate {row box net} {
    global TRACK
    lassign $box k x0 y0 x1 y1
    set xc [expr {($x0+$x1)/2.0}]
    set yt [ty [dict get $TRACK $net]]
    set yp [expr {$row eq "n" ? $y0 : $y1}]
    P locali [expr {$xc-0.085}] [expr {min($yp,$yt)}] [expr {$xc+0.085}] [expr {max($yp,$yt)}]
    P metal1 [expr {min($x0-0.2,$xc-0.3)}] [expr {$y0-0.03}] [expr {max($x1+0.2,$xc+0.3)}] [expr {$y1+0.03}]
    mc $xc $yt
    reach $net $xc
}

# devices: x, name, model, W (a finger), L, fingers, column nets left to right, gate net
set NROW {
  2    GSET    nfet_01v8     0.42 0.15 1 {vss setb}        set
  3    NOK_0   nfet_01v8     0.42 0.15 1 {okb +}           en
  4    NOK_1   nfet_01v8     0.42 0.15 1 {. vss}           setb
  5    GC1     nfet_01v8     0.6  0.15 1 {vss chgb}        ck4
  6    GC2     nfet_01v8     0.84 0.15 1 {vss c2}          chgb
  7    GC3     nfet_01v8     1.26 0.15 1 {vss c3}          c2
  8    GC4     nfet_01v8     0.42 0.15 1 {vss c4}          c3
  9    NDMP_0  nfet_01v8     0.84 0.15 1 {dmpb +}          chgb
  10   NDMP_1  nfet_01v8     0.84 0.15 1 {. vss}           c3
  11   RQ_0    nfet_01v8     0.84 0.15 1 {vss q}           c4
  12   RQ_1    nfet_01v8     0.84 0.15 1 {q vss}           qb
  13   RQB_0   nfet_01v8     0.84 0.15 1 {vss qb}          p2
  14   RQB_1   nfet_01v8     0.84 0.15 1 {qb vss}          q
  15   RQB_2   nfet_01v8     0.84 0.15 1 {vss qb}          okb
  16   GK2     nfet_01v8     0.84 0.15 1 {vss ck2b}        ck2
  17   NP1_0   nfet_01v8     3.36 0.15 1 {p1b +}           c3
  18   NP1_1   nfet_01v8     3.36 0.15 1 {. +}             ck2b
  19   NP1_2   nfet_01v8     3.36 0.15 1 {. vss}           qb
  20   GB1     nfet_01v8     1.68 0.15 1 {vss p1}          p1b
  21   GX1     nfet_01v8     1.68 0.15 1 {vss p1x}         p1
  22   NP2_0   nfet_01v8     2.52 0.15 1 {p2b +}           ck2
  23   NP2_1   nfet_01v8     2.52 0.15 1 {. +}             chgb
  24   NP2_2   nfet_01v8     2.52 0.15 1 {. vss}           p1x
  25   GB2     nfet_01v8     1.68 0.15 1 {vss p2}          p2b
  26.5 T1N     nfet_01v8_lvt 2    0.15 1 {x vc}            p1
  28.7 T2N     nfet_01v8     2    0.15 1 {x vss}           p2
}
set PROW {
  2    GSET    pfet_01v8     0.84 0.15 1 {vdd setb}        set
  3    NOK_0   pfet_01v8     0.42 0.15 1 {okb vdd}         en
  4    NOK_1   pfet_01v8     0.42 0.15 1 {vdd okb}         setb
  5    GC1     pfet_01v8     1.4  0.15 1 {vdd chgb}        ck4
  6    GC2     pfet_01v8     1.68 0.15 1 {vdd c2}          chgb
  7    GC3     pfet_01v8     2.52 0.15 1 {vdd c3}          c2
  8    GC4     pfet_01v8     0.84 0.15 1 {vdd c4}          c3
  9    NDMP_0  pfet_01v8     0.84 0.15 1 {dmpb vdd}        chgb
  10   NDMP_1  pfet_01v8     0.84 0.15 1 {vdd dmpb}        c3
  11   RQ_0    pfet_01v8     1.68 0.15 1 {vdd +}           c4
  12   RQ_1    pfet_01v8     1.68 0.15 1 {. q}             qb
  13   RQB_0   pfet_01v8     2.52 0.15 1 {vdd +}           p2
  14   RQB_1   pfet_01v8     2.52 0.15 1 {. +}             q
  15   RQB_2   pfet_01v8     2.52 0.15 1 {. qb}            okb
  16   GK2     pfet_01v8     1.68 0.15 1 {vdd ck2b}        ck2
  17   NP1_0   pfet_01v8     2.52 0.15 1 {p1b vdd}         c3
  18   NP1_1   pfet_01v8     2.52 0.15 1 {vdd p1b}         ck2b
  19   NP1_2   pfet_01v8     2.52 0.15 1 {p1b vdd}         qb
  20   GB1     pfet_01v8     3.36 0.15 1 {vdd p1}          p1b
  21   GX1     pfet_01v8     3.36 0.15 1 {vdd p1x}         p1
  22   NP2_0   pfet_01v8     1.68 0.15 1 {p2b vdd}         ck2
  23   NP2_1   pfet_01v8     1.68 0.15 1 {vdd p2b}         chgb
  24   NP2_2   pfet_01v8     1.68 0.15 1 {p2b vdd}         p1x
  25   GB2     pfet_01v8     3.36 0.15 1 {vdd p2}          p2b
  27.4 T1P     pfet_01v8_lvt 2    0.35 2 {vc x vc}         p1b
  31.0 TCP     pfet_01v8_lvt 2    0.35 1 {x s}             chgb
  32.3 DMP     pfet_01v8_lvt 2    0.35 1 {s vss}           dmpb
  39.0 PCAS    pfet_01v8_lvt 3    1    8 {s m s m s m s m s} vcas
}

# both rows; the p row's vss column (DMP) goes to its track like a signal
foreach row {n p} table [list $NROW $PROW] {
    set cols {}
    foreach {x name model w l nf nets g} $table {
        if {$row eq "n"} {
            set pins [dev n$name $model $w $l $nf $x [expr {$Yn - $w/2.0 - 0.205}]]
        } else {
            set pins [dev p$name $model $w $l $nf $x [expr {$Yp + $w/2.0 + 0.225}] topc 0 botc 1]
        }
        set d [lsearch -all -inline -index 0 $pins d]
        set gs [lsearch -all -inline -index 0 $pins g]
        foreach c $d n $nets { lappend cols [list $c $n] }
        # fingers' gates joined on li at the pads
        if {[llength $gs] > 1} {
            set a [lindex $gs 0]; set b [lindex $gs end]
            P locali [lindex $a 1] [lindex $a 2] [lindex $b 3] [lindex $a 4]
            P metal1 [expr {[lindex $a 1]-0.06}] [expr {[lindex $a 2]-0.06}] [expr {[lindex $b 3]+0.06}] [expr {[lindex $a 4]+0.06}]
        }
        gate $row [lindex $gs [expr {[llength $gs]/2}]] $g
    }
    for {set i 0} {$i < [llength $cols]} {incr i} {
        lassign [lindex $cols $i] c n
        column $row $c $n [lindex [lindex $cols [expr {$i+1}]] 0]
    }
}

# the vss track to the strap
v1 33.2 [ty 3]
P metal2 33.07 0.4 33.33 [ty 3]
v1 33.2 0.4
reach vss 33.2

# ports: set, en, ck4, ck2 on the left; vc up; vcas and m down
foreach net {set en ck4 ck2} {
    set y [ty [dict get $TRACK $net]]
    P metal2 0 [expr {$y-0.15}] 1.45 [expr {$y+0.15}]
    v1 1.45 $y
    reach $net 1.45
    pin metal2 0 [expr {$y-0.15}] 0.3 [expr {$y+0.15}] $net
}
v1 29.6 [ty 1]
P metal2 29.45 [ty 1] 29.75 $H
reach vc 29.6
pin metal2 29.45 [expr {$H-0.3}] 29.75 $H vc
foreach {net x} {vcas 43.7 m 45.0} {
    v1 $x [ty [dict get $TRACK $net]]
    P metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] [ty [dict get $TRACK $net]]
    reach $net $x
    pin metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 $net
}

# Cx beside Cp and 1.34 from the x via (capm.11), so x stays short: the top plate (metal4) on x,
# the bottom plate to vss between two of the cascode's stubs
set cx 40.4; set cy 7.3
dev CX cap_mim_m3_1 4.24 4.24 1 $cx $cy
v1 35.9 [ty 2]; v2 35.9 [ty 2]
B 35.74 [expr {[ty 2]-0.16}] 36.06 [expr {[ty 2]+0.16}]; sky130::via3_draw
P metal4 35.7 [expr {[ty 2]-0.2}] [expr {$cx-2.2}] [expr {[ty 2]+0.2}]
reach x 35.9
set xd [expr {$cx+1.825}]
v2 $xd $cy
P metal2 [expr {$xd-0.15}] 0.4 [expr {$xd+0.15}] $cy
v1 $xd 0.4

# tracks over the spans
foreach {net k} $TRACK {
    lassign $SPAN($net) a b
    set y [ty $k]
    P metal1 [expr {$a-0.15}] [expr {$y-0.13}] [expr {$b+0.15}] [expr {$y+0.13}]
}

done sw

foreach net {p1 p1b p2 chgb} { lappend PROBE sw [list $net [lindex $SPAN($net) 0] [ty [dict get $TRACK $net]]] }

# ---- pump: charge pump -----------------------------------------------------------------
set PART cp_ssc_pump
load $PART
set H 15.7
# rails
P metal1 0 0 60 0.8
P metal1 0 [expr {$H-0.8}] 60 $H
pin metal1 0.2 0.2 0.6 0.6 vss
pin metal1 0.2 [expr {$H-0.6}] 0.6 [expr {$H-0.2}] vdd

# DN array: units B (L2) + E (L0.15) abutted, T (lvt) above; slots Rr Rp Rc A C A A B A A C A
set pd 3.29
set bx0 18.72
set y1 2.97
set yE 2.815
set yT 4.71
set dnl {vdd vdd vdd en e1 en en e0 en en e1 en}
set ey {en 1.99 e1 1.60 e0 1.18}
ring p 13.71 0.2 59.45 6.48
for {set x 14.2} {$x < 59.2} {set x [expr {$x+1.0}]} { mc $x 0.37 }
for {set k 0} {$k < 12} {incr k} {
    set bx [expr {$bx0 + $k*$pd}]
    set ex [expr {$bx + 1.365}]
    set tx [expr {$bx + 1.98}]
    dev MNB$k nfet_01v8 1 2 1 $bx $y1
    dev MNE$k nfet_01v8 1 0.15 1 $ex $yE topc 0 botc 0
    pc $ex 1.81
    P poly [expr {$ex-0.075}] 1.9 [expr {$ex+0.075}] 2.2
    dev MNT$k nfet_01v8_lvt 2 0.5 1 $tx $yT topc 0 botc 1
    set g [lindex $dnl $k]
    # source to vss, E drain up to T source
    P metal1 [expr {$bx-1.26}] 0.8 [expr {$bx-1.03}] 2.4
    v1 [expr {$bx+1.585}] 3.1
    v1 [expr {$bx+1.585}] 4.03
    P metal2 [expr {$bx+1.455}] 3.1 [expr {$bx+1.715}] 4.03
    # group nodes: na6 and ne6 for the A units, na2 and ne2 for the C units
    if {$g eq "en"} {
        v1 [expr {$bx+1.145}] 2.5
        v1 [expr {$bx+1.585}] 4.84
    } elseif {$g eq "e1"} {
        v1 [expr {$bx+1.145}] 3.1
        P metal2 [expr {$bx+1.075}] 3.1 [expr {$bx+1.215}] 4.42
        v1 [expr {$bx+1.585}] 5.26
    }
    # icp gates: T pad joined to the next B pad
    if {$k < 11} {
        P poly [expr {$bx+2.2}] 3.425 [expr {$bx+2.32}] 3.755
        P locali [expr {$bx+2.1}] 3.505 [expr {$bx+2.4}] 3.675
    }
    # enable gate
    if {$g ne "vdd"} {
        set yy [dict get $ey $g]
        mc $ex 1.81
        P metal1 [expr {$ex-0.13}] [expr {min($yy,1.81)-0.18}] [expr {$ex+0.13}] [expr {max($yy,1.81)+0.145}]
        v1 $ex $yy
    }
    # T drain: ns, or the bias outputs
    set dx [expr {$bx+2.375}]
    switch $k {
        0 { P metal1 [expr {$tx-0.23}] 3.475 [expr {$tx+0.51}] 3.705
            P metal1 [expr {$tx+0.28}] 3.475 [expr {$tx+0.51}] 3.9 }
        1 { v1 $dx 5.03 }
        2 { v1 $dx 4.61 }
        default { v1 $dx 5.68 }
    }
}
set bx11 [expr {$bx0 + 11*$pd}]
foreach {y k0 k1 dx} {2.5 3 11 1.145  4.84 3 11 1.585  4.42 4 10 1.145  5.26 4 10 1.585} {
    W metal2 0.14 [expr {$bx0+$k0*$pd+$dx}] $y [expr {$bx0+$k1*$pd+$dx}] $y
}
# icp gate line
P metal1 [expr {$bx0-0.98}] 3.475 [expr {$bx11+2.21}] 3.705
v1 $bx0 3.59
# replica E gates to vdd
P locali 17.095 1.725 [expr {$bx0+2*$pd+1.45}] 1.895
mc 17.18 1.81
P metal1 17.11 1.7 17.25 7.0
mc 17.18 6.9
# DN dummies: gate poly on field tied to vss (no channel, so netgen sees no extra device)
set bxL [expr {$bx0-3.08}]
P poly [expr {$bxL-1.0}] [expr {$y1-0.785}] [expr {$bxL+1.0}] [expr {$y1+0.785}]
pc $bxL [expr {$y1+0.62}]
mc $bxL [expr {$y1+0.62}]
P metal1 [expr {$bxL-1.26}] 0.8 [expr {$bxL+1.26}] 3.75
set xd [expr {$bx11+2.52}]
pc $xd 1.81
P poly [expr {$xd-0.075}] 1.9 [expr {$xd+0.075}] 3.445
mc $xd 1.81
set xd [expr {$bx11+3.36}]
P poly [expr {$xd-0.25}] 3.425 [expr {$xd+0.25}] 5.995
pc $xd 3.59
mc $xd 3.59
P metal1 [expr {$bx11+2.1}] 0.8 [expr {$bx11+2.95}] 3.33
P metal1 [expr {$bx11+2.65}] 3.0 [expr {$bx11+3.95}] 5.9

# UP array: mirrored pairs of units S (L2) + E (L0.5) + C (L0.5); slots A C A A B A A C A R
set yS 11.59
set yEu 8.46
set upl {enb e1b enb enb e0b enb enb e1b enb vss}
set eyu {e0b 7.80 enb 7.38 e1b 6.96}
ring n 14.06 6.79 59.45 15.39
P nwell 13.88 6.61 59.63 15.57
for {set x 14.6} {$x < 59.0} {set x [expr {$x+1.0}]} { mc $x 15.22 }
for {set k 0} {$k < 10} {incr k} {
    set o [expr {$k % 2 ? 1 : -1}]
    set sx [expr {18.95 + ($k/2)*8.33 + ($k % 2)*2.29}]
    set ex [expr {$sx + $o*1.54}]
    set cx [expr {$sx + $o*2.33}]
    dev MPS$k pfet_01v8 4 2 1 $sx $yS
    dev MPE$k pfet_01v8 1 0.5 1 $ex $yEu topc 0 botc 1
    dev MPC$k pfet_01v8 4 0.5 1 $cx $yS
    foreach xa [list [expr {$sx+$o*1.145}] [expr {$sx+$o*1.935}]] {
        P metal1 [expr {$xa-0.115}] 9.1 [expr {$xa+0.115}] 9.45
    }
    v1 [expr {$sx-$o*1.145}] 12.19
    # gates: vbp on S, vcp on C
    P metal1 [expr {$sx-0.13}] 13.7 [expr {$sx+0.13}] 14.2
    v1 $sx 14.17
    v1 [expr {$cx-0.03}] 13.75
    set g [lindex $upl $k]
    if {$g eq "vss"} {
        P metal1 [expr {$ex-0.13}] 6.17 [expr {$ex+0.13}] 7.9
        mc $ex 6.31
        # replica drain to vbp
        set dx [expr {$sx+2.725}]
        v1 $dx 13.1
        P metal2 [expr {$dx-0.07}] 13.1 [expr {$dx+0.07}] 14.17
    } else {
        set yy [dict get $eyu $g]
        P metal1 [expr {$ex-0.13}] [expr {$yy-0.18}] [expr {$ex+0.13}] 7.9
        v1 $ex $yy
        v1 [expr {$sx+$o*2.725}] 12.8
    }
    if {$g eq "enb"} {
        v1 [expr {$sx+$o*1.145}] 9.9
        v1 [expr {$sx+$o*1.935}] 10.32
    } elseif {$g eq "e1b"} {
        v1 [expr {$sx+$o*1.145}] 10.74
        v1 [expr {$sx+$o*1.935}] 11.16
    }
}
foreach {y xa xb} {9.9 17.805 51.125  10.32 17.015 50.335  10.74 22.385 47.375  11.16 23.175 48.165} {
    W metal2 0.14 $xa $y $xb $y
}
# UP dummies: gate poly on field tied to vdd through the ring
foreach {x xt} {15.24 14.23 58.27 59.28} {
    P poly [expr {$x-0.25}] 9.28 [expr {$x+0.25}] 13.895
    pc $x 13.73
    mc $x 13.73
    P metal1 [expr {$x-0.51}] 9.41 [expr {$x+0.51}] 13.9
    P metal1 [expr {min($x,$xt)}] 12.0 [expr {max($x,$xt)}] 12.4
    mc $xt 12.2
}
P metal2 14.47 12.12 53.5 12.26
v1 14.6 12.19

# logic stack: NAND and buffer rows, gates joined on metal1 (li where track x 1.62 crosses)
# rails on tap strips: kind, x, tap from y0 to y1, metal1 from m0 to m1
foreach {k x y0 y1 m0 m1} [list p 0.02 0.9 10.8 0 10.8  n 2.9 1.52 14.11 1.52 $H  p 5.78 0.9 14.3 0 14.3] {
    tap $k $x $y0 [expr {$x+0.34}] $y1
    P metal1 $x $m0 [expr {$x+0.34}] $m1
    for {set y [expr {$y0+0.3}]} {$y < $y1-0.2} {set y [expr {$y+1.0}]} { mc [expr {$x+0.17}] $y }
}
P nwell 1.705 1.34 4.435 14.29
foreach {nm y top wn tovss onli} {J1 1.2 0 0.42 1 0  B1 2.865 0 0.84 1 1  A1 5.655 1 0.84 0 0  B0 6.195 0 0.84 1 0  A0 8.985 1 0.84 0 1  J0 10.65 1 0.42 1 0} {
    set s [expr {$top ? 1 : -1}]
    set on [expr {$y - $s*($wn == 0.42 ? 0.33 : 0.54)}]
    set op [expr {$y - $s*0.56}]
    set ym [expr {$y - $s*0.51}]
    dev MN$nm nfet_01v8 $wn 0.15 1 1.0 $on topc $top botc [expr {1-$top}]
    dev MP$nm pfet_01v8 0.84 0.15 1 2.25 $op topc $top botc [expr {1-$top}]
    if {$onli} {
        # band shifted off the columns by 0.02; input on the pfet pad
        set yb [expr {$y + $s*0.02}]
        P locali 0.835 [expr {$yb-0.085}] 2.415 [expr {$yb+0.085}]
        P metal1 0.855 [expr {min($y+$s*0.115,$y+$s*0.2)}] 1.145 [expr {max($y-$s*0.115,$y+$s*0.2)}]
        P metal1 2.105 [expr {min($y+$s*0.115,$y+$s*0.2)}] 2.395 [expr {max($y-$s*0.115,$y+$s*0.2)}]
        v1 2.25 [expr {$y + $s*0.05}]
    } else {
        P metal1 0.855 [expr {$y-0.115}] 2.395 [expr {$y+0.115}]
        if {![string match J* $nm]} { v1 1.98 $y }
    }
    P metal1 2.355 [expr {$ym-0.11}] 3.24 [expr {$ym+0.11}]
    if {$tovss} { P metal1 0.02 [expr {$ym-0.11}] 0.895 [expr {$ym+0.11}] }
    # output: li under the track for the buffers, metal1 for the NANDs
    if {[string match J* $nm]} { P locali 1.135 [expr {$ym-0.085}] 2.085 [expr {$ym+0.085}] }
    if {[string match A* $nm]} { P metal1 1.105 [expr {$ym-0.11}] 2.145 [expr {$ym+0.11}] }
    if {[string match J* $nm] || [string match A* $nm]} { v1 2.03 $ym }
}
# NAND series node and parallel drains
foreach {yb ya} {2.865 5.655 6.195 8.985} {
    set yj [expr {($yb+$ya)/2.0}]
    P metal1 0.665 [expr {$yj-0.07}] 1.335 [expr {$yj+0.07}]
    P metal1 0.665 [expr {$yj-0.07}] 0.895 [expr {$ya-1.0}]
    P metal1 1.105 [expr {$yb+1.0}] 1.335 [expr {$yj+0.07}]
    P metal1 1.915 [expr {$yb+1.0}] 2.145 [expr {$ya-1.0}]
}
# NAND outputs to the buffer gates
P metal1 1.55 1.2 1.69 5.145
P metal1 1.55 8.475 1.69 10.65

# gate inverter stack: dn, dnb, en, upb, up
foreach {nm y} {DNB 4.2 DN 7.6 EN 11.1 UPB 12.765 UP 14.43} {
    dev MNI$nm nfet_01v8 0.42 0.15 1 5.14 [expr {$y-0.33}]
    dev MPI$nm pfet_01v8 0.84 0.15 1 3.89 [expr {$y-0.56}]
    P metal1 3.745 [expr {$y-0.115}] 5.285 [expr {$y+0.115}]
    P metal1 3.995 [expr {$y-0.62}] 5.035 [expr {$y-0.40}]
    P metal1 2.9 [expr {$y-0.62}] 3.785 [expr {$y-0.40}]
    P metal1 5.245 [expr {$y-0.62}] 6.12 [expr {$y-0.40}]
    v1 4.515 $y
    v1 4.515 [expr {$y-0.51}]
}

# steering switches: MND MNDD share ns, MPU MPUD share ps; vc and dump tracks on their drains
dev MND nfet_01v8 0.5 0.15 1 6.82 6.565 topc 0 botc 0
dev MNDD nfet_01v8 0.5 0.15 1 7.26 6.565 topc 0 botc 0
pc 6.82 5.8
P poly 6.745 5.8 6.895 6.2
mc 6.82 5.8
pc 7.26 7.34
P poly 7.185 6.93 7.335 7.34
mc 7.26 7.34
dev MPU pfet_01v8_lvt 1 0.35 1 6.92 13.255
dev MPUD pfet_01v8_lvt 1 0.35 1 7.56 12.895 topc 0 botc 1
P nwell 6.3 12.0 8.48 14.72
tap n 6.5 14.2 8.3 14.54
mc 7.6 14.37
P metal1 7.53 14.37 7.67 $H
P metal1 6.39 1.12 6.53 14.58
P metal1 7.95 5.95 8.09 14.65
P metal1 7.365 5.95 7.595 6.4
P metal1 7.365 5.95 8.09 6.09
P metal1 6.75 3.69 6.89 5.8
foreach {x y} {7.04 6.6  6.82 3.69  7.26 7.3  7.56 12.255  6.92 13.92  7.24 12.8} { v1 $x $y }
# vcp diode
dev MPCG pfet_01v8 0.42 2 1 12.4 13.58 topc 0 botc 1
P nwell 10.7 13.0 13.9 15.57
P metal1 10.78 13.115 11.45 13.75
v1 11.255 13.75
P metal1 13.43 13.65 14.36 13.95
mc 14.23 13.8

# vertical tracks: x, then the y of each via (first and last are the ends)
foreach {x ys} {8.6 {5.145 6.96} 9.05 {2.3 3.59 14.19} 9.5 {1.99 5.655 9.035 11.1} 9.95 {5.03 14.17}
                10.4 {7.38 10.59} 10.85 {4.61 13.75} 11.3 {1.12 6.195} 11.75 {1.12 2.815} 12.2 {1.18 10.14}} {
    P metal1 [expr {$x-0.07}] [lindex $ys 0] [expr {$x+0.07}] [lindex $ys end]
    foreach y $ys { v1 $x $y }
}
foreach {x y} {6.46 1.12  6.46 14.58  33.6 14.58} { v1 $x $y }
P metal1 7.95 14.51 33.6 14.65

# horizontal wires (metal2)
foreach {y x0 x1} {
    4.2 0.1 4.515  7.6 0.1 4.515  11.1 0.1 9.5  12.765 0.1 4.515  14.43 0.1 4.515  2.3 0.1 9.05
    3.69 4.515 6.82  7.09 4.515 7.26  10.59 4.515 10.4  12.255 4.515 7.56  13.92 4.515 6.92
    1.71 2.03 6.2  1.60 6.2 52.985  5.145 2.03 8.6  5.655 1.98 9.5  2.815 2.25 11.75
    6.195 1.98 11.3  9.035 2.25 9.5  8.475 2.03 9.27  7.80 9.27 34.07  10.14 2.03 12.2
    1.18 12.2 43.115  1.99 9.5 56.275  3.59 9.05 18.72  4.61 10.85 27.67  5.03 9.95 24.385
    5.68 14.25 57.285  6.56 7.04 10.0  6.6 10.0 14.25  6.96 8.6 47.77  7.38 10.4 50.73  12.8 7.24 49.545
    13.75 10.85 56.86  14.17 9.95 57.355  0.51 11.3 57.3  0.79 11.75 57.6
    15.55 6.46 29.6  15.19 9.05 31.0} {
    W metal2 0.14 $x0 $y $x1 $y
}
foreach {x y0 y1} {6.2 1.60 1.71  14.25 5.68 6.6  6.46 0.07 1.12
                   6.46 14.58 15.55  9.05 14.19 15.19  9.27 7.80 8.475} {
    W metal2 0.14 $x $y0 $x $y1
}
P metal2 6.39 0 29.75 0.14
P metal2 11.17 0.44 11.43 1.12
P metal2 11.62 0.72 11.88 1.12

# pins
foreach {nm y} {dnb 4.2 dn 7.6 en 11.1 upb 12.765 up 14.43 icp 2.3} {
    P metal2 0 [expr {$y-0.15}] 1.5 [expr {$y+0.15}]
    pin metal2 0 [expr {$y-0.15}] 0.3 [expr {$y+0.15}] $nm
}
P metal2 29.45 0 29.75 0.3
pin metal2 29.45 0 29.75 0.3 vc
P metal2 57.1 0.28 60 0.58
pin metal2 59.7 0.28 60 0.58 r0
P metal2 57.4 0.72 60 1.02
pin metal2 59.7 0.72 60 1.02 r1
foreach {nm x y0} {vc 29.6 15.4 icp 31.0 15.12 vbp 32.3 14.1 dump 33.6 14.4} {
    P metal2 [expr {$x-0.15}] $y0 [expr {$x+0.15}] $H
    pin metal2 [expr {$x-0.15}] [expr {$H-0.3}] [expr {$x+0.15}] $H $nm
}

done pump

# ---- amp: pump's replica amplifier -----------------------------------------------------
set PART cp_ssc_amp
load $PART
# device turned a quarter
proc turned {inst model w l nf x y args} {
    dev $inst $model $w $l $nf $x $y {*}$args
    select cell $inst
    lassign [lmap v [box values] {expr {$v/200.0}}] x0 y0 x1 y1
    rotate 90
    select cell $inst
    move e [um [expr {$y0 - $y - $x0 + $x}]]
    move n [um [expr {$y - $y0 + $x - $x1}]]
}
# via1 with flat pads
proc v1flat {x y} {
    P metal1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    P metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    P via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# device origins
set H 8.4
set Xt 12.5; set Yt 3.25
set Xp 28.7; set Ya 2.4
set c1 34.55; set Ym 2.12
set Xn 44.03; set Yna 1.595; set Ynb 2.835
set m1 50.96; set Ymo 3.095
set p1 54.71; set Ymp 2.095

# rails and well
P metal1 0 0 60 0.8
P metal1 0 [expr {$H-0.8}] 60 $H
pin metal1 2 0.2 4 0.6 vss
pin metal1 2 7.8 4 8.2 vdd
P nwell 0.02 0.02 37.42 8.38

# guard rings
ring n 0.2 0.2 33.49 8.2
ring n 33.15 0.2 37.24 8.2
ring p 37.55 0.2 53.65 8.2
ring p 53.31 0.2 57.4 8.2
foreach x {1 4 7 10 13 16 19 22 25 28 31 34 37} { mc $x 8.03 }
foreach x {38 41 44 47 50 53 56 57} { mc $x 0.37 }

# tail MOTP, gates on vbp
dev MOTP pfet_01v8 4 2 10 $Xt $Yt topc 0 botc 1
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$Xt - 11.45 + 2.29*$k}]
    if {$k % 2 == 0} { P metal1 [expr {$x-0.115}] 5.3 [expr {$x+0.115}] 7.7 } else { v1 $x 3.045 }
}
P metal1 1.215 0.995 32.48 1.225
v1flat 32.3 1.11
P metal2 32.15 0 32.45 1.11

# pair MOP, turned and stacked
turned MOP1 pfet_01v8_lvt 8 1 1 $Xp $Ya topc 0 botc 1
turned MOP2 pfet_01v8_lvt 8 1 1 $Xp [expr {$Ya+1.29}] topc 0 botc 1
W metal2 0.2 3.34 3.045 25.5 3.045
v1flat 25.5 3.045
P metal1 24.445 4.0 25.2 4.45

# loads MOLN, shared vdd column
dev MOLN1 pfet_01v8_lvt 2 1 1 $c1 $Ym
dev MOLN2 pfet_01v8_lvt 2 1 1 [expr {$c1+1.29}] $Ym
P metal1 34.07 3.145 36.32 3.375
P metal1 33.79 2.8 34.3 3.375
v1 35.195 1.5
v1 35.195 7.9
W metal2 0.2 35.195 1.5 35.195 7.9

# tail MOTN, two rows
# The upper row is flipped, so both rows land on the same gate pads.
dev MOTNA nfet_01v8 1 2 5 $Xn $Yna
dev MOTNB nfet_01v8 1 2 5 $Xn $Ynb topc 0 botc 1
# vss tap above
tap p 37.89 3.76 49.9 4.1
P locali 37.7 3.845 38.1 4.015
P metal1 38.47 2.1 49.59 2.33
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$Xn - 5.725 + 2.29*$k}]
    if {$k % 2 == 0} {
        P locali [expr {$x-0.085}] 0.4 [expr {$x+0.085}] 1.05
        P locali [expr {$x-0.085}] 3.4 [expr {$x+0.085}] 3.9
    } else {
        v1 $x 1.44
        v1 $x 2.99
        W metal2 0.2 $x 1.44 $x 2.99
    }
}
W metal2 0.2 40.595 1.44 51.605 1.44
v1 51.605 1.44

# pair MON, shared otn column
dev MON1 nfet_01v8_lvt 4 1 1 $m1 $Ymo
dev MON2 nfet_01v8_lvt 4 1 1 [expr {$m1+1.29}] $Ymo
P metal1 52.6 4.85 53.01 5.33

# loads MOLP, shared vss column
dev MOLP1 nfet_01v8 2 1 1 $p1 $Ymp
dev MOLP2 nfet_01v8 2 1 1 [expr {$p1+1.29}] $Ymp
P metal1 54.23 3.085 56.48 3.345
P metal1 53.95 2.8 54.4 3.33
P locali 55.27 0.4 55.44 1.05

# capacitor CD, bottom plate
dev CD cap_mim_m3_1 8 8 1 52.07 4.2
v2 55.9 0.4
v1 55.9 0.4

# vc to both pairs
P metal2 29.45 0 29.75 5.62
W metal2 0.2 24.56 2.4 29.6 2.4
v1 24.56 2.4
v1 29.6 5.62
W metal1 0.2 29.6 5.62 51.0 5.62
P metal1 50.9 5.2 51.1 5.72

# icp to MOTN gates
P metal2 30.85 0 31.15 5.0
v1 31.0 5.0
W metal1 0.2 31.0 5.0 39.45 5.0
v1 39.45 5.0
W metal2 0.2 39.45 2.215 39.45 5.0
v1flat 39.45 2.215

# dump and CD top plate
P metal2 33.45 0 33.75 6.1
P metal1 32.8 4.22 33.78 4.45
v1flat 33.6 4.335
v1 33.6 6.1
W metal1 0.2 33.6 6.1 56.645 6.1
foreach {x y} {36.485 1.5 56.645 2.0} {
    v1 $x $y
    W metal2 0.2 $x $y $x 6.1
    v1 $x 6.1
}
P metal1 52.15 5.2 52.35 6.2
v1 44.8 6.1
W metal2 0.2 44.8 6.1 45.25 6.1
v2 45.25 6.1
P metal3 45.0 5.8 45.93 6.4
P via3 45.52 5.94 45.84 6.26
P metal4 45.43 5.85 47.7 6.35

# oap to MOLP gates
v1flat 32.3 1.755
W metal2 0.2 32.3 1.755 32.3 6.55
v1 32.3 6.55
W metal1 0.2 32.3 6.55 54.71 6.55
v1 54.71 6.55
W metal2 0.2 54.71 3.215 54.71 6.55
v1flat 54.71 3.215

# oan to MOLN gates
W metal1 0.2 35.8 4.55 50.3 4.55
W metal1 0.2 35.8 3.3 35.8 4.55

# pins
foreach {x net} {29.6 vc 31.0 icp 32.3 vbp 33.6 dump} {
    pin metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 $net
}

done amp

# ---- the cell: parts stacked, rails, Cp and ports ----------------------------------------
set PART cp_ssc
load cp_ssc

# stack, bottom to top
set y 0.0
foreach part $PARTS {
    dict set Y $part $y
    box values [um 0] [um $y] [um 0] [um $y]
    getcell cp_ssc_$part child 0 0
    identify x$part
    set y [expr {$y + [dict get $HEIGHT $part] + $GAP}]
}
set TOP [expr {$y - $GAP}]
proc top {part} { return [expr {[dict get $::Y $part] + [dict get $::HEIGHT $part]}] }
proc bot {part} { return [dict get $::Y $part] }

# rails on metal3: vss left, vdd right; each part's straps join them
P metal3 0.2 0 1.2 $TOP
P metal3 58.85 0 59.85 $TOP
foreach part $PARTS {
    set yv [expr {[bot $part] + 0.4}]
    v1 0.7 $yv; v2 0.7 $yv
    set yd [expr {[top $part] - 0.4}]
    v1 59.35 $yd; v2 59.35 $yd
}
pin metal3 0.2 [expr {$TOP-1}] 1.2 $TOP vss
pin metal3 58.85 [expr {$TOP-1}] 59.85 $TOP vdd

# nets between neighbours, on metal2 across the gaps
foreach {lower upper nets} {
    dacn dacp {41.1 42.4 43.7 45.0}
    dacp sw   {43.7 45.0}
    sw   pump {29.6}
    pump amp  {29.6 31.0 32.3 33.6}
} {
    foreach x $nets { P metal2 [expr {$x-0.15}] [top $lower] [expr {$x+0.15}] [bot $upper] }
}

# a part's label position, in the cell's coordinates
proc where {part net} {
    if {![dict exists $::PINS cp_ssc_$part $net]} { return {} }
    lassign [dict get $::PINS cp_ssc_$part $net] x0 y0 x1 y1
    set d [dict get $::Y $part]
    return [list $x0 [expr {$y0+$d}] $x1 [expr {$y1+$d}]]
}

# r0 and r1: metal3 lines at the right edge from the DAC's pins to the pump's; the pump's two pins
# are 0.44 apart, so r0 drops into the gap below it and r1 rises 0.45 before their vias
foreach {net x dy} {r0 57.4 -0.73 r1 58.1 0.43} {
    set a [where dacn $net]
    set ya [expr {([lindex $a 1]+[lindex $a 3])/2}]
    v2 $x $ya
    set b [where pump $net]
    set yb [expr {([lindex $b 1]+[lindex $b 3])/2}]
    set yv [expr {$yb + $dy}]
    P metal2 [expr {$x-0.15}] [expr {min($yb,$yv)}] [expr {$x+0.15}] [expr {max($yb,$yv)}]
    v2 $x $yv
    P metal3 [expr {$x-0.15}] $ya [expr {$x+0.15}] $yv
    pin metal3 [expr {$x-0.15}] [expr {$ya-0.15}] [expr {$x+0.15}] [expr {$ya+0.15}] $net
}

# n-wells of the pump's top and the amplifier's bottom joined over the gap
P nwell 10.7 [expr {[top pump]-0.2}] 37.42 [expr {[bot amp]+0.1}]

# ports of the cell on the parts' left-edge pins
foreach {part nets} {
    dacn {issc t0 t1 t2 t3 t4 dsm}
    dacp {t5 t6 t7 t8 t9}
    sw   {ck4 ck2 en set}
    pump {up upb dn dnb en:cp_en icp}
} {
    foreach item $nets {
        lassign [split $item :] net name
        if {$name eq ""} { set name $net }
        set b [where $part $net]
        if {$b ne ""} { pin metal2 {*}$b $name }
    }
}

# the probed inner nets labelled in the top cell as the extraction names them
foreach {part list} $PROBE {
    foreach {net x y} $list {
        set y [expr {$y + [bot $part]}]
        P metal1 [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
        label xssc_$net FreeSans 0.1um 0 0 0 c metal1
    }
}

# Cp under the sw-pump gap: the bottom plate (metal3) on the vss rail, vc onto the top plate
set yg [expr {[top sw] + $GAP/2}]
set cy [expr {$yg - 1.65 - 15.735}]
dev CP cap_mim_m3_1 31.47 31.47 1 18.5 $cy
P metal3 1.0 [expr {$cy-15.935}] 2.0 [expr {$cy+15.935}]
P metal2 29.45 [expr {$yg-0.2}] 29.75 [expr {$yg+0.2}]
v2 29.6 $yg
B 29.44 [expr {$yg-0.16}] 29.76 [expr {$yg+0.16}]; sky130::via3_draw
P metal4 29.3 [expr {$cy+15.0}] 29.9 [expr {$yg+0.3}]
pin metal2 29.45 [expr {$yg-0.15}] 29.75 [expr {$yg+0.15}] vc

save cp_ssc
gds write $ROOT/build/layout/cp_ssc.gds
quit -noprompt
