# output buffer, per side of each copy
set ce_units 13
set cascode_units 5
set ballast {rppd 1.5 1.16}
set bypass_cap 9
set vcas_cap 20
set termination {rppd 34 0.515}
set match_cap 8
set load {rppd 6 2.0}
set block_cap 8

# supply decoupling beside each buffer, units of side by side um
set decap_units 2
set decap_side 30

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

# feed lines from the coil ports, trunk widths in um
# each port sits on the core's edge over the middle of its half, and a straight trunk runs down to
# a feed bar over its row, which taps the row at four points, so no unit is more than 18 um from
# a tap; the lengths follow from the unit counts and go to lines.spice with each line's estimate
#   line   trunk, um                  feed bar, um              row
#   match  TopMetal2 10.0 by 46.5     TopMetal1 5.5 by 109.2    base, Metal3
#   load   Metal5 5.5 by 34.2         Metal5 3.0 by 107         collector, Metal3
#   mid    TopMetal2 3.0 by 38.5      Metal4 1.5 by 109.2       mid, Metal2
#   tail   TopMetal2 2.2 by 52.7      Metal5 2.1 by 109.2       tail, Metal3
set trunk_width {match 10.0 load 5.5 mid 3.0 tail 2.2}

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
        if {$level == 5} {
            lassign [cuts $x1 $x2] a b
            lassign [cuts $y1 $y2] c d
            rect via$level $a $c $b $d
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

# Magic centres its TopVia1 array with a 0.15 um border, which leaves less than the 0.42 um
# enclosure (TV1.d) on some sizes, so that via's area is cut down to a whole number of pitches
proc cuts {lo hi} {
    set count [expr {int(($hi - $lo - 0.47) / 0.84)}]
    set size [expr {0.84 * $count + 0.47}]
    set centre [expr {($lo + $hi) / 2.0}]
    list [expr {$centre - $size / 2.0}] [expr {$centre + $size / 2.0}]
}

proc stack {from to x y {size 2.2}} {
    set h [expr {$size / 2.0}]
    via $from $to [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tie {x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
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

# partial inductance of a straight bar in H, from its length, width and thickness in um
proc partial {length width thickness} {
    if {$length <= 0} { return 0.0 }
    set l [expr {$length * 1e-6}]
    set s [expr {($width + $thickness) * 1e-6}]
    expr {2e-7 * $l * (log(2.0 * $l / $s) + 0.5 + 0.2235 * $s / $l)}
}

# a feed bar fed at one point with each tap drawing its share of the current: every segment
# counts its partial inductance times the square of the share that crosses it
proc bar_inductance {feed taps width thickness} {
    set total 0.0
    foreach side {-1 1} {
        set points {}
        foreach tap $taps {
            lassign $tap x share
            if {($x - $feed) * $side > 0 || ($x == $feed && $side > 0)} { lappend points [list [expr {abs($x - $feed)}] $share] }
        }
        set points [lsort -real -index 0 $points]
        set current 0.0
        foreach point $points { set current [expr {$current + [lindex $point 1]}] }
        set at 0.0
        foreach point $points {
            lassign $point distance share
            set total [expr {$total + [partial [expr {$distance - $at}] $width $thickness] * $current * $current}]
            set current [expr {$current - $share}]
            set at $distance
        }
    }
    return $total
}

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
random seed 1
load core -force
set npn npn13G2
set thickness {metal2 0.49 metal3 0.49 metal4 0.49 metal5 0.49 metal6 2.0 metal7 3.0}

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
set y [expr {$lv(cascode) + 3.33 + 0.47}]
set lv(vcas) [list $y [expr {$y + 2.2}]]

# top row of caps above the cascodes; the core's edge follows the taller of its caps
set lv(row) [expr {[lindex $lv(vcas) 1] + 1.0}]
set lv(cap) [expr {$lv(row) + $half_vcas}]
set Y [expr {$lv(row) + 2.0 * max($half_vcas, $half_block) + 0.6}]

# feed bars over their rows, each on its own metal and a few um clear of the others, so that
# they add little coupling: tail on Metal5, base on TopMetal1, mid on Metal4, collector on Metal5
set band(tail) [list [lindex $lv(tail) 0] [expr {[lindex $lv(tail) 1] + 0.1}]]
set band(base) [list [expr {[lindex $lv(base) 0] + 0.08}] [expr {$lv(ce) - 0.05}]]
set band(mid) [list [lindex $lv(mid) 0] [expr {[lindex $lv(mid) 1] - 0.5}]]
set band(coll) [list [expr {[lindex $lv(coll) 0] + 1.27}] [expr {[lindex $lv(coll) 0] + 4.27}]]
set bar_level {tail 5 match 6 mid 4 load 5}

# vcc band over the cascodes, 3 um clear of the collector's bar
set lv(vcc) [list [expr {[lindex $band(coll) 1] + 3.0}] [expr {$lv(cascode) + 2.5}]]

set ce_pitch [expr {max($bypass_cap + 2.0, 10.0)}]
set row_start 12.5
set row_width [expr {$ce_units * $ce_pitch}]
set x_c [expr {$row_start + $row_width / 2.0}]
for {set k 0} {$k < $ce_units} {incr k} {
    lappend ce_x [expr {$row_start + ($k + 0.5) * $ce_pitch}]
}

# cascodes one cap pitch apart with the centre unit's cap and the dc block side by side over it,
# the block 2.8 um clear of the vss plates beside it
set cascode_pitch [expr {max(3.0 * $ce_pitch, 3.0 * $half_vcas + 1.2, 2.0 * $half_block + $half_vcas + 1.2) + 2.0}]
for {set k 0} {$k < $cascode_units} {incr k} {
    lappend cascode_x [expr {$x_c + ($k - ($cascode_units - 1) / 2.0) * $cascode_pitch}]
}
# taps of the feed bars: a quarter of the row apart for the ce units, half a pitch off each
# cascode, so that no unit sits more than two ce pitches from a tap
set quarter [expr {$ce_pitch * $ce_units / 4.0}]
set taps(unit) [list [expr {-1.5 * $quarter}] [expr {-0.5 * $quarter}] [expr {0.5 * $quarter}] [expr {1.5 * $quarter}]]
set taps(cascode) [list [expr {-1.5 * $cascode_pitch}] [expr {-0.5 * $cascode_pitch}] \
    [expr {0.5 * $cascode_pitch}] [expr {1.5 * $cascode_pitch}]]
set x_centre_cap [expr {$x_c - $half_vcas - 0.4}]
set x_block [expr {$x_c + $half_block + 0.4}]
set x_load [expr {$x_c + 1.5 * $cascode_pitch}]

# trunks side by side over the centre: the match trunk ends at the centre so that it clears the
# dc block's output plate, the tail (a virtual ground for the carrier) runs beside it and the mid
# trunk beyond, because coupling from the base to the mid node is multiplied by the stage's gain
set trunk(match) [list [expr {$x_c - [dict get $trunk_width match]}] $x_c]
set trunk(tail) [list [expr {[lindex $trunk(match) 0] - 5.0 - [dict get $trunk_width tail]}] \
    [expr {[lindex $trunk(match) 0] - 5.0}]]
set trunk(mid) [list [expr {[lindex $trunk(tail) 0] - 2.0 - [dict get $trunk_width mid]}] \
    [expr {[lindex $trunk(tail) 0] - 2.0}]]
# the collector's trunk is a Metal5 strip up through the dc block's bottom plate, which is the
# collector node already, to a tab on the edge; the block's top plate goes up beside it
set trunk(load) [list [expr {$x_c + 1.5}] [expr {$x_c + 1.5 + [dict get $trunk_width load]}]]
set foot(match) $band(base)
set foot(mid) [list [expr {[lindex $band(mid) 0] - 0.2}] [expr {[lindex $band(mid) 1] + 0.7}]]
set foot(tail) {10.0 12.2}
set foot(load) $band(coll)
set out [list [expr {$x_c + 13.0}] [expr {$x_c + 19.0}]]

set ballast_dx [expr {1.4 + [dict get $rb hw]}]
set x_term [expr {3.1 + [dict get $rt hh]}]
set base_mid [expr {([lindex $lv(base) 0] + [lindex $lv(base) 1]) / 2.0}]
set y_ring_vss [expr {$base_mid - 7.5}]
set y_term [expr {max($base_mid, [dict get $rt hw] + 0.6)}]
set y_vb {2.0 6.0}
set x_end [expr {max([lindex $ce_x end] + $ballast_dx + [dict get $rb hw], \
    $x_c + 2.0 * $cascode_pitch + $half_vcas)}]
set x_vcc [expr {$x_end + 2.1}]

# decoupling columns beside the buffer, filled column by column about the axis
set decap_box [expr {$decap_side + 1.2}]
set decap_pitch [expr {$decap_box + 0.8}]
set decap_rows [expr {int((2.0 * $Y - 1.2 + 0.8) / $decap_pitch)}]
set decap_columns [expr {($decap_units + $decap_rows - 1) / $decap_rows}]
set x_decap [expr {$x_vcc + 3.5}]
set x_edge [expr {$x_decap + $decap_columns * $decap_pitch - 0.8}]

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

# one cascode unit with its own vcas decoupling and the return to a tie beside it; the centre
# unit's cap sits to the left of the dc block over it, so its base strap and its tie go left
proc cascode_unit {name x {cap_x ""}} {
    global npn vcas_cap lv half_vcas
    lassign $lv(mid) m0 m1
    lassign $lv(coll) c0 c1
    lassign $lv(vcas) v0 v1
    set side 1
    if {$cap_x eq ""} { set cap_x $x } elseif {$cap_x < $x} { set side -1 }
    set plate $lv(row)
    place $npn q$name $x $lv(cascode) -1
    rect metal2 [expr {$x - 0.925}] $m0 [expr {$x + 0.925}] $lv(cascode)
    rect metal1 [expr {$x - 0.925}] $c0 [expr {$x + 0.925}] [expr {$lv(cascode) - 1.01}]
    rect metal1 [expr {$x - 0.925}] $c0 [expr {$x + 3.9}] $c1
    via 1 3 [expr {$x + 1.7}] $c0 [expr {$x + 3.9}] $c1
    # base to plate: 3.9 um on metal1 and 2.7 um on TopMetal1, 2.2 um more for the centre unit
    rect metal1 [expr {$x - 0.975}] [expr {$lv(cascode) + 1.02}] [expr {$x + 0.975}] $v1
    via 1 6 [expr {$x - 1.1}] $v0 [expr {$x + 1.1}] $v1
    if {$side > 0} {
        rect metal6 [expr {$x - 1.1}] $v0 [expr {$x + 1.1}] [expr {$plate + 2.0}]
    } else {
        rect metal6 [expr {$x - 3.2}] $v0 [expr {$x - 1.2}] [expr {$plate + 2.6}]
    }
    place [mim $vcas_cap] cv$name $cap_x $lv(cap)
    # plate to the tie beside the emitter: 2.1 um on metal5 and 4.9 um on metal1
    set t0 [expr {$x + $side * 5.0}]
    set t1 [expr {$x + $side * 6.6}]
    tie $t0 [expr {$lv(cascode) - 3.5}] $t1 [expr {$v0 - 0.3}]
    rect metal1 $t0 [expr {$lv(cascode) - 3.5}] $t1 $v1
    via 1 5 [expr {$x + $side * 4.65}] $v0 [expr {$x + $side * 6.85}] $v1
    rect metal5 [expr {$x + $side * 4.65}] $v0 [expr {$x + $side * 6.85}] [expr {$plate + 1.6}]
}

# feed bar of one row over its taps, each tap dropping to the row line
proc feed {xc taps row r0 r1 level y0 y1} {
    set far 0.0
    foreach tap $taps { set far [expr {max($far, abs($tap))}] }
    rect metal$level [expr {$xc - $far - 1.0}] $y0 [expr {$xc + $far + 1.0}] $y1
    foreach tap $taps {
        via $row $level [expr {$xc + $tap - 1.0}] $r0 [expr {$xc + $tap + 1.0}] $r1
    }
}

# one half of a buffer in the current frame: units, rows, feed bars, trunks to the edge,
# termination, top row of caps with the dc block and the collector shunt
proc half {name names} {
    global lv band ce_x cascode_x x_c taps bar_level rb rt rl ballast_dx x_term y_term y_vb \
        half_vcas half_block termination load block_cap x_centre_cap x_block x_load y_ring_vss Y \
        trunk foot out x_vcc x_decap x_edge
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
    foreach x $cascode_x {
        if {abs($x - $x_c) < 0.01} {
            cascode_unit ${name}c[incr k] $x $x_centre_cap
        } else {
            cascode_unit ${name}c[incr k] $x
        }
    }

    # lines along the row, each under its feed bar
    rect metal3 [expr {$first_ce - 4.0}] $t0 [expr {$last_ce + $ballast_dx + 1.5}] $t1
    rect metal3 [expr {$x_term + [dict get $rt hh] + 0.3}] $b0 [expr {$last_ce - 1.7}] $b1
    rect metal2 [expr {min($first_ce, $first_cas) - 1.5}] $m0 [expr {max($last_ce, $last_cas) + 1.5}] $m1
    rect metal3 [expr {$first_cas - 1.0}] $c0 [expr {$last_cas + 4.2}] $c1
    feed $x_c $taps(unit) 3 $t0 $t1 [dict get $bar_level tail] {*}$band(tail)
    feed $x_c $taps(unit) 3 $b0 $b1 [dict get $bar_level match] {*}$band(base)
    feed $x_c $taps(unit) 2 $m0 $m1 [dict get $bar_level mid] {*}$band(mid)
    feed $x_c $taps(cascode) 3 $c0 $c1 [dict get $bar_level load] {*}$band(coll)

    # trunks on TopMetal2 from each feed bar to the core's edge
    foreach {line from} [list tail [dict get $bar_level tail] match [dict get $bar_level match] \
            mid [dict get $bar_level mid]] {
        lassign $trunk($line) x1 x2
        lassign $foot($line) y1 y2
        via $from 7 $x1 $y1 $x2 $y2
        rect metal7 $x1 $y1 $x2 $Y
    }

    # vcas on TopMetal1 between the match trunk and the mid and collector bars it crosses
    lassign $trunk(match) x1 x2
    rect metal6 $x1 [expr {[lindex $band(base) 1] + 2.0}] $x2 $v0

    # tail of both halves joined across the axis under the bypass caps, between two units where
    # the row's count is odd, because the centre unit's emitter stack sits on x_c
    set x_join [expr {$x_c + ($::ce_units % 2) * $::ce_pitch / 2.0}]
    rect metal4 [expr {$x_join - 1.5}] 0 [expr {$x_join + 1.5}] [lindex $band(tail) 1]
    via 4 5 [expr {$x_join - 1.5}] [lindex $band(tail) 0] [expr {$x_join + 1.5}] [lindex $band(tail) 1]

    # guard rings of the ballast row to vss through the termination's ring
    set ring_y0 [expr {$lv(ballast) - 0.3}]
    set ring_y1 [expr {$lv(ballast) + 0.3}]
    set ring_x [expr {$x_term + [dict get $rt hh] - 0.1}]
    foreach x $ce_x {
        set xb [expr {$x + $ballast_dx}]
        rect metal1 $ring_x $ring_y0 [expr {$xb - [dict get $rb hw] + 0.1}] $ring_y1
        set ring_x [expr {$xb + [dict get $rb hw] - 0.1}]
    }

    # base termination to the vb line, which joins the other half's over the line cap beside
    lassign $y_vb vb0 vb1
    place [resistor $termination] rt$name $x_term $y_term 1 1
    set pad [dict get $rt pad]
    rect metal2 [expr {$x_term + $pad - 0.185}] $b0 [expr {$x_term + [dict get $rt hh] + 2.5}] $b1
    via 2 3 [expr {$x_term + [dict get $rt hh] + 0.3}] $b0 [expr {$x_term + [dict get $rt hh] + 2.5}] $b1
    rect metal2 0.5 $vb0 [expr {$x_term - $pad + 0.185}] $vb1
    via 2 6 0.5 $vb0 2.7 $vb1
    rect metal6 -4.5 $vb0 0.5 $vb1
    rect metal6 -4.5 0 -2.0 $vb1
    rect metal1 1.6 [expr {$y_ring_vss - 0.3}] [expr {$x_term - [dict get $rt hh] + 0.4}] [expr {$y_ring_vss + 0.3}]
    stack 1 5 1.6 $y_ring_vss
    rect metal5 -1.5 [expr {$y_ring_vss - 1.1}] 2.7 [expr {$y_ring_vss + 1.1}]

    # vcas along the cascode bases on TopMetal1, fed from the column's TopMetal2 at the inner end
    rect metal6 0.5 $v0 [expr {$last_cas + 2.0}] $v1
    via 6 7 0.5 $v0 3.5 $v1

    # vcc band over the cascodes to the decoupling
    set r0 $lv(row)
    set r1 [expr {$r0 + 2.0 * $half_vcas}]
    rect metal3 0 $vcc0 [expr {$x_vcc + 1.5}] $vcc1
    via 3 7 [expr {$x_vcc - 1.5}] $vcc0 [expr {$x_vcc + 1.5}] $vcc1

    # vss: the caps left of the centre join the column on Metal5, the outer one the decoupling, and
    # a Metal4 line over the vcc band joins every cascode's tie, so that the plates on both sides of
    # the dc block meet in metal
    rect metal5 -0.6 $r0 [expr {$x_centre_cap + $half_vcas}] $r1
    rect metal5 [expr {$last_cas - $half_vcas}] $r0 [expr {$x_decap + 0.1}] $r1
    set s1 [expr {$v0 - 1.7}]
    set s0 [expr {$s1 - 1.5}]
    rect metal4 0.0 $s0 [expr {$last_cas + 7.0}] $s1
    foreach x $cascode_x {
        set side [expr {abs($x - $x_c) < 0.01 ? -1 : 1}]
        rect metal4 [expr {$x + $side * 4.65}] $s0 [expr {$x + $side * 6.85}] $v0
    }

    # dc block beside the centre cap: bottom plate on the collector bar, top plate to the output
    set y_b [expr {$r0 + $half_block}]
    place [mim $block_cap] cb$name $x_block $y_b
    lassign $trunk(load) x1 x2
    rect metal5 $x1 [expr {[lindex $band(coll) 1] - 0.5}] $x2 $Y
    lassign $out o0 o1
    rect metal6 $x_block [expr {$y_b - 1.0}] $o1 [expr {$y_b + 1.0}]
    rect metal6 $o0 [expr {$y_b - 1.0}] $o1 $Y

    # collector shunt between the outer caps, from the collector line to the vcc strap on the edge,
    # where the load coils' vcc end lands
    set y_load [expr {$r0 + 0.3 + [dict get $rl hh]}]
    set pad [dict get $rl pad]
    place [resistor $load] rl$name $x_load $y_load
    rect metal2 [expr {$x_load - 0.5}] $c0 [expr {$x_load + 0.5}] [expr {$y_load - $pad}]
    via 2 3 [expr {$x_load - 0.7}] $c0 [expr {$x_load + 0.7}] $c1
    rect metal2 [expr {$x_load - 0.5}] [expr {$y_load + $pad}] [expr {$x_load + 0.5}] [expr {$Y - 2.2}]
    via 2 7 [expr {$x_load - 1.1}] [expr {$Y - 4.4}] [expr {$x_load + 1.1}] [expr {$Y - 2.2}]
    rect metal7 [expr {$x_load - 4.5}] [expr {$Y - 4.4}] $x_edge $Y
    pin vcc [dict get [ports] vcc] metal7 [expr {$x_load - 4.5}] [expr {$Y - 1.5}] [expr {$x_load + 4.5}] $Y

    # ports on the core's edge over the trunks
    set order [ports]
    lassign $names ib im ic o tail
    foreach {port line layer} [list $ib match metal7 $im mid metal7 $ic load metal5 $tail tail metal7] {
        if {$port eq ""} continue
        lassign $trunk($line) x1 x2
        pin $port [dict get $order $port] $layer $x1 [expr {$Y - 1.5}] $x2 $Y
    }
    pin $o [dict get $order $o] metal6 $o0 [expr {$Y - 1.5}] $o1 $Y
}

# both halves of one copy, the bypass caps across them and the decoupling at the outer end; the
# tail's port is on both edges, so the tail coil can land on either
proc buffer {name fx p n tail} {
    global X0 ce_x lv half_bypass bypass_cap decap_side decap_box decap_pitch decap_rows \
        decap_units x_decap x_vcc x_edge Y
    frame [expr {$fx * $X0}] 0 $fx 1
    half ${name}p [concat $p $tail]
    frame [expr {$fx * $X0}] 0 $fx -1
    half ${name}n [concat $n $tail]
    frame [expr {$fx * $X0}] 0 $fx 1
    set k 0
    foreach x $ce_x {
        place [mim $bypass_cap] cy$name[incr k] $x 0
        via 2 6 [expr {$x - 1.1}] [expr {$lv(stack) - 1.1}] [expr {$x + 1.1}] [expr {$lv(stack) + 1.1}]
        rect metal6 [expr {$x - 1.1}] [expr {$half_bypass - 2.1}] [expr {$x + 1.1}] [expr {$lv(stack) + 1.1}]
        via 2 5 [expr {$x - 1.1}] [expr {-$lv(stack) - 1.1}] [expr {$x + 1.1}] [expr {-$lv(stack) + 1.1}]
        rect metal5 [expr {$x - 1.1}] [expr {-$lv(stack) - 1.1}] [expr {$x + 1.1}] [expr {-$half_bypass + 1.0}]
    }

    # decoupling: bottom plates joined on Metal5 where units sit, so that no bare Metal5 is wider
    # than 30 um (Slt.c), and a strip along the inner side to the top rows' vss; top plates under a
    # TopMetal2 strip a column, each under 30 um wide and 5 um from the next (TM2.bR)
    set units $decap_units
    set column 0
    set w [expr {min($decap_side / 2.0 - 0.5, ($decap_pitch - 5.0) / 2.0)}]
    while {$units > 0} {
        set count [expr {min($units, $decap_rows)}]
        set x [expr {$x_decap + $decap_box / 2.0 + $column * $decap_pitch}]
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {($i - ($count - 1) / 2.0) * $decap_pitch}]
            place [mim $decap_side] cd$name${column}_$i $x $y
            via 6 7 [expr {$x - $w}] [expr {$y - $w}] [expr {$x + $w}] [expr {$y + $w}]
        }
        set h [expr {($count * $decap_pitch - 0.8) / 2.0}]
        set left [expr {$x - $decap_box / 2.0 - ($column > 0 ? 0.8 : 0.0)}]
        rect metal5 $left [expr {-$h}] [expr {$x + $decap_box / 2.0}] $h
        rect metal7 [expr {$x - $w}] [expr {-$Y}] [expr {$x + $w}] $Y
        incr units -$count
        incr column
    }
    rect metal5 $x_decap [expr {0.6 - $Y}] [expr {$x_decap + 4.0}] [expr {$Y - 0.6}]
    foreach fy {1 -1} {
        frame [expr {$fx * $X0}] 0 $fx $fy
        rect metal7 [expr {$x_vcc - 1.5}] [lindex $lv(vcc) 0] [expr {$x_decap + $decap_box / 2.0}] [lindex $lv(vcc) 1]
    }
    frame [expr {$fx * $X0}] 0 $fx 1
    if {$fx > 0} {
        set order [ports]
        set x [expr {$x_decap + $decap_box / 2.0 + ($column - 1) * $decap_pitch}]
        pin vcc [dict get $order vcc] metal7 [expr {$x + $w - 1.0}] 20.0 $x_edge 30.0
        pin vss [dict get $order vss] metal5 [expr {$x_edge - 1.0}] -5.0 $x_edge 5.0
    }
}

# central column: the bias mirror's middle row with the line caps of vb_in and vb_tap, and side
# columns with the gate and vcas caps over the line caps of vb_q and vb_i, which sit by the buffers
set strip 14.0
set half_line [expr {$line_cap / 2.0 + 0.6}]
set half_gate [expr {$gate_cap / 2.0 + 0.6}]
set x_line_cap [expr {$strip + $half_line}]
set X0m [expr {3.0 * $half_line + 2.8}]
set x_column [expr {$X0m + 0.5}]
set X0 [expr {$x_column + 2.0 * $half_gate + 0.5}]
set x_side_cap [expr {$X0 - 0.5 - $half_line}]
set y_side_cap [expr {$Y - 0.6 - 2.0 * $half_gate - 0.8 - $half_line}]
set y_row 34.5
set y_feed {24.0 24.8}
set x_side [expr {$X0m - 3.85}]

proc central {} {
    global npn y_ring_vss strip half_line half_gate x_line_cap X0m X0 x_column x_side_cap y_side_cap \
        y_row Y y_feed x_side lv line_cap gate_cap reference_ballast base_feed sink line_feeds \
        vcas_feed clamp_units follower reference_clamp
    lassign $y_feed f0 f1
    lassign $lv(vcas) v0 v1
    frame 0 0 1 1

    # line caps: vb_in and vb_tap around the reference, vb_q and vb_i in the side columns
    place [mim $line_cap] c_vb_in [expr {-$x_line_cap}] 0
    place [mim $line_cap] c_vb_tap $x_line_cap 0
    place [mim $line_cap] c_vb_q [expr {-$x_side_cap}] $y_side_cap
    place [mim $line_cap] c_vb_i $x_side_cap $y_side_cap
    set y_gate [expr {$Y - 0.6 - $half_gate}]
    place [mim $gate_cap] c_gate [expr {-$x_column - $half_gate}] $y_gate
    set y_vcas [expr {$Y - 0.6 - $half_line}]
    place [mim $line_cap] c_vcas $x_side_cap $y_vcas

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

    # follower gate on Metal4 over the left side to its cap
    set g0 [expr {$y_f - $fw / 2.0 - 0.6}]
    rect metal1 -19.6 $g0 [expr {0.21 - $edge}] [expr {$g0 + 0.46}]
    via 1 4 -19.6 [expr {$g0 - 0.1}] -17.4 [expr {$g0 + 2.1}]
    rect metal4 -59.6 [expr {$g0 - 0.1}] -17.4 [expr {$g0 + 2.1}]
    via 4 6 -59.6 [expr {$g0 - 0.1}] -57.4 [expr {$g0 + 2.1}]
    rect metal6 [expr {-$x_column - 2.5}] [expr {$g0 - 0.1}] -57.4 [expr {$g0 + 2.1}]

    # feeds to the lines: vb_in and vb_tap down to the middle caps, vb_q and vb_i over to the sides
    foreach {line fx up} {vb_in -1 0 vb_tap 1 0 vb_q -1 1 vb_i 1 1} {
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
        if {$up} {
            # on Metal5 round the middle cap, then on TopMetal1 into the side line cap's plate
            stack 2 5 43.0 $y_stack
            rect metal5 41.9 [expr {$y_stack - 1.1}] 54.4 [expr {$y_stack + 1.1}]
            rect metal5 52.4 2.0 54.4 [expr {$y_stack + 1.1}]
            rect metal5 52.4 2.0 62.2 4.2
            via 5 6 60.0 2.0 62.2 4.2
            rect metal6 60.0 2.0 [expr {$x_side_cap - $half_line + 2.5}] 4.2
        } else {
            stack 2 6 43.0 $y_stack
            rect metal6 41.9 $y_stack 44.1 $y_plate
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
        rect metal1 [expr {$x_side + [dict get $g hw] - 0.4}] [expr {$y_ring_vss - 0.25}] [expr {$X0m - 1.0}] [expr {$y_ring_vss + 0.25}]
        stack 1 5 [expr {$X0m - 1.15}] $y_ring_vss
    }
    frame 0 0 1 1
    set pad [dict get [geometry $base_feed] pad]
    rect metal2 [expr {$x_side - 0.45}] -17.0 [expr {$x_side + 0.45}] [expr {-$pad}]
    via 2 3 [expr {$x_side - 0.45}] -17.0 [expr {$x_side + 0.45}] -15.0
    rect metal3 -7.0 -17.0 [expr {$x_side + 0.45}] -15.0
    set pad [dict get [geometry $sink] pad]
    rect metal2 [expr {-$x_side - 0.45}] [expr {-$y_ring_vss}] [expr {-$x_side + 0.45}] [expr {-$pad}]
    stack 2 5 [expr {-$x_side}] [expr {-$y_ring_vss}]
    rect metal5 [expr {-$x_side - 1.1}] [expr {-$y_ring_vss - 1.1}] [expr {-$x_line_cap - $half_line + 0.2}] [expr {-$y_ring_vss + 1.1}]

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

    # iref line and the clamp units, a row under each side's line cap with emitters up to vcas
    rect metal3 [expr {-$X0 + 0.5}] -31.0 [expr {$X0 - 0.5}] -29.0
    rect metal4 19.0 [expr {-$Y}] 21.0 -29.0
    via 3 4 19.0 -31.0 21.0 -29.0
    set per_side [expr {$clamp_units / 2}]
    set y -50.0
    foreach fx {1 -1} {
        frame 0 0 $fx 1
        for {set k 0} {$k < $per_side} {incr k} {
            set x [expr {$x_column + 4.2 + 10.0 * $k}]
            place $npn qclamp${fx}_$k $x $y
            rect metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 4.8}] [expr {$y + 1.6}]
            rect metal1 [expr {$x - 0.975}] [expr {$y - 1.6}] [expr {$x + 4.8}] [expr {$y - 1.02}]
            rect metal1 [expr {$x + 3.9}] [expr {$y - 1.6}] [expr {$x + 4.8}] -29.0
            via 1 3 [expr {$x + 3.25}] -31.0 [expr {$x + 5.45}] -29.0
            rect metal2 [expr {$x - 0.925}] [expr {$y - 0.5}] [expr {$x + 0.925}] [expr {-$v0 - 2.2}]
            via 2 7 [expr {$x - 1.1}] [expr {-$v0 - 2.4}] [expr {$x + 1.1}] [expr {-$v0 + 0.2}]
        }
    }
    frame 0 0 1 1

    # vcc across the column on Metal3, vcas on TopMetal2 down the middle and out to both buffers
    rect metal3 [expr {-$X0 - 1.0}] [expr {$y_row + 0.8}] [expr {$X0 + 1.0}] [expr {$y_row + 2.8}]
    rect metal3 [expr {-$X0 - 1.0}] [expr {-$y_row - 2.8}] [expr {$X0 + 1.0}] [expr {-$y_row - 0.8}]
    rect metal7 -1.5 [expr {-$v1}] 1.5 $v1
    foreach fy {1 -1} {
        frame 0 0 1 $fy
        rect metal7 [expr {-$X0 - 3.5}] $v0 [expr {$X0 + 3.5}] $v1
    }
    frame 0 0 1 1
    via 6 7 [expr {$x_side_cap - 2.0}] $v0 [expr {$x_side_cap + 2.0}] $v1

    # vss: side caps' bottom plates joined, to the middle caps and up to the splitter bands
    set low [expr {$y_side_cap + $half_line}]
    rect metal5 [expr {-$X0 + 0.5}] $low [expr {-$x_side_cap + $half_line}] [expr {$low + 0.8}]
    rect metal5 [expr {$x_side_cap - $half_line}] $low [expr {$X0 - 0.5}] [expr {$y_vcas - $half_line}]
    foreach fx {1 -1} {
        frame 0 0 $fx 1
        rect metal5 [expr {$x_line_cap + $half_line - 0.2}] -20.0 [expr {$x_side_cap - $half_line + 0.5}] -12.0
        foreach fy {1 -1} {
            frame 0 0 $fx $fy
            rect metal5 27.5 [expr {$half_line - 0.9}] 31.5 [expr {$Y - 4.5}]
        }
    }
    frame 0 0 1 1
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
    # the plate's edge 1.7 um from the port's strip, clear of the TopMetal1 notch rule (TM1.b)
    set x_match [expr {9.0 + $match_cap / 2.0}]
    foreach {fx port} [list 1 $a -1 $b] {
        frame 0 0 $fx $fy
        place [mim $match_cap] cm$port $x_match $y_match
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

# bias and supply ports on the column's edges
frame 0 0 1 1
set order [ports]
pin iref [dict get $order iref] metal4 19.0 [expr {-$Y}] 21.0 [expr {1.5 - $Y}]
set x_gate [expr {-$x_column - $half_gate}]
rect metal6 [expr {$x_gate - 2.0}] [expr {$Y - 2.0}] [expr {$x_gate + 2.0}] $Y
pin gate [dict get $order gate] metal6 [expr {$x_gate - 2.0}] [expr {$Y - 1.5}] [expr {$x_gate + 2.0}] $Y
foreach {line fx} {vb_in -1 vb_tap 1} {
    frame 0 0 $fx 1
    rect metal6 20.0 16.0 24.0 $Y
    pin $line [dict get $order $line] metal6 20.0 [expr {$Y - 1.5}] 24.0 $Y
}
frame 0 0 1 1
rect metal7 [expr {$x_side_cap - 2.0}] [lindex $lv(vcas) 0] [expr {$x_side_cap + 2.0}] $Y
pin vcas [dict get $order vcas] metal7 [expr {$x_side_cap - 2.0}] [expr {$Y - 1.5}] [expr {$x_side_cap + 2.0}] $Y

# estimated inductance of each feed line by the straight-bar formula, as no line runs over its own
# ground plane, for the top level to put in series with its coil; the tail's trunk feeds the lower
# half's bar through the axis bar, so half its current crosses that
set y_axis [expr {([lindex $band(tail) 0] + [lindex $band(tail) 1]) / 2.0}]
foreach {line row} {match unit load cascode mid unit tail unit} {
    set level [dict get $bar_level $line]
    set band_line [dict get {match base load coll mid mid tail tail} $line]
    lassign $band($band_line) b0 b1
    set width [expr {$b1 - $b0}]
    set t_bar [dict get $thickness metal$level]
    lassign $trunk($line) x1 x2
    lassign $foot($line) y1 y2
    set length [expr {$Y - ($y1 + $y2) / 2.0}]
    set dx [expr {($x1 + $x2) / 2.0 - $x_c}]
    set share [expr {1.0 / [llength $taps($row)]}]
    set draws {}
    foreach tap $taps($row) { lappend draws [list $tap $share] }
    if {$line eq "tail"} {
        set draws {}
        foreach tap $taps($row) { lappend draws [list $tap [expr {$share / 2.0}]] }
        set lower [expr {[partial [expr {2.0 * $y_axis}] 3.0 [dict get $thickness metal4]] * 0.25 \
            + [bar_inductance 0.0 $draws $width $t_bar]}]
        lappend draws {0.0 0.5}
    } else {
        set lower 0.0
    }
    set trunk_level [expr {$line eq "load" ? 5 : 7}]
    set t_trunk [dict get $thickness metal$trunk_level]
    set total [expr {[partial $length [expr {$x2 - $x1}] $t_trunk] + [bar_inductance $dx $draws $width $t_bar] + $lower}]
    set span [expr {2.0 * [lindex [lsort -real $taps($row)] end] + 2.0}]
    lappend table [format "* %-5s  metal%d %5.1f x %4.1f   metal%d %5.1f x %4.1f  %6.1f  %5.1f" \
        $line $trunk_level $length [expr {$x2 - $x1}] $level $span $width $dx [expr {$total * 1e12}]]
    lappend params [format ".param line_%s=%.1fp" $line [expr {$total * 1e12}]]
}
set file [open lines.spice w]
puts $file "* generated by layout/core.tcl from the drawn feed lines"
puts $file "* each line is a trunk from its port to a feed bar over its row, which taps the row at four points;"
puts $file "* straight-bar partial inductance with no ground plane under the line,"
puts $file "* L = 2e-7 l \[ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l\], each segment weighted by the square of the"
puts $file "* share of the current that crosses it, every tap drawing an equal share"
puts $file "* line   trunk, um             bar, um             off centre um  pH"
puts $file [join $table \n]
puts $file [join $params \n]
close $file

gds write core
quit -noprompt
