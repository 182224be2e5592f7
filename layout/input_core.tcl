drc off
snap internal
cellname rename (UNNAMED) input_stage

# PRIMITIVES
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc sq {layer x y half} { r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc via1 {x y} { sq via1 $x $y 0.13 }
proc via2 {x y} { sq via2 $x $y 0.14 }
proc via3 {x y} { sq via3 $x $y 0.16 }
proc hwire {layer y x1 x2 {w 0.4}} { r $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}] }
proc vwire {layer x y1 y2 {w 0.4}} { r $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}] }

# An m2 line at y from x1 to the trunk of net, dropped onto it
proc tap2 {net y x1} {
    global trunk reach
    set s [expr {$trunk($net) > $x1 ? 0.2 : -0.2}]
    hwire metal2 $y [expr {$x1 - $s}] [expr {$trunk($net) + $s}]
    via2 $trunk($net) $y
    lappend reach($net) $y
}

# TRANSISTOR ROW
# One diffusion strip: regions are the source and drain nets from left to right, gates are
# {net side} between them. Side t or b puts the gate contact above or below the strip. dt and db
# do the same for a dummy, whose pad is tied to the outer region next to it.
set region 0.62
proc row {name x0 y0 kind wf l gates regions} {
    global rows region
    if {[llength $regions] != [llength $gates] + 1} { error "$name: regions and gates do not alternate" }
    set diff [dict get {n mvndiff p mvpdiff} $kind]
    set contact [dict get {n mvndc p mvpdc} $kind]
    set top [expr {$y0 + $wf}]
    set x $x0
    set centres {}
    set starts {}
    foreach net $regions {
        lappend centres [expr {$x + $region / 2.0}]
        set x [expr {$x + $region}]
        lappend starts $x
        set x [expr {$x + $l}]
    }
    set x1 [expr {$x - $l}]
    r $diff $x0 $y0 $x1 $top

    # source and drain strips
    foreach xc $centres {
        r $contact [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$top - 0.06}]
        r locali [expr {$xc - 0.085}] [expr {$y0 - 0.02}] [expr {$xc + 0.085}] [expr {$top + 0.02}]
        r viali [expr {$xc - 0.085}] [expr {$y0 + 0.1}] [expr {$xc + 0.085}] [expr {$top - 0.1}]
        r metal1 [expr {$xc - 0.145}] [expr {$y0 + 0.04}] [expr {$xc + 0.145}] [expr {$top - 0.04}]
    }

    # gates and their contacts
    set index 0
    foreach gate $gates xg [lrange $starts 0 end-1] {
        lassign $gate net side
        set xm [expr {$xg + $l / 2.0}]
        set half [expr {min($l - 0.16, 0.6) / 2.0}]
        if {[string index $side end] eq "t"} {
            r poly $xg [expr {$y0 - 0.2}] [expr {$xg + $l}] [expr {$top + 0.61}]
            set yp [expr {$top + 0.445}]
            set strap [list [expr {$top + 0.25}] [expr {$top + 0.65}]]
        } else {
            r poly $xg [expr {$y0 - 0.61}] [expr {$xg + $l}] [expr {$top + 0.2}]
            set yp [expr {$y0 - 0.445}]
            set strap [list [expr {$y0 - 0.65}] [expr {$y0 - 0.25}]]
        }
        r polycont [expr {$xm - $half}] [expr {$yp - 0.085}] [expr {$xm + $half}] [expr {$yp + 0.085}]
        r locali [expr {$xm - $half - 0.08}] [expr {$yp - 0.085}] [expr {$xm + $half + 0.08}] [expr {$yp + 0.085}]
        sq viali $xm $yp 0.085
        r metal1 [expr {$xm - 0.2}] [lindex $strap 0] [expr {$xm + 0.2}] [lindex $strap 1]
        if {[string index $side 0] eq "d"} {
            # dummy: pad joined to the outer region beside it
            set outer [expr {$index == 0 ? [lindex $centres 0] : [lindex $centres end]}]
            r metal1 [expr {min($outer, $xm) - 0.145}] [lindex $strap 0] [expr {max($outer, $xm) + 0.145}] [lindex $strap 1]
            if {[string index $side end] eq "t"} {
                r metal1 [expr {$outer - 0.145}] [expr {$top - 0.1}] [expr {$outer + 0.145}] [lindex $strap 1]
            } else {
                r metal1 [expr {$outer - 0.145}] [lindex $strap 0] [expr {$outer + 0.145}] [expr {$y0 + 0.1}]
            }
        }
        incr index
    }
    dict set rows $name [dict create x0 $x0 x1 $x1 y0 $y0 top $top centres $centres starts $starts \
        gates $gates regions $regions l $l]
}

# Horizontal m2 bus at y over every region of net in a row, with a via on each
proc bus {name net y} {
    global rows
    set info [dict get $rows $name]
    set xs {}
    foreach xc [dict get $info centres] n [dict get $info regions] {
        if {$n eq $net} { lappend xs $xc; via1 $xc $y }
    }
    if {$xs eq ""} { error "$name has no region on $net" }
    hwire metal2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
    return [list [lindex $xs 0] [lindex $xs end]]
}

# m1 strap over the gate pads of net on one side of a row, returning the strap's y
proc strap {name net side} {
    global rows
    set info [dict get $rows $name]
    set l [dict get $info l]
    set xs {}
    foreach gate [dict get $info gates] xg [lrange [dict get $info starts] 0 end-1] {
        if {[lindex $gate 0] eq $net && [lindex $gate 1] eq $side} { lappend xs [expr {$xg + $l / 2.0}] }
    }
    if {$xs eq ""} { error "$name has no gate on $net at $side" }
    set y [expr {$side eq "t" ? [dict get $info top] + 0.45 : [dict get $info y0] - 0.45}]
    hwire metal1 $y [expr {[lindex $xs 0] - 0.75}] [expr {[lindex $xs end] + 0.75}] 0.4
    return $y
}

# Bus heights in a row: 0.7 um inside either edge, or its middle
proc level {name which} {
    global rows
    set y0 [dict get [dict get $rows $name] y0]
    set top [dict get [dict get $rows $name] top]
    dict get [dict create low [expr {$y0 + 0.7}] mid [expr {($y0 + $top) / 2.0}] high [expr {$top - 0.7}]] $which
}

# Tap ring: tap diffusion, contact, li and m1 around a rectangle, bars of width w
proc ring {kind x1 y1 x2 y2 {w 0.6}} {
    set tap [dict get {p mvpsubdiff n mvnsubdiff} $kind]
    set contact [dict get {p mvpsubdiffcont n mvnsubdiffcont} $kind]
    set bars [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach bar $bars { r $tap {*}$bar }
    set h [expr {$w / 2.0}]
    set c [list \
        [list [expr {$x1 + $w + 0.3}] [expr {$y1 + $h}] [expr {$x2 - $w - 0.3}] [expr {$y1 + $h}]] \
        [list [expr {$x1 + $w + 0.3}] [expr {$y2 - $h}] [expr {$x2 - $w - 0.3}] [expr {$y2 - $h}]] \
        [list [expr {$x1 + $h}] [expr {$y1 + $w + 0.3}] [expr {$x1 + $h}] [expr {$y2 - $w - 0.3}]] \
        [list [expr {$x2 - $h}] [expr {$y1 + $w + 0.3}] [expr {$x2 - $h}] [expr {$y2 - $w - 0.3}]]]
    foreach line $c {
        lassign $line a b cx d
        r $contact [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$cx + 0.085}] [expr {$d + 0.085}]
        r viali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$cx + 0.085}] [expr {$d + 0.085}]
    }
    foreach bar $bars { r locali {*}$bar }
    foreach bar $bars {
        lassign $bar a b cx d
        r metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$cx - 0.1}] [expr {$d - 0.1}]
    }
}

# Tap strip across a well between rows, joined to the ring by li at both ends
proc strip {kind x1 x2 y {w 0.6}} {
    set tap [dict get {p mvpsubdiff n mvnsubdiff} $kind]
    set contact [dict get {p mvpsubdiffcont n mvnsubdiffcont} $kind]
    r $tap $x1 $y [expr {$x2}] [expr {$y + $w}]
    r $contact [expr {$x1 + 0.9}] [expr {$y + $w / 2.0 - 0.085}] [expr {$x2 - 0.9}] [expr {$y + $w / 2.0 + 0.085}]
    r locali $x1 $y $x2 [expr {$y + $w}]
}

# Port: label on its m3 trunk
proc pin {net x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make
}

# SIZES
set wn 4.0     ;# N pair finger, 4 fingers a device
set wrn 4.4    ;# N replica and sense finger
set wp 11.5    ;# P pair finger
set wrp 12.65  ;# P replica finger
set lin 4.0
set span [expr {11 * $region + 10 * $lin}]
set x0 0.48
set xc [expr {$x0 + $span / 2.0}]
set xr [expr {$xc - (7 * $region + 6 * $lin) / 2.0}]
set xpr [expr {$xc - (5 * $region + 4 * $lin) / 2.0}]

# TRUNKS (m3, vertical)
# Left trunks sit outside the guard ring at x = -3.4, right ones start 0.82 um outside its far side
set east [expr {$x0 + $span + 4.7}]
array set trunk {inp -4 dnp -5 dpp -6 tn -7 nb -8}
foreach net {inm dnm dpm za zx tp pb vdd vss} {
    set trunk($net) $east
    set east [expr {$east + 1}]
}

# N TAIL: 16 units of 8 Iref and 2 that take back the zener reference, one row
set regions {}
set gates {}
for {set i 0} {$i < 18} {incr i} {
    lappend regions [expr {$i % 2 ? "tn" : "vss"}]
    lappend gates {nb b}
}
lappend regions vss
row ntail [expr {$xc - (19 * $region + 36) / 2.0}] 0 n 4 2 $gates $regions
set y [strap ntail nb b]
set ends [bus ntail vss 0.8]
tap2 vss 0.8 [lindex $ends 1]
set ends [bus ntail tn 3.2]
tap2 tn 3.2 [lindex $ends 0]
set xs [dict get [dict get $rows ntail] starts]
via1 [expr {[lindex $xs 0] + 1}] $y
tap2 nb $y [expr {[lindex $xs 0] + 1}]

# N ARRAY IN ITS ISOLATED P-WELL
# Pair units A B B A in the middle row, replica R and sense S units point-symmetric above and
# below, so every device shares the array's centroid. Dummies close each row.
set yn 9.5
row nrb $xr $yn n $wrn $lin {{tn db} {za b} {za b} {za b} {za b} {tn db}} {tn tn zx tn za tn tn}
set ynp [expr {$yn + $wrn + 1.6}]
row npair $x0 $ynp n $wn $lin \
    {{tn dt} {inp t} {inp t} {inm b} {inm b} {inm b} {inm b} {inp t} {inp t} {tn dt}} \
    {tn tn dnp tn dnm tn dnm tn dnp tn tn}
set ynt [expr {$ynp + $wn + 1.5}]
row nrt $xr $ynt n $wrn $lin {{tn dt} {za t} {za t} {za t} {za t} {tn dt}} {tn tn za tn zx tn tn}
set ntop [expr {$ynt + $wrn + 0.65}]

# p-tap ring on tn, then the n-well ring on the deep n-well's edge, tied to vdd
set a1 [expr {$x0 - 1.1}]; set a2 [expr {$x0 + $span + 1.1}]
set b1 [expr {$yn - 1.75}]; set b2 [expr {$ntop + 1.1}]
ring p $a1 $b1 $a2 $b2
set g 0.45
proc grow {d} { global a1 a2 b1 b2; list [expr {$a1 - $d}] [expr {$b1 - $d}] [expr {$a2 + $d}] [expr {$b2 + $d}] }
r nwell {*}[grow [expr {$g + 1.43}]]
box {*}[lmap v [grow $g] {format %.3fum $v}]
erase nwell
r dnwell {*}[grow [expr {$g + 1.03}]]
ring n {*}[grow [expr {$g + 0.93}]]
set yv [expr {$ynp + $wn + 1.0}]
via1 [expr {$a2 + $g + 0.63}] $yv
tap2 vdd $yv [expr {$a2 + $g + 0.63}]

# guard ring on vss around the tail and the N array
set gv [expr {$g + 1.43 + 0.3}]
set c1 [expr {$a1 - $gv - 0.6}]
set c2 [expr {$a2 + $gv + 0.6}]
ring p $c1 -1.75 $c2 [expr {$b1 - $gv}]
ring p $c1 [expr {$b1 - $gv - 0.6}] $c2 [expr {$b2 + $gv + 0.6}]

foreach {name net y} [list nrb tn [level nrb low] npair tn [level npair low] nrt tn [level nrt low]] {
    set ends [bus $name $net $y]
    hwire metal2 $y [expr {$a1 + 0.1}] [lindex $ends 0]
    via1 [expr {$a1 + 0.3}] $y
}
foreach {name net y} [list nrb zx [level nrb mid] nrb za [level nrb high] npair dnm [level npair high] \
        nrt za [level nrt mid] nrt zx [level nrt high]] {
    set ends [bus $name $net $y]
    tap2 $net $y [lindex $ends 1]
}
set ends [bus npair dnp [level npair mid]]
tap2 dnp [level npair mid] [lindex $ends 0]
foreach {name net side} {nrb za b npair inp t npair inm b nrt za t} {
    set y [strap $name $net $side]
    set xs [lsort -real [lmap gate [dict get [dict get $rows $name] gates] x [lrange [dict get [dict get $rows $name] starts] 0 end-1] {
        expr {[lindex $gate 0] eq $net ? $x + $lin / 2.0 : [continue]}}]]
    set end [expr {$trunk($net) < 0 ? [lindex $xs 0] - 0.5 : [lindex $xs end] + 0.5}]
    via1 $end $y
    tap2 $net $y $end
}
set y [expr {$yn + 2.95}]
via1 [expr {$a1 + 0.3}] $y
tap2 tn $y [expr {$a1 + 0.3}]

via1 [expr {$c2 - 0.3}] 2.0
tap2 vss 2.0 [expr {$c2 - 0.3}]

# P ARRAY IN ITS N-WELL ON tp
# Pair units A B B A in the middle row, one replica unit centred above and one below, tap strips
# between the rows. The control device sits beside the upper replica.
set yw [expr {$b2 + $g + 1.03 + 4.6}]
set p1 [expr {$yw + 0.33}]
set yp [expr {$p1 + 0.6 + 0.5 + 0.65}]
row prb $xpr $yp p $wrp $lin {{tp db} {za b} {za b} {tp db}} {tp tp za tp tp}
set ys1 [expr {$yp + $wrp + 0.7}]
row ppair $x0 [expr {$ys1 + 0.6 + 0.5 + 0.65}] p $wp $lin \
    {{tp dt} {inp t} {inp t} {inm b} {inm b} {inm b} {inm b} {inp t} {inp t} {tp dt}} \
    {tp tp dpp tp dpm tp dpm tp dpp tp tp}
set ypair [dict get [dict get $rows ppair] y0]
set ys2 [expr {$ypair + $wp + 0.65 + 0.5}]
set yt [expr {$ys2 + 0.6 + 0.7}]
row prt $xpr $yt p $wrp $lin {{tp dt} {za t} {za t} {tp dt}} {tp tp za tp tp}
row pctl [expr {$xpr + 5 * $region + 4 * $lin + 2.5}] $yt p 12 1 {{zx t} {zx t} {zx t} {zx t}} {tp tn tp tn tp}
set p2 [expr {$yt + $wrp + 0.65 + 0.5 + 0.6}]
ring n $a1 $p1 $a2 $p2
strip n $a1 $a2 $ys1
strip n $a1 $a2 $ys2
r nwell [expr {$a1 - 0.33}] $yw [expr {$a2 + 0.33}] [expr {$p2 + 0.33}]

foreach {name y} [list prb [expr {$yp + 1.0}] ppair [expr {$ypair + 1.0}] prt [expr {$yt + 0.7}]] {
    set ends [bus $name tp $y]
    hwire metal2 $y [expr {$a1 + 0.1}] [lindex $ends 0]
    via1 [expr {$a1 + 0.3}] $y
}
set ends [bus pctl tp [expr {$yt + 1.7}]]
hwire metal2 [expr {$yt + 1.7}] [lindex $ends 1] [expr {$a2 - 0.1}]
via1 [expr {$a2 - 0.3}] [expr {$yt + 1.7}]
foreach {name net y} [list prb za [expr {$yp + 6.3}] ppair dpm [expr {$ypair + 0.72 * $wp}] prt za [expr {$yt + 7.2}]] {
    set ends [bus $name $net $y]
    tap2 $net $y [lindex $ends 1]
}
set ends [bus ppair dpp [expr {$ypair + 0.4 * $wp}]]
tap2 dpp [expr {$ypair + 0.4 * $wp}] [lindex $ends 0]
set ends [bus pctl tn [expr {$yt + 5.7}]]
tap2 tn [expr {$yt + 5.7}] [lindex $ends 0]
foreach {name net side} {prb za b ppair inp t ppair inm b prt za t pctl zx t} {
    set y [strap $name $net $side]
    set info [dict get $rows $name]
    set l [dict get $info l]
    set xs [lsort -real [lmap gate [dict get $info gates] x [lrange [dict get $info starts] 0 end-1] {
        expr {[lindex $gate 0] eq $net ? $x + $l / 2.0 : [continue]}}]]
    set end [expr {$trunk($net) < 0 ? [lindex $xs 0] - 0.5 : [lindex $xs end] + 0.5}]
    via1 $end $y
    tap2 $net $y $end
}
set y [expr {$ypair + 0.56 * $wp}]
via1 [expr {$a2 - 0.3}] $y
tap2 tp $y [expr {$a2 - 0.3}]

# guard ring on vss around the P array
set q2 [expr {$p2 + 0.76 + 0.01}]
ring p $c1 [expr {$b2 + $gv}] $c2 [expr {$q2 + 0.6}]

# P TAIL: 16 units of 8 Iref with the 2-unit zener reference at their centre, one row in an n-well on vdd
set t1 [expr {$q2 + 0.6 + 1.3}]
set regions {}
set gates {}
for {set i 0} {$i < 18} {incr i} {
    lappend regions [expr {$i % 2 ? "tp" : "vdd"}]
    lappend gates {pb b}
}
lappend regions vdd
lset regions 9 zx
set xtail [expr {$xc - (19 * $region + 36) / 2.0}]
set ytail [expr {$t1 + 0.6 + 0.5 + 0.65}]
row ptail $xtail $ytail p 10 2 $gates $regions
set t2 [expr {$ytail + 10 + 0.2 + 0.5 + 0.6}]
set d1 [expr {$xtail - 1.1}]
set d2 [expr {$xtail + 19 * $region + 36 + 1.1}]
ring n $d1 $t1 $d2 $t2
r nwell [expr {$d1 - 0.33}] [expr {$t1 - 0.33}] [expr {$d2 + 0.33}] [expr {$t2 + 0.33}]
ring p $c1 $q2 $c2 [expr {$t2 + 0.77 + 0.6}]
set ends [bus ptail vdd [expr {$ytail + 1.0}]]
hwire metal2 [expr {$ytail + 1.0}] [expr {$d1 + 0.1}] [lindex $ends 0]
via1 [expr {$d1 + 0.3}] [expr {$ytail + 1.0}]
foreach {net y} [list tp [expr {$ytail + 5.0}] zx [expr {$ytail + 8.7}]] {
    set ends [bus ptail $net $y]
    tap2 $net $y [lindex $ends 1]
}
set y [strap ptail pb b]
set xs [dict get [dict get $rows ptail] starts]
via1 [expr {[lindex $xs end-1] + 1}] $y
tap2 pb $y [expr {[lindex $xs end-1] + 1}]
set y [expr {$ytail + 3.0}]
via1 [expr {$d2 - 0.3}] $y
tap2 vdd $y [expr {$d2 - 0.3}]

# CLAMP IN ITS OWN N-WELL ON zx
set xm [expr {$trunk(inm) + 11.5}]
set ym [expr {$b2 + $gv + 1.5}]
row pclamp $xm $ym p 4 1 {{tp t}} {zx tn}
r mvnsubdiff [expr {$xm - 1.3}] $ym [expr {$xm - 0.7}] [expr {$ym + 4}]
r mvnsubdiffcont [expr {$xm - 1.085}] [expr {$ym + 0.3}] [expr {$xm - 0.915}] [expr {$ym + 3.7}]
r locali [expr {$xm - 1.3}] $ym [expr {$xm - 0.7}] [expr {$ym + 4}]
r viali [expr {$xm - 1.085}] [expr {$ym + 0.3}] [expr {$xm - 0.915}] [expr {$ym + 3.7}]
r metal1 [expr {$xm - 1.145}] [expr {$ym + 0.24}] [expr {$xm - 0.855}] [expr {$ym + 3.76}]
r nwell [expr {$xm - 1.7}] [expr {$ym - 0.4}] [expr {$xm + 2 * $region + 1 + 0.4}] [expr {$ym + 4.4}]
set ends [bus pclamp zx [expr {$ym + 3.0}]]
via1 [expr {$xm - 1.0}] [expr {$ym + 3.0}]
tap2 zx [expr {$ym + 3.0}] [lindex $ends 0]
set ends [bus pclamp tn [expr {$ym + 1.0}]]
tap2 tn [expr {$ym + 1.0}] [lindex $ends 0]
set y [strap pclamp tp t]
via1 [expr {$xm + $region + 1.0}] $y
tap2 tp $y [expr {$xm + $region + 1.0}]

# ZENER CAPACITOR: MIM, top plate on zx, bottom plate on vss
set xk [expr {$trunk(inm) + 11.0}]
set yk 5.0
r metal3 [expr {$xk - 0.14}] [expr {$yk - 0.14}] [expr {$xk + 7.14}] [expr {$yk + 7.14}]
r mimcap $xk $yk [expr {$xk + 7}] [expr {$yk + 7}]
r mimcapcontact [expr {$xk + 0.08}] [expr {$yk + 0.08}] [expr {$xk + 6.92}] [expr {$yk + 6.92}]
r metal4 $xk $yk [expr {$xk + 7}] [expr {$yk + 7}]
hwire metal3 [expr {$yk + 3.5}] $trunk(vss) $xk
lappend reach(vss) [expr {$yk + 3.5}]
hwire metal4 [expr {$yk + 3.5}] [expr {$trunk(zx) - 0.3}] $xk 0.6
via3 $trunk(zx) [expr {$yk + 3.5}]
lappend reach(zx) [expr {$yk + 3.5}]

# TRUNKS
proc trunks {} {
    global trunk reach
    foreach net [array names reach] {
        set ys [lsort -real $reach($net)]
        vwire metal3 $trunk($net) [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}]
    }
}
trunks

# PORTS AND INNER NETS
foreach net {vdd vss inp inm nb pb dnp dnm dpp dpm} {
    set ys [lsort -real $reach($net)]
    pin $net $trunk($net) [lindex $ys end]
}
foreach net {tn tp za zx} {
    set ys [lsort -real $reach($net)]
    box [format %.3fum $trunk($net)] [format %.3fum [lindex $ys 0]] [format %.3fum $trunk($net)] [format %.3fum [lindex $ys 0]]
    label $net FreeSans 0.3 0 0 0 c metal3
}

# OUTPUT
select top cell
save build/layout/input_stage
gds write build/layout/input_stage.gds
quit -noprompt
