# output buffer, per side of each copy
set ce_units 16
set cascode_units 5
set ballast {rppd 1.5 1.58}
set bypass_cap 9
set vcas_cap 20
set termination {rppd 34 0.515}
set match_cap 7
set load {rppd 6 2.4}
set block_cap 8

# isolation network
set isolation {rppd 4 1.43}
set isolation_cap 1.58

# bias mirror
set reference_ballast {rppd 1.5 1.58}
set base_feed {rppd 0.5 27}
set sink {rppd 1 7.9}
set line_feeds {vb_in {rppd 1 2.12} vb_tap {rppd 1 4.49} vb_i {rppd 1 1.16} vb_q {rppd 1 1.16}}
set vcas_feed {rppd 2 1.27}
set clamp_units 10
set follower {w 5 l 0.45 nf 40}
set reference_clamp {w 12 l 0.45 nf 1}
set gate_cap 51.6
set line_cap 36.5

# drawing helpers, in um, in a frame that can be mirrored
set ox 0; set oy 0; set sx 1; set sy 1

proc frame {x y fx fy} {
    set ::ox $x; set ::oy $y; set ::sx $fx; set ::sy $fy
}

proc at {x y} {
    list [expr {round(($::ox + $::sx * $x) * 200.0) / 200.0}] \
        [expr {round(($::oy + $::sy * $y) * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] a b
    lassign [at $x2 $y2] c d
    box values [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
    paint $layer
}

# metal levels 1 to 7 (7 is TopMetal2) with their vias over one box
proc via {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    lassign [list [expr {min($x1, $x2) + 0.1}] [expr {max($x1, $x2) - 0.1}]] x1 x2
    lassign [list [expr {min($y1, $y2) + 0.1}] [expr {max($y1, $y2) - 0.1}]] y1 y2
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc stack {from to x y {size 2.2}} {
    set h [expr {$size / 2.0}]
    via $from $to [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# instance with its origin on a frame point, upside down for flip -1 and turned for turn 1
proc place {def name x y {flip 1} {turn 0}} {
    lassign [at $x $y] a b
    if {$turn} {
        set orient 90
    } else {
        set orient [dict get {"1 1" 0 "-1 1" h "1 -1" v "-1 -1" 180} "$::sx [expr {$::sy * $flip}]"]
    }
    box values $a $b $a $b
    getcell $def $orient child 0 0
    identify $name
}

# one generated device def for each parameter set
proc device {kind args} {
    set key "$kind $args"
    if {![info exists ::made($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$kind proto {*}$args
        select cell proto
        set ::made($key) [instance list celldef proto]
        delete
    }
    return $::made($key)
}

# the kit's cap generator keeps sides within 2 to 30 um, so other plates come from its draw routine
proc mim {side} {
    if {$side >= 2 && $side <= 30} { return [device cap_cmim w $side l $side] }
    set name mim_[string map {. p} $side]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
        load core
    }
    return $name
}

# rsil's guard ring moves out, because the kit's spacing puts its pSD 0.2 um from EXTBlock (EXTB.c)
proc resistor {spec} {
    lassign $spec kind w l
    if {$kind eq "rsil"} { return [device $kind w $w l $l bar 0 res_diff_spacing 0.6 end_spacing 0.6] }
    device $kind w $w l $l bar 0
}

# resistor outline: cell half width and height, pad centre offset and pad half height
proc geometry {spec} {
    lassign $spec kind w l
    if {$kind eq "rsil"} {
        dict create hw [expr {$w / 2.0 + 0.86}] hh [expr {$l / 2.0 + 1.21}] \
            pad [expr {$l / 2.0 + 0.2}] ph 0.145 pw [expr {$w / 2.0 - 0.07}]
    } else {
        dict create hw [expr {$w / 2.0 + 0.74}] hh [expr {$l / 2.0 + 1.17}] \
            pad [expr {$l / 2.0 + 0.24}] ph 0.185 pw [expr {$w / 2.0 - 0.07}]
    }
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc ports {} {
    set i 0
    foreach name {a_p a_n b_p b_n ib_p ib_n im_p im_n ic_p ic_n i_p i_n itail
            qb_p qb_n qm_p qm_n qc_p qc_n q_p q_n qtail iref gate vb_in vb_tap vcas vcc vss} {
        dict set order $name [incr i]
    }
    return $order
}

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
random seed 1
load core -force
set npn npn13G2

# buffer plan: heights from the p/n axis outwards, x from the buffer's inner edge
set rb [geometry $ballast]
set rt [geometry $termination]
set rl [geometry $load]
set half_bypass [expr {$bypass_cap / 2.0 + 0.6}]
set half_vcas [expr {$vcas_cap / 2.0 + 0.6}]
set half_block [expr {$block_cap / 2.0 + 0.6}]
set y $half_bypass
set lv(stack) [expr {$y + 1.7}]
set y [expr {$y + 3.2}]
set lv(tail) [list $y [expr {$y + 2}]]
set lv(ballast) [expr {$y + 2.4 + [dict get $rb hh]}]
set y [expr {$lv(ballast) + [dict get $rb hh] + 0.3}]
set lv(base) [list $y [expr {$y + 2}]]
set lv(ce) [expr {$y + 2.3 + 3.33}]
set y [expr {$lv(ce) + 3.78 + 0.4}]
set lv(mid) [list $y [expr {$y + 2}]]
set lv(coll) [list [expr {$y + 2.5}] [expr {$y + 4.5}]]
set lv(cascode) [expr {$y + 6.9 + 3.78}]
set lv(vcc) [list [expr {$lv(cascode) - 2.5}] [expr {$lv(cascode) + 2.5}]]
set y [expr {$lv(cascode) + 3.33 + 0.47}]
set lv(vcas) [list $y [expr {$y + 2.2}]]
set lv(cap) [expr {$y + 2.8 + $half_vcas}]

set ce_pitch [expr {max($bypass_cap + 2.0, 10.0)}]
set cascode_pitch [expr {max($vcas_cap + 2.0, 11.0)}]
if {$ce_units == $cascode_units} {
    set ce_pitch [expr {max($ce_pitch, $cascode_pitch)}]
    set cascode_pitch $ce_pitch
}
set row_start 12.5
set row_width [expr {max($ce_units * $ce_pitch, $cascode_units * $cascode_pitch)}]
for {set k 0} {$k < $ce_units} {incr k} {
    lappend ce_x [expr {$row_start + ($row_width - $ce_units * $ce_pitch) / 2.0 + ($k + 0.5) * $ce_pitch}]
}
for {set k 0} {$k < $cascode_units} {incr k} {
    lappend cascode_x [expr {$row_start + ($row_width - $cascode_units * $cascode_pitch) / 2.0 + ($k + 0.5) * $cascode_pitch}]
}
set ballast_dx [expr {1.4 + [dict get $rb hw]}]
set x_term [expr {3.1 + [dict get $rt hh]}]
set x_line [expr {$x_term + [dict get $rt hh] + 2.9}]
set x_load [expr {$row_start + $row_width + 1.5 + [dict get $rl hw]}]
set x_vcc [expr {$x_load + [dict get $rl hw] + 2.5}]
set x_block [expr {$x_vcc + 2.6 + $half_block}]
set x_edge [expr {$x_block + $half_block + 2.0}]
set base_mid [expr {([lindex $lv(base) 0] + [lindex $lv(base) 1]) / 2.0}]
set y_ring_vss [expr {$base_mid - 7.5}]
set y_term [expr {max($base_mid, [dict get $rt hw] + 0.6)}]
set x_tail [expr {max([lindex $ce_x end] + $ballast_dx + [dict get $rb hw] + 1.5, [lindex $ce_x end] + $half_bypass + 0.6)}]

# one ce unit: transistor, ballast, emitter to its bypass stack, base to the base line
proc ce_unit {name x} {
    global npn ballast lv rb ballast_dx
    lassign $lv(tail) t0 t1
    lassign $lv(base) b0 b1
    lassign $lv(mid) m0 m1
    set e [expr {$lv(stack) - 1.1}]
    place $npn q$name $x $lv(ce)
    rect metal2 [expr {$x - 0.925}] $e [expr {$x + 0.925}] $lv(ce)
    set xb [expr {$x + $ballast_dx}]
    set pad [dict get $rb pad]
    set ph [dict get $rb ph]
    set pw [expr {max([dict get $rb pw], 0.45)}]
    place [resistor $ballast] rb$name $xb $lv(ballast)
    rect metal2 $x [expr {$lv(ballast) + $pad - $ph}] $xb [expr {$lv(ballast) + $pad + $ph}]
    rect metal2 [expr {$xb - $pw}] $t0 [expr {$xb + $pw}] [expr {$lv(ballast) - $pad}]
    via 2 3 [expr {$xb - $pw}] $t0 [expr {$xb + $pw}] $t1
    rect metal1 [expr {$x - 0.975}] $b0 [expr {$x + 0.975}] [expr {$lv(ce) - 1.02}]
    rect metal1 [expr {$x - 3.9}] $b0 [expr {$x + 0.975}] $b1
    via 1 3 [expr {$x - 3.9}] $b0 [expr {$x - 1.7}] $b1
    rect metal1 [expr {$x - 0.925}] [expr {$lv(ce) + 1.01}] [expr {$x + 0.925}] $m1
    via 1 2 [expr {$x - 0.925}] $m0 [expr {$x + 0.925}] $m1
}

# one cascode unit with its own vcas decoupling and the return to a tie beside it
proc cascode_unit {name x} {
    global npn vcas_cap lv half_vcas
    lassign $lv(mid) m0 m1
    lassign $lv(coll) c0 c1
    lassign $lv(vcas) v0 v1
    set plate [expr {$lv(cap) - $half_vcas}]
    place $npn q$name $x $lv(cascode) -1
    rect metal2 [expr {$x - 0.925}] $m0 [expr {$x + 0.925}] $lv(cascode)
    rect metal1 [expr {$x - 0.925}] $c0 [expr {$x + 0.925}] [expr {$lv(cascode) - 1.01}]
    rect metal1 [expr {$x - 0.925}] $c0 [expr {$x + 3.9}] $c1
    via 1 3 [expr {$x + 1.7}] $c0 [expr {$x + 3.9}] $c1
    # 6.3 um from base to plate, 3.8 um on metal1 and 2.5 um on TopMetal1
    rect metal1 [expr {$x - 0.975}] [expr {$lv(cascode) + 1.02}] [expr {$x + 0.975}] $v1
    via 1 6 [expr {$x - 1.1}] $v0 [expr {$x + 1.1}] $v1
    rect metal6 [expr {$x - 1.1}] $v0 [expr {$x + 1.1}] [expr {$plate + 2.0}]
    place [mim $vcas_cap] cv$name $x $lv(cap)
    # 6.6 um from plate to the tie beside the emitter, 1.7 um on metal5 and 4.9 um on metal1
    tie [expr {$x + 5.0}] [expr {$lv(cascode) - 3.5}] [expr {$x + 6.6}] [expr {$v0 - 0.3}]
    rect metal1 [expr {$x + 5.0}] [expr {$lv(cascode) - 3.5}] [expr {$x + 6.6}] $v1
    via 1 5 [expr {$x + 4.65}] $v0 [expr {$x + 6.85}] $v1
    rect metal5 [expr {$x + 4.65}] $v0 [expr {$x + 6.85}] [expr {$plate + 1.0}]
}

# one half of a buffer in the current frame: units, lines, termination, load and dc block
proc half {name names} {
    global lv ce_x cascode_x rb rt rl ballast_dx x_term x_line x_load x_vcc x_block x_edge \
        base_mid y_term half_vcas half_block termination load block_cap x_tail y_ring_vss X0 Y \
        strip half_line
    lassign $lv(tail) t0 t1
    lassign $lv(base) b0 b1
    lassign $lv(mid) m0 m1
    lassign $lv(coll) c0 c1
    lassign $lv(vcc) vcc0 vcc1
    lassign $lv(vcas) v0 v1
    set first_ce [lindex $ce_x 0]
    set last_ce [lindex $ce_x end]
    set first_cas [lindex $cascode_x 0]
    set last_cas [lindex $cascode_x end]
    set k 0
    foreach x $ce_x { ce_unit ${name}a[incr k] $x }
    set k 0
    foreach x $cascode_x { cascode_unit ${name}c[incr k] $x }

    # lines along the row
    rect metal3 [expr {$first_ce - 4.0}] $t0 [expr {$x_tail + 2.0}] $t1
    rect metal3 [expr {$x_term + [dict get $rt hh] + 0.3}] $b0 [expr {$last_ce - 1.7}] $b1
    rect metal2 [expr {min($first_ce, $first_cas) - 1.5}] $m0 $x_edge $m1
    rect metal3 [expr {$first_cas - 1.0}] $c0 $x_edge $c1
    rect metal3 0 $vcc0 [expr {$x_vcc + 1.5}] $vcc1
    rect metal5 0 [expr {$lv(cap) - $half_vcas}] [expr {$x_load + 1.1}] [expr {$lv(cap) + $half_vcas}]
    rect metal5 [expr {$x_load - 1.1}] $v0 [expr {$x_load + 1.1}] [expr {$lv(cap) - $half_vcas}]

    # guard rings of the ballast row to vss through the termination's ring
    set ring_y0 [expr {$lv(ballast) - 0.3}]
    set ring_y1 [expr {$lv(ballast) + 0.3}]
    set ring_x [expr {$x_term + [dict get $rt hh] - 0.1}]
    foreach x $ce_x {
        set xb [expr {$x + $ballast_dx}]
        rect metal1 $ring_x $ring_y0 [expr {$xb - [dict get $rb hw] + 0.1}] $ring_y1
        set ring_x [expr {$xb + [dict get $rb hw] - 0.1}]
    }

    # base termination to the vb line, base line up to the core's edge
    place [resistor $termination] rt$name $x_term $y_term 1 1
    set pad [dict get $rt pad]
    rect metal2 [expr {$x_term + $pad - 0.185}] $b0 [expr {$x_term + [dict get $rt hh] + 2.5}] $b1
    via 2 3 [expr {$x_term + [dict get $rt hh] + 0.3}] $b0 [expr {$x_term + [dict get $rt hh] + 2.5}] $b1
    via 3 4 $x_line $b0 [expr {$x_line + 3.0}] $b1
    rect metal2 0.5 [expr {$base_mid - 4.5}] [expr {$x_term - $pad + 0.185}] [expr {$base_mid - 0.5}]
    via 2 6 0.5 [expr {$base_mid - 4.5}] 2.7 [expr {$base_mid - 0.5}]
    set x_cap [expr {$strip + 2.0 * $half_line - $X0}]
    rect metal1 1.6 [expr {$y_ring_vss - 0.3}] [expr {$x_term - [dict get $rt hh] + 0.4}] [expr {$y_ring_vss + 0.3}]
    stack 1 5 1.6 $y_ring_vss
    rect metal5 [expr {$x_cap - 1.0}] [expr {$y_ring_vss - 1.1}] 2.7 [expr {$y_ring_vss + 1.1}]
    rect metal6 [expr {$x_cap - 1.8}] [expr {$base_mid - 4.5}] 0.5 [expr {$base_mid - 0.5}]
    rect metal4 $x_line $b0 [expr {$x_line + 3.0}] $Y
    set order [ports]
    lassign $names ib im ic out
    pin $ib [dict get $order $ib] metal4 $x_line [expr {$Y - 1.5}] [expr {$x_line + 3.0}] $Y
    pin $im [dict get $order $im] metal2 [expr {$x_edge - 1.0}] $m0 $x_edge $m1
    pin $ic [dict get $order $ic] metal3 [expr {$x_edge - 1.0}] $c0 $x_edge $c1

    # collector load to vcc, its guard ring to the vss band above
    set y_load [expr {($c1 + $vcc0) / 2.0}]
    set pad [dict get $rl pad]
    set pw [expr {max([dict get $rl pw], 0.45)}]
    place [resistor $load] rl$name $x_load $y_load
    rect metal2 [expr {$x_load - $pw}] $c0 [expr {$x_load + $pw}] [expr {$y_load - $pad}]
    via 2 3 [expr {$x_load - $pw}] $c0 [expr {$x_load + $pw}] $c1
    rect metal2 [expr {$x_load - $pw}] [expr {$y_load + $pad}] [expr {$x_load + $pw}] [expr {$vcc0 + 2.0}]
    via 2 3 [expr {$x_load - $pw}] $vcc0 [expr {$x_load + $pw}] [expr {$vcc0 + 2.0}]
    rect metal1 [expr {$x_load - 0.5}] [expr {$y_load + [dict get $rl hh] - 0.2}] [expr {$x_load + 0.5}] $v0
    via 1 5 [expr {$x_load - 1.1}] $v0 [expr {$x_load + 1.1}] $v1
    via 3 7 [expr {$x_vcc - 1.5}] $vcc0 [expr {$x_vcc + 1.5}] $vcc1

    # dc block from the collector line to the output
    set y_block [expr {$c1 + 0.3 + $half_block}]
    place [mim $block_cap] cb$name $x_block $y_block
    rect metal3 [expr {$x_block - 3.0}] $c0 [expr {$x_block + 3.0}] [expr {$c1 + 3.6}]
    via 3 5 [expr {$x_block - 3.0}] [expr {$c1 + 1.0}] [expr {$x_block + 3.0}] [expr {$c1 + 3.6}]
    rect metal6 [expr {$x_block + $half_block - 2.0}] [expr {$y_block - 2.0}] $x_edge [expr {$y_block + 2.0}]
    pin $out [dict get $order $out] metal6 [expr {$x_edge - 1.0}] [expr {$y_block - 2.0}] $x_edge [expr {$y_block + 2.0}]

    # vcas rail on TopMetal2 over the decoupling caps
    rect metal7 [expr {-$X0}] [expr {$lv(cap) - 2.0}] [expr {$last_cas + 2.0}] [expr {$lv(cap) + 2.0}]
    foreach x $cascode_x {
        via 6 7 [expr {$x - 2.0}] [expr {$lv(cap) - 2.0}] [expr {$x + 2.0}] [expr {$lv(cap) + 2.0}]
    }
}

# both halves of one copy, the bypass caps across them and the tail
proc buffer {name fx p n tail} {
    global X0 ce_x lv half_bypass bypass_cap x_edge x_tail
    frame [expr {$fx * $X0}] 0 $fx 1
    half ${name}p $p
    frame [expr {$fx * $X0}] 0 $fx -1
    half ${name}n $n
    frame [expr {$fx * $X0}] 0 $fx 1
    set k 0
    foreach x $ce_x {
        place [mim $bypass_cap] cy$name[incr k] $x 0
        via 2 6 [expr {$x - 1.1}] [expr {$lv(stack) - 1.1}] [expr {$x + 1.1}] [expr {$lv(stack) + 1.1}]
        rect metal6 [expr {$x - 1.1}] [expr {$half_bypass - 2.1}] [expr {$x + 1.1}] [expr {$lv(stack) + 1.1}]
        via 2 5 [expr {$x - 1.1}] [expr {-$lv(stack) - 1.1}] [expr {$x + 1.1}] [expr {-$lv(stack) + 1.1}]
        rect metal5 [expr {$x - 1.1}] [expr {-$lv(stack) - 1.1}] [expr {$x + 1.1}] [expr {-$half_bypass + 1.0}]
    }
    rect metal3 $x_tail [expr {-[lindex $lv(tail) 1]}] [expr {$x_tail + 2.0}] [lindex $lv(tail) 1]
    rect metal3 $x_tail -1.5 $x_edge 1.5
    pin $tail [dict get [ports] $tail] metal3 [expr {$x_edge - 1.0}] -1.5 $x_edge 1.5
    set x_vcc $::x_vcc
    rect metal7 [expr {$x_vcc - 1.5}] [expr {-[lindex $lv(vcc) 1]}] [expr {$x_vcc + 1.5}] [lindex $lv(vcc) 1]
}

# central column: reference strip, line caps, feed network and clamps
set strip 14.0
set half_line [expr {$line_cap / 2.0 + 0.6}]
set half_gate [expr {$gate_cap / 2.0 + 0.6}]
set x_line_cap [expr {$strip + $half_line}]
set x_top_cap [expr {2.0 * $half_line + 2.3}]
set X0 [expr {max($strip + 2.0 * $half_line + 1.5, $x_top_cap + $half_line + 0.5)}]
set y_row 34.5
set y_top_cap [expr {$y_row + $half_line}]
set Y [expr {$y_row + 2.0 * $half_gate + 12.7}]
set y_feed {24.0 24.8}
set x_side [expr {$X0 - 3.85}]

proc central {} {
    global npn y_ring_vss strip half_line half_gate x_line_cap x_top_cap X0 y_row y_top_cap Y y_feed x_side lv \
        line_cap gate_cap reference_ballast base_feed sink line_feeds vcas_feed clamp_units \
        follower reference_clamp half_vcas
    lassign $y_feed f0 f1
    frame 0 0 1 1

    # line caps around the reference
    place [mim $line_cap] c_vb_q [expr {-$x_line_cap}] 0
    place [mim $line_cap] c_vb_i $x_line_cap 0
    place [mim $line_cap] c_vb_in [expr {-$x_top_cap}] $y_top_cap
    place [mim $line_cap] c_vcas 0 $y_top_cap
    place [mim $line_cap] c_vb_tap $x_top_cap $y_top_cap
    place [mim $gate_cap] c_gate 0 [expr {-$y_row - $half_gate}]

    # reference unit at the centroid of the output units, ballast below, cascode above
    set g [geometry $reference_ballast]
    set y_r [expr {-4.0 - [dict get $g hh]}]
    set y_tie [expr {$y_r - [dict get $g pad] - 0.6}]
    place $npn qref 0 0
    place [resistor $reference_ballast] rref 0 $y_r
    rect metal2 -0.925 [expr {$y_r + [dict get $g pad]}] 0.925 0
    rect metal2 -3.0 [expr {$y_r - [dict get $g pad] - [dict get $g ph]}] 0 [expr {$y_r - [dict get $g pad] + [dict get $g ph]}]
    rect metal1 -3.0 [expr {$y_r - [dict get $g hh] + 0.02}] -0.5 [expr {$y_r - [dict get $g hh] + 0.5}]
    stack 1 5 -3.1 $y_tie
    rect metal5 -31.5 [expr {$y_tie - 1.1}] 31.5 [expr {$y_tie + 1.1}]
    rect metal5 -9.0 [expr {$y_tie - 1.1}] -5.0 [expr {$y_row + 1.0}]
    rect metal5 [expr {-$strip - 1.0}] -13.1 [expr {$strip + 1.0}] -10.9
    rect metal1 -0.975 -2.0 0.975 -1.02
    rect metal1 -6.0 -2.0 0.975 -1.3
    via 1 4 -7.2 -2.5 -5.0 -0.3
    rect metal4 -7.0 -17.0 -5.2 -0.5
    via 3 4 -7.0 -17.0 -5.2 -15.0
    rect metal1 -0.925 1.01 0.925 3.6
    via 1 2 -0.925 2.6 0.925 3.6
    set y_cas 8.1
    rect metal2 -0.925 2.6 0.925 $y_cas
    place $npn qrefcas 0 $y_cas -1
    rect metal1 -0.925 5.9 3.3 [expr {$y_cas - 1.01}]
    via 1 3 1.3 5.4 3.3 7.4
    rect metal3 1.3 5.4 13.3 7.4
    rect metal1 -0.975 [expr {$y_cas + 1.02}] 0.975 13.0
    via 1 7 -1.5 12.0 1.5 15.0

    # reference clamp: source on mid, drain and gate on iref
    frame 0 0 -1 1
    place [device sg13_hv_nmos {*}$reference_clamp viagate 0] mref -10.0 6.0
    frame 0 0 1 1
    rect metal2 0.925 2.6 9.685 3.6
    rect metal1 10.0 11.8 10.565 12.6
    rect metal1 10.0 12.3 12.6 14.8
    via 1 3 10.4 12.6 12.6 14.8
    rect metal3 11.3 5.4 13.3 14.8
    via 3 4 11.3 5.4 13.3 7.4
    rect metal1 9.795 -0.9 10.205 -0.14
    rect metal4 11.3 -31.0 13.3 7.4
    via 3 4 11.3 -31.0 13.3 -29.0

    # follower: drains to vcc above, sources to the feed line below
    set fw [dict get $follower w]
    set fingers [dict get $follower nf]
    set y_f [expr {$f0 + $fw / 2.0 + 2.0}]
    set edge [expr {$fingers * 0.415}]
    place [device sg13_hv_nmos {*}$follower viagate 0] mfollow 0 $y_f
    foreach side {1 -1} {
        set g0 [expr {$y_f + $side * ($fw / 2.0 + 0.14)}]
        rect metal1 [expr {0.21 - $edge}] $g0 [expr {$edge - 0.21}] [expr {$g0 + $side * 0.46}]
    }
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$i * 0.83 - $edge}]
        set side [expr {$i % 2 ? -1 : 1}]
        set end [expr {$y_f + $side * ($fw / 2.0 + 2.0)}]
        rect metal2 [expr {$x - 0.1}] $y_f [expr {$x + 0.1}] $end
        via 2 3 [expr {$x - 0.3}] [expr {$end - $side * 0.8}] [expr {$x + 0.3}] $end
    }
    rect metal3 [expr {-$edge - 0.3}] [expr {$y_f + $fw / 2.0 + 1.2}] [expr {$edge + 0.3}] [expr {$y_row + 2.8}]
    rect metal3 [expr {-$x_side - 1.0}] $f0 [expr {$x_side + 1.0}] $f1
    tie [expr {-$edge}] [expr {$f0 - 4.2}] $edge [expr {$f0 - 3.2}]
    via 1 5 -8.1 [expr {$f0 - 4.8}] -5.9 [expr {$f0 - 2.6}]

    # follower gate down to its cap
    set g0 [expr {$y_f - $fw / 2.0 - 0.6}]
    rect metal1 -19.6 $g0 [expr {0.21 - $edge}] [expr {$g0 + 0.46}]
    via 1 4 -19.6 [expr {$g0 - 0.1}] -17.4 [expr {$g0 + 2.1}]
    rect metal4 -19.4 -24.1 -17.6 [expr {$g0 + 2.1}]
    via 4 6 -19.6 -24.1 -17.4 -21.9
    rect metal6 -19.6 [expr {-$y_row - 2.0}] -17.4 -21.9

    # feeds to the lines: vb_q and vb_i down to the middle caps, vb_in and vb_tap up
    foreach {line fx up} {vb_q -1 0 vb_i 1 0 vb_in -1 1 vb_tap 1 1} {
        set spec [dict get $line_feeds $line]
        set g [geometry $spec]
        set hh [dict get $g hh]
        set pad [dict get $g pad]
        set ph [dict get $g ph]
        frame 0 0 $fx 1
        if {$up} {
            set y [expr {$f1 + 0.4 + $hh}]
            set near [expr {$y - $pad}]
            set far [expr {$y + $pad}]
            set y_stack 33.0
            set y_plate [expr {$y_row + 2.0}]
        } else {
            set y [expr {$f0 - 0.4 - $hh}]
            set near [expr {$y + $pad}]
            set far [expr {$y - $pad}]
            set y_stack [expr {$half_line + 1.6}]
            set y_plate [expr {$half_line - 1.8}]
        }
        place [resistor $spec] r$line 40.0 $y
        rect metal2 39.55 $near 40.45 [expr {$up ? $f0 : $f1}]
        via 2 3 39.55 $f0 40.45 $f1
        rect metal2 39.57 [expr {$far - $ph}] 44.1 [expr {$far + $ph}]
        rect metal2 41.9 $far 44.1 $y_stack
        stack 2 6 43.0 $y_stack
        rect metal6 41.9 $y_stack 44.1 $y_plate
        if {!$up} {
            set ring [expr {$y - $hh + 0.1}]
            rect metal1 36.0 [expr {$ring - 0.2}] [expr {40.0 - [dict get $g hw] + 0.3}] [expr {$ring + 0.4}]
            via 1 5 36.0 [expr {$half_line - 0.85}] 38.2 [expr {$ring + 0.4}]
        }
    }

    # rings of the upper feeds to those below them
    foreach fx {1 -1} {
        frame 0 0 $fx 1
        rect metal1 38.76 [expr {$f0 - 1.0}] 39.26 [expr {$f1 + 1.0}]
    }
    frame 0 0 1 1

    # base feed and sink on the sides of the middle row
    foreach {spec fx} [list $base_feed 1 $sink -1] {
        set g [geometry $spec]
        set pad [dict get $g pad]
        frame 0 0 $fx 1
        place [resistor $spec] r$fx $x_side 0
        rect metal2 [expr {$x_side - 0.45}] $pad [expr {$x_side + 0.45}] $f1
        via 2 3 [expr {$x_side - 0.45}] $f0 [expr {$x_side + 0.45}] $f1
        rect metal1 [expr {$x_side + [dict get $g hw] - 0.4}] [expr {$y_ring_vss - 0.25}] [expr {$X0 - 1.0}] [expr {$y_ring_vss + 0.25}]
        stack 1 5 [expr {$X0 - 1.15}] $y_ring_vss
    }
    frame 0 0 1 1
    set pad [dict get [geometry $base_feed] pad]
    rect metal2 [expr {$x_side - 0.45}] -17.0 [expr {$x_side + 0.45}] [expr {-$pad}]
    via 2 3 [expr {$x_side - 0.45}] -17.0 [expr {$x_side + 0.45}] -15.0
    rect metal3 -7.0 -17.0 [expr {$x_side + 0.45}] -15.0
    set pad [dict get [geometry $sink] pad]
    rect metal2 [expr {-$x_side - 0.45}] [expr {-$y_ring_vss}] [expr {-$x_side + 0.45}] [expr {-$pad}]
    stack 2 5 [expr {-$x_side}] [expr {-$y_ring_vss}]

    # vcas feed from vcc
    set g [geometry $vcas_feed]
    set pad [dict get $g pad]
    set x_v 5.0
    set y_v -23.0
    set pw [expr {max([dict get $g pw], 0.45)}]
    place [resistor $vcas_feed] rvcas $x_v $y_v
    rect metal2 [expr {$x_v - $pw}] [expr {$y_v + $pad}] [expr {$x_v + $pw}] -18.4
    stack 2 7 $x_v -19.5
    rect metal7 -1.5 -20.6 [expr {$x_v + 1.1}] -18.4
    rect metal2 [expr {$x_v - $pw}] [expr {-$y_row - 2.8}] [expr {$x_v + $pw}] [expr {$y_v - $pad}]
    via 2 3 [expr {$x_v - $pw}] [expr {-$y_row - 2.8}] [expr {$x_v + $pw}] [expr {-$y_row - 0.8}]
    set ring [expr {$y_v - [dict get $g hh] + 0.1}]
    rect metal1 [expr {$x_v + [dict get $g hw] - 0.4}] [expr {$ring - 0.2}] 16.2 [expr {$ring + 0.3}]
    via 1 5 14.0 [expr {$ring - 0.2}] 16.2 -18.3

    # iref line and the clamp units, half on each side of the gate cap
    rect metal3 -48.5 -31.0 48.5 -29.0
    rect metal4 19.0 [expr {-$Y}] 21.0 -29.0
    via 3 4 19.0 -31.0 21.0 -29.0
    set per_side [expr {$clamp_units / 2}]
    foreach fx {1 -1} {
        frame 0 0 $fx 1
        set x 43.0
        for {set k 0} {$k < $per_side} {incr k} {
            set y [expr {-41.0 - 9.0 * $k}]
            place $npn qclamp${fx}_$k $x $y
            rect metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 4.8}] [expr {$y + 1.6}]
            rect metal1 [expr {$x - 0.975}] [expr {$y - 1.6}] [expr {$x + 4.8}] [expr {$y - 1.02}]
            rect metal2 [expr {$x - 4.8}] [expr {$y - 0.5}] [expr {$x + 0.925}] [expr {$y + 0.5}]
        }
        set y_low [expr {-41.0 - 9.0 * ($per_side - 1) - 1.6}]
        rect metal1 [expr {$x + 3.9}] $y_low [expr {$x + 4.8}] -29.0
        via 1 3 [expr {$x + 3.25}] -31.0 [expr {$x + 5.45}] -29.0
        rect metal2 [expr {$x - 4.8}] [expr {$y_low - 2.0}] [expr {$x - 3.9}] -40.5
        via 2 7 [expr {$x - 5.45}] [expr {$y_low - 4.2}] [expr {$x - 3.25}] [expr {$y_low - 2.0}]
        rect metal7 [expr {$x - 5.45}] [expr {$y_low - 4.2}] [expr {$x - 3.25}] [expr {-$lv(cap)}]
    }
    frame 0 0 1 1

    # vss between the caps, vcc and vcas across the column
    rect metal3 [expr {-$X0}] [expr {$y_row + 0.8}] $X0 [expr {$y_row + 2.8}]
    rect metal3 [expr {-$X0}] [expr {-$y_row - 2.8}] $X0 [expr {-$y_row - 0.8}]
    rect metal5 [expr {-$X0}] [expr {$lv(cap) - $half_vcas}] $X0 [expr {$lv(cap) + $half_vcas}]
    foreach fx {1 -1} {
        frame 0 0 $fx 1
        rect metal5 27.5 [expr {-$lv(cap) - $half_vcas}] $X0 [expr {-$lv(cap) + $half_vcas}]
        rect metal5 27.5 [expr {-$Y + 3.0}] 31.5 [expr {-$half_line + 1.0}]
        rect metal5 [expr {$half_gate - 1.0}] [expr {-$y_row - $half_gate - 3.0}] 28.0 [expr {-$y_row - $half_gate + 3.0}]
        rect metal5 27.5 [expr {$y_top_cap + $half_line - 2.0}] 31.5 [expr {$Y - 3.0}]
    }
    frame 0 0 1 1
    rect metal7 -1.5 [expr {-$lv(cap) - 2.0}] 1.5 [expr {$lv(cap) + 2.0}]
    via 6 7 -2.0 [expr {$lv(cap) - 2.0}] 2.0 [expr {$lv(cap) + 2.0}]
}

# isolation network, match caps and splitter ports at one edge of the central column
proc band {a b fy} {
    global Y match_cap isolation isolation_cap
    frame 0 0 1 $fy
    set order [ports]
    pin $a [dict get $order $a] metal6 3.5 [expr {$Y - 1.5}] 7.5 $Y
    pin $b [dict get $order $b] metal6 -7.5 [expr {$Y - 1.5}] -3.5 $Y
    rect metal6 3.5 [expr {$Y - 11.5}] 7.5 $Y
    rect metal6 -7.5 [expr {$Y - 11.5}] -3.5 $Y
    set half_match [expr {$match_cap / 2.0 + 0.6}]
    set y_match [expr {$Y - 2.0 - $half_match}]
    foreach {fx port} [list 1 $a -1 $b] {
        frame 0 0 $fx $fy
        place [mim $match_cap] cm$port 12.5 $y_match
        rect metal6 7.0 [expr {$y_match - 1.5}] 11.0 [expr {$y_match + 1.5}]
        rect metal5 12.5 [expr {$y_match - 1.5}] 31.5 [expr {$y_match + 1.5}]
    }
    frame 0 0 1 $fy
    set g [geometry $isolation]
    set y_iso [expr {$Y - 2.0 - [dict get $g hw]}]
    set pad [dict get $g pad]
    place [resistor $isolation] ri$a 0 $y_iso 1 1
    rect metal2 [expr {$pad - 0.185}] [expr {$y_iso - 1.0}] 6.6 [expr {$y_iso + 1.0}]
    rect metal2 -6.6 [expr {$y_iso - 1.0}] [expr {0.185 - $pad}] [expr {$y_iso + 1.0}]
    via 2 6 4.4 [expr {$y_iso - 1.1}] 6.6 [expr {$y_iso + 1.1}]
    via 2 6 -6.6 [expr {$y_iso - 1.1}] -4.4 [expr {$y_iso + 1.1}]
    set ring [expr {$y_iso + [dict get $g hw] - 0.1}]
    rect metal1 -0.5 [expr {$ring - 0.2}] 0.5 [expr {$Y - 0.3}]
    rect metal1 -0.5 [expr {$Y - 0.8}] 10.2 [expr {$Y - 0.3}]
    via 1 5 8.0 [expr {$Y - 2.5}] 10.2 [expr {$Y - 0.3}]
    rect metal5 8.0 [expr {$Y - 2.5}] 12.5 [expr {$Y - 0.3}]
    set half_iso [expr {$isolation_cap / 2.0 + 0.6}]
    set y_cap [expr {$y_iso - [dict get $g hw] - 0.5 - $half_iso}]
    place [mim $isolation_cap] ci$a 0 $y_cap
    rect metal6 0 [expr {$y_cap - 0.82}] 6.6 [expr {$y_cap + 0.82}]
    rect metal5 -6.6 [expr {$y_cap - 0.9}] 0 [expr {$y_cap + 0.9}]
    via 5 6 -6.6 [expr {$y_cap - 1.1}] -4.4 [expr {$y_cap + 1.1}]
}

central
band a_p b_p 1
band a_n b_n -1
buffer i 1 {ib_p im_p ic_p i_p} {ib_n im_n ic_n i_n} itail
buffer q -1 {qb_p qm_p qc_p q_p} {qb_n qm_n qc_n q_n} qtail

# bias and supply ports
frame 0 0 1 1
set order [ports]
pin iref [dict get $order iref] metal4 19.0 [expr {-$Y}] 21.0 [expr {1.5 - $Y}]
rect metal6 -21.0 [expr {-$Y}] -18.0 [expr {2.0 - $y_row - 2.0 * $half_gate}]
pin gate [dict get $order gate] metal6 -21.0 [expr {-$Y}] -18.0 [expr {1.5 - $Y}]
foreach {line fx} {vb_in -1 vb_tap 1} {
    frame 0 0 $fx 1
    rect metal6 38.0 [expr {$y_top_cap + $half_line - 2.0}] 42.0 $Y
    pin $line [dict get $order $line] metal6 38.0 [expr {$Y - 1.5}] 42.0 $Y
}
frame 0 0 1 1
rect metal7 [expr {$X0 + 0.65}] $lv(cap) [expr {$X0 + 3.65}] $Y
pin vcas [dict get $order vcas] metal7 [expr {$X0 + 0.65}] [expr {$Y - 1.5}] [expr {$X0 + 3.65}] $Y
frame $X0 0 1 1
rect metal7 [expr {$x_vcc - 1.5}] 14.0 $x_edge 20.0
pin vcc [dict get $order vcc] metal7 [expr {$x_edge - 1.0}] 14.0 $x_edge 20.0
set y_vss [expr {$lv(cap) + $half_vcas}]
rect metal5 [expr {$x_load - 1.1}] [expr {$y_vss - 9.0}] $x_edge $y_vss
pin vss [dict get $order vss] metal5 [expr {$x_edge - 1.0}] [expr {$y_vss - 9.0}] $x_edge $y_vss

gds write core
quit -noprompt
