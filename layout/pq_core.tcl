# pq_core layout

# Sizes, as in the pq_core and pq_osc schematics
array set stage {
    1 {wpair 11 nfpair 4 wtail 180 nftail 36 wswitch 20 nfswitch 4 lramp 50 wcramp 10 cfix 14.67}
    2 {wpair 12 nfpair 4 wtail 180 nftail 36 wswitch 20 nfswitch 4 lramp 10 wcramp 4 cfix 14.83}
}
set banks {{6.5 6.29 42 6} {6.5 11.89 66 12} {10 15.22 120 20}}
array set fixed {
    lpair 0.15 ltail 0.5 lswitch 0.15 wres 0.35 lplate 40 wcb 10 wcm 6
    md {1 0.5} msd {0.42 0.5} mc {0.5 0.5} pm {1 0.5} ma {0.42 0.5} pa {0.42 2}
}
set fingers_per_row 50

units microns
load pq_core -force
set spines {src mid ib ramp c0 c1 c2 a0 b0 a1 b1 a2 b2 q bias_off mtop sd plate_mid vdd vss}

# Paint in stage coordinates, with x running outward from the stage's tank axis
proc at {x} { expr {$::axis + $::side * $x} }
proc ongrid {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }
proc p {layer x1 y1 x2 y2} {
    set a [at $x1]; set b [at $x2]
    box values [ongrid [expr {min($a, $b)}]] [ongrid [expr {min($y1, $y2)}]] [ongrid [expr {max($a, $b)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}
proc sq {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    set x [ongrid $x]
    set y [ongrid $y]
    p $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc hbar {layer x1 x2 y w} { p $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vbar {layer x y1 y2 w} { p $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# Place vias with their landing pads
proc v1 {x y {wide 0} {lean 0}} {
    if {$wide} { sq metal1 $x $y 0.34 0.26 } else { sq metal1 $x $y 0.26 0.32 }
    if {$lean} { sq metal2 [expr {$x + $lean * 0.015}] $y 0.29 0.32 } else { sq metal2 $x $y 0.32 }
    sq via1 $x $y 0.26
}
proc v2 {x y} { sq metal2 $x $y 0.4; sq metal3 $x $y 0.5; sq via2 $x $y 0.28 }
proc v3 {x y} { sq metal3 $x $y 0.5; sq metal4 $x $y 0.4; sq via3 $x $y 0.32 }
proc v4 {x y} { sq metal4 $x $y 1.6; sq metal5 $x $y 1.6; sq via4 $x $y 1.18 }

# Place a kit device with its origin at a point
proc dev {name type x y args} {
    set flip 0
    set rotate 0
    if {[lindex $args 0] eq "flip"} { set flip 1; set args [lrange $args 1 end] }
    if {[lindex $args 0] eq "rotate"} { set rotate 1; set args [lrange $args 1 end] }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {$rotate} { clockwise 90 }
    if {$flip != ($::side < 0)} { sideways }
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[at $x] - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    box values $x1 $y1 $x2 $y2
    move to [ongrid [expr {$x1 + $dx}]] [ongrid [expr {$y1 + $dy}]]
    select clear
}

# Locate source-drain columns and gate fingers
proc pitch {l nf} { expr {$l == 0.15 && $nf > 1 ? 0.48 : $l + 0.29} }
proc column {l nf i} { expr {($i - $nf / 2.0) * [pitch $l $nf]} }
proc finger {l nf j} { expr {($j + 0.5 - $nf / 2.0) * [pitch $l $nf]} }

# Run a net's track to its spine
proc spine {net} { expr {$::bus + [lsearch $::spines $net] * 0.85} }
proc reach {net y} { lappend ::reach($::cur,$net) $y }
proc track {net x y {w 0.26}} {
    hbar metal2 $x [spine $net] $y $w
    v2 [spine $net] $y
    reach $net $y
}
proc track4 {net x y} {
    hbar metal4 [spine $net] $x $y 0.4
    v3 [spine $net] $y
    reach $net $y
}

# Tie the substrate to vss
proc rail {x1 y} {
    p psubstratepdiff $x1 [expr {$y - 0.3}] [spine vss] [expr {$y + 0.3}]
    p locali $x1 [expr {$y - 0.3}] [spine vss] [expr {$y + 0.3}]
    p psubstratepcontact [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {[spine vss] - 0.6}] [expr {$y + 0.15}]
    p mcon [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {[spine vss] - 0.6}] [expr {$y + 0.15}]
    hbar metal1 $x1 [spine vss] $y 0.6
    v1 [spine vss] $y
    v2 [spine vss] $y
    reach vss $y
}

# Wire a multi-finger device to its spines
proc fingers {name type x y w l nf even odd gate {ys -0.25} {yd 0.25} {tw 0.26}} {
    dev $name $type $x $y w $w l $l nf $nf guard 0 topc 1 botc 1
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + [column $l $nf $i]}]
        if {$i % 2} { v1 $cx [expr {$y + $yd}] } else { v1 $cx [expr {$y + $ys}] }
    }
    set left [expr {$x + [column $l $nf 0]}]
    set right [expr {$x + [column $l $nf $nf] + 0.6}]
    hbar metal2 $left $right [expr {$y + $ys}] $tw
    hbar metal2 $left $right [expr {$y + $yd}] $tw
    if {$even ne ""} { track $even $right [expr {$y + $ys}] $tw }
    if {$odd ne ""} { track $odd $right [expr {$y + $yd}] $tw }
    set pad [expr {$w / 2.0 + 0.275}]
    set rows [expr {$l == 0.15 ? {1 -1} : {1}}]
    foreach row $rows {
        set gy [expr {$y + $row * $pad}]
        hbar metal1 [expr {$x + [finger $l $nf 0] - 0.15}] $right $gy 0.23
        v1 $right $gy 1
        track $gate $right $gy
    }
    return [list $left $right]
}

# Wire a one-finger device of the bias column to its spines
proc single {name type x y w l gate drain source} {
    set p [pitch $l 1]
    set pfet [string match pfet* $type]
    if {$pfet} {
        dev $name $type $x $y w $w l $l nf 1 guard 1 viagt 100 topc 1 botc 1
        set pad [expr {$w / 2.0 + 0.32}]
        set stack [expr {$x - $p / 2.0 - 1.3}]
    } else {
        dev $name $type $x $y w $w l $l nf 1 guard 0 topc 1 botc 1
        set pad [expr {$w / 2.0 + 0.275}]
        set stack [expr {$x - $p / 2.0 - 0.9}]
    }
    set t [expr {max(0.85, $pad + 0.1)}]
    v1 $x [expr {$y + $pad}] 1
    vbar metal2 $x [expr {$y + $pad - 0.16}] [expr {$y + $t + 0.13}] 0.32
    if {$l == 0.15} { sq metal1 $x [expr {$y - $pad}] 0.34 0.26 }
    v1 [expr {$x - $p / 2.0}] $y 0 -1
    v1 [expr {$x + $p / 2.0}] $y 0 1
    vbar metal2 [expr {$x + $p / 2.0}] [expr {$y - $t}] $y 0.26
    foreach {net dy from} [list $gate $t $x $source 0 [expr {$x - $p / 2.0}] $drain [expr {-$t}] [expr {$x + $p / 2.0}]] {
        hbar metal2 $stack $from [expr {$y + $dy}] 0.26
        v2 $stack [expr {$y + $dy}]
        v3 $stack [expr {$y + $dy}]
        track4 $net $stack [expr {$y + $dy}]
    }
    if {$pfet} {
        set top [expr {$y + $t + 0.85}]
        vbar metal1 $x [expr {$y + $w / 2.0 + 0.83}] $top 0.26
        v1 $x $top
        v2 $x $top
        v3 $x $top
        track4 vdd $x $top
        return [expr {$t + 1.1}]
    }
    return $t
}

# Place a MIM and return its top plate edge, bottom contact and via point
proc mim {name x y w l {flip ""}} {
    dev $name cap_mim_m3_1 $x $y {*}$flip w $w l $l
    set f [expr {$flip eq "" ? 1 : -1}]
    return [list [expr {$x - $f * ($w / 2.0 + 0.535)}] [expr {$x + $f * ($w / 2.0 + 0.67)}] [expr {$x + $f * ($w / 2.0 + 0.9)}]]
}

# Stack one-finger devices up the bias column and return the next free height
proc column_devices {n x y list} {
    foreach {name type size gate drain source} $list {
        lassign $size w l
        set pfet [string match pfet* $type]
        set y [expr {$y + ($pfet ? 1.6 : 1.2)}]
        set t [single $name$n $type $x $y $w $l $gate $drain $source]
        set y [expr {$y + $t + 0.6}]
    }
    return $y
}

# Draw one stage about its tank axis
proc draw_stage {n} {
    global stage banks fixed fingers_per_row
    puts "pq_core: drawing stage $n"
    set ::cur $n
    dict with stage($n) {}
    set trunk $::trunk
    set y 6.0

    # ramp and plate resistors, each two segments joined at the left
    set rows [list [expr {$lramp / 2.0}] q ramp [expr {$fixed(lplate) / 2.0}] mtop plate_mid [expr {$fixed(lplate) / 2.0}] plate_mid vss]
    set r 0
    foreach {length top bottom} $rows {
        set y1 [expr {$y + 1.0 + $r * 2.0}]
        set y2 [expr {$y1 + 2.0}]
        set end [expr {$length / 2.0 + 1.0}]
        foreach yy [list $y1 $y2] net [list $top $bottom] k {a b} {
            dev res$n$r$k res_high_po_0p35 0 $yy rotate w $fixed(wres) l $length guard 0
            v1 [expr {-$end}] $yy 1
            v1 $end $yy 1
            track $net $end $yy
        }
        vbar metal2 [expr {-$end}] $y1 $y2 0.26
        incr r 2
    }
    set y [expr {$y + 12.5}]
    rail [expr {-$trunk}] $y

    # quench switch
    set w [expr {$wswitch / double($nfswitch)}]
    set y [expr {$y + 1.0 + $w / 2.0 + 0.5}]
    fingers quench$n nfet_01v8 0 $y $w $fixed(lswitch) $nfswitch vss mid ramp -1.3 1.3 0.6
    set y [expr {$y + $w / 2.0 + 1.0}]
    rail [expr {-$trunk}] $y

    # tail, rows of five-micron fingers
    set rows [expr {int(ceil($nftail / double($fingers_per_row)))}]
    set nf [expr {$nftail / $rows}]
    set w [expr {$wtail / double($nftail)}]
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$y + $w / 2.0 + 1.0}]
        fingers tail$n$i nfet_01v8 0 $y $w $fixed(ltail) $nf mid src ib -1.3 1.3 0.6
        set y [expr {$y + $w / 2.0 + 0.4}]
    }
    set y [expr {$y + 1.0}]
    rail [expr {-$trunk}] $y

    # cross-coupled pair, ABBA with a dummy finger at each end tied to src
    set w [expr {$wpair / double($nfpair)}]
    set nf [expr {2 * $nfpair + 2}]
    set l $fixed(lpair)
    set pad [expr {$w / 2.0 + 0.275}]
    set y [expr {$y + 0.6 + $pad + 1.6}]
    set ypair $y
    dev pair$n nfet_01v8_lvt 0 $y w $w l $l nf $nf guard 0 topc 1 botc 1
    set quarter [expr {$nfpair / 2}]
    set role {}
    for {set j 0} {$j < $nf} {incr j} {
        if {$j == 0 || $j == $nf - 1} { lappend role d } elseif {$j <= $quarter || $j >= $nf - 1 - $quarter} { lappend role a } else { lappend role b }
    }
    set ts [expr {$y - $w / 2.0 + 0.5}]
    set tn [expr {$y + $w / 2.0 - 0.5}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [column $l $nf $i]
        if {$i % 2 || $i == 0 || $i == $nf} {
            v1 $cx $ts
        } else {
            v1 $cx [expr {[lindex $role [expr {$i - 1}]] eq "a" ? $y : $tn}]
        }
    }
    set x0 [column $l $nf 0]
    set x1 [column $l $nf $nf]
    hbar metal2 $x0 [spine src] $ts 0.4
    v2 [spine src] $ts
    reach src $ts
    hbar metal2 [expr {-$trunk}] $x1 $y 0.4
    hbar metal2 $x0 $trunk $tn 0.4
    foreach yy [list $y $tn] xx [list [expr {-$trunk}] $trunk] { v2 $xx $yy; v3 $xx $yy }
    # Gate pads alternate top and bottom at this length, so the A gates (outn)
    # are taken out on m2 and the B gates (outp) on m3.
    for {set j 0} {$j < $nf} {incr j} {
        set sign [expr {$j % 2 ? 1 : -1}]
        set gy [expr {$y + $sign * $pad}]
        set fx [finger $l $nf $j]
        switch [lindex $role $j] {
            d {
                set cx [expr {$j == 0 ? $x0 : $x1}]
                p metal1 [expr {$cx - 0.115}] [expr {$y + $sign * ($w / 2.0 - 0.1)}] [expr {$cx + 0.115}] [expr {$gy + $sign * 0.115}]
                p metal1 [expr {min($cx, $fx)}] [expr {$gy - 0.115}] [expr {max($cx, $fx)}] [expr {$gy + 0.115}]
            }
            a {
                v1 $fx $gy 1
                vbar metal2 $fx $gy [expr {$gy + $sign * 0.7}] 0.26
            }
            b {
                v1 $fx $gy 1
                v2 $fx $gy
                vbar metal3 $fx $gy [expr {$gy + $sign * 1.4}] 0.4
            }
        }
    }
    foreach sign {1 -1} {
        set gy [expr {$y + $sign * ($pad + 0.7)}]
        hbar metal2 [finger $l $nf 1] $trunk $gy 0.26
        v2 $trunk $gy
        v3 $trunk $gy
        set gy [expr {$y + $sign * ($pad + 1.4)}]
        hbar metal3 [expr {-$trunk}] [finger $l $nf [expr {$nf - 3}]] $gy 0.4
        v3 [expr {-$trunk}] $gy
    }
    set ylow [expr {$y - $pad - 1.6}]
    set y [expr {$y + $pad + 1.6 + 0.6}]
    rail [expr {-$trunk}] $y

    # tuning bank: switch on the axis, its two capacitors either side
    set k 0
    foreach unit $banks {
        lassign $unit wc wl ws nfs
        set w [expr {$ws / double($nfs)}]
        set height [expr {max($wl + 0.4, $w + 1.6)}]
        set y [expr {$y + 1.0 + $height / 2.0}]
        set half [expr {$nfs * 0.48 / 2.0 + 0.6}]
        set cx [expr {$half + 1.2 + $wc / 2.0 + 0.93}]
        lassign [fingers bank$n$k nfet_01v8 0 $y $w $fixed(lswitch) $nfs "" "" c$k -1.0 1.0 0.4] left right
        lassign [mim capp$n$k [expr {-$cx}] $y $wc $wl] top bottom via
        hbar metal2 $via $left [expr {$y - 1.0}] 0.4
        v2 $via [expr {$y - 1.0}]
        track a$k $right [expr {$y - 1.0}] 0.4
        hbar metal4 [expr {-$trunk}] $top $y $::strap
        lassign [mim capn$n$k $cx $y $wc $wl flip] top bottom via
        hbar metal2 $right $via [expr {$y + 1.0}] 0.4
        v2 $via [expr {$y + 1.0}]
        track b$k $via [expr {$y + 1.0}] 0.4
        hbar metal4 $top $trunk $y $::strap
        set ::banky($k) $y
        set y [expr {$y + $height / 2.0 + 1.0}]
        rail [expr {-$trunk}] $y
        incr k
    }

    # tank capacitor
    set y [expr {$y + 1.5 + $cfix / 2.0}]
    lassign [mim cf$n 0 $y $cfix $cfix] top bottom
    hbar metal4 [expr {-$trunk}] $top $y $::strap
    hbar metal4 $bottom $trunk $y $::strap
    set y [expr {$y + $cfix / 2.0 + 1.5}]

    # tank trunks, up to the ports on top metal
    foreach x [list [expr {-$trunk}] $trunk] {
        vbar metal4 $x $ylow [expr {$y + 2.6}] 1.6
        v4 $x [expr {$y + 1.3}]
        vbar metal5 $x $y [expr {$y + 2.6}] 1.6
    }
    set ::tanktop($n) $y
    set ::height [expr {max($::height, $y + 2.6)}]

    # bias column: mirror and clamps
    set x [expr {[spine vss] + 4.0}]
    set y 6.0
    set list [list \
        md nfet_01v8 $fixed(md) ib ib sd \
        msd nfet_01v8 $fixed(msd) vdd sd vss \
        mc nfet_01v8 $fixed(mc) bias_off ib vss \
        pm pfet_01v8 $fixed(pm) bias_off mtop vdd]
    set y [column_devices $n $x $y $list]

    # Place each unit's plate helpers beside its own row, so that the plate
    # spines stay short. Long plate spines added about 15 fF to ground on each
    # plate, which cut a unit's step and its Q by a third.
    for {set k 0} {$k < 3} {incr k} {
        set y [expr {max($y, $::banky($k) - 6.0)}]
        set list [list ma$k nfet_01v8 $fixed(ma) c$k a$k vss mb$k nfet_01v8 $fixed(ma) c$k b$k vss \
            pa$k pfet_01v8_lvt $fixed(pa) c$k a$k plate_mid pb$k pfet_01v8_lvt $fixed(pa) c$k b$k plate_mid]
        set y [column_devices $n $x $y $list]
    }

    # mirror, ramp and plate capacitors
    foreach {name size net} [list cb $fixed(wcb) ib cr $wcramp ramp cm $fixed(wcm) plate_mid] {
        set y [expr {$y + 1.0 + $size / 2.0}]
        set cx [expr {[spine vss] + 2.0 + $size / 2.0 + 0.93}]
        lassign [mim $name$n $cx $y $size $size] top bottom via
        track4 $net $top $y
        v2 $via $y
        hbar metal2 [spine vss] $via $y 0.4
        v2 [spine vss] $y
        reach vss $y
        set y [expr {$y + $size / 2.0 + 1.0}]
    }
    set ::height [expr {max($::height, $y)}]
}

# Stages mirrored about the core's centre line
set trunk 21.0
set strap 2.0
set bus [expr {$trunk + 2.0}]
set offset [expr {$trunk + 3.0}]
set height 0
foreach {n side} {1 -1 2 1} {
    set axis [expr {$side * $offset}]
    draw_stage $n
}
set edge [expr {$offset + [spine vss] + 4.0 + max($fixed(wcb), $fixed(wcm), [dict get $stage(1) wcramp], [dict get $stage(2) wcramp])}]

# Paint the spines and straps
puts "pq_core: wiring spines and ports"
set straps {bias_off 0.8 0.8 vdd 2.3 1.4 vss 4.2 1.6}
foreach {n side} {1 -1 2 1} {
    set axis [expr {$side * $offset}]
    set cur $n
    foreach net $spines {
        if {![info exists reach($n,$net)]} continue
        set ys $reach($n,$net)
        set low [tcl::mathfunc::min {*}$ys]
        if {$net in {q ib c0 c1 c2}} { set low 0 }
        foreach {strap sy sw} $straps {
            if {$net eq $strap} { set low [expr {$sy - 0.3}]; v3 [spine $net] $sy }
        }
        vbar metal3 [spine $net] $low [tcl::mathfunc::max {*}$ys] 0.5
    }
}
set axis 0
set side 1
foreach {net sy sw} $straps { hbar metal4 [expr {-$edge}] $edge $sy $sw }

# Label the ports on the core edge
proc pin {name layer x1 y1 x2 y2} {
    set ::axis 0
    set ::side 1
    p $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vdd metal4 [expr {-$edge}] 1.6 [expr {-$edge + 2.0}] 3.0
pin vss metal4 [expr {-$edge}] 3.4 [expr {-$edge + 2.0}] 5.0
foreach {name n x} [list out1p 1 [expr {-$offset + $trunk}] out1n 1 [expr {-$offset - $trunk}] \
        out2p 2 [expr {$offset - $trunk}] out2n 2 [expr {$offset + $trunk}]] {
    pin $name metal5 [expr {$x - 0.8}] $tanktop($n) [expr {$x + 0.8}] $height
}
foreach {name n net} {q1 1 q q2 2 q ib1 1 ib ib2 2 ib} {
    set axis [expr {($n == 1 ? -1 : 1) * $offset}]
    set side [expr {$n == 1 ? -1 : 1}]
    set x [at [spine $net]]
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
}
pin bias_off metal4 [expr {-$edge}] 0.4 [expr {-$edge + 2.0}] 1.2
foreach n {1 2} {
    foreach k {0 1 2} {
        set side [expr {$n == 1 ? -1 : 1}]
        set axis [expr {$side * $offset}]
        set x [at [spine c$k]]
        pin t${n}c$k metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }
}

# Write the layout
file mkdir build/layout
gds write build/layout/pq_core.gds
puts "pq_core: [format %.1f [expr {2 * $edge}]] x [format %.1f $height] um"
quit -noprompt
