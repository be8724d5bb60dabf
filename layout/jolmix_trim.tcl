# trim dac: the unit array in its dummy ring above one row of switches, inverters and the copy mirror

source [file join [file dirname [info script]] draw.tcl]

namespace eval ::trim {
    # unit array: active columns and rows, and the pitches of its cells
    variable cols 4
    variable rows 22
    variable px 18.4
    variable py 2.4
    # switch row: its centre line, the space between device rings, the s/d risers' reach past a stripe
    variable yd 6.4
    variable gap 1.4
    variable reach 1.2
    # supply rails under the row
    variable yvss 0.6
    variable yvdd 1.8
    # metal2 tracks over the row (lower band) and the array's buses (upper band)
    variable yl 11.0
    variable yu 21.0
    variable tp 0.8
}

proc ::trim::lower {i} { return [expr {$::trim::yl + $i * $::trim::tp}] }
proc ::trim::upper {i} { return [expr {$::trim::yu + $i * $::trim::tp}] }

# a point of a net on a metal2 track; the tracks are drawn once every point is known
proc ::trim::at {y net x} { lappend ::trim::pts($y,$net) $x }

# a device of the row in its guard ring, centred at cx; the ring's metal1 is on its bottom side
proc ::trim::mos {name gen nmos w l nf cx} {
    variable yd
    set b [::draw::dev $name $gen $cx $yd w $w l $l nf $nf guard 1 viagb 100]
    # the kit's generator spaces two fingers of minimum length at 0.48
    if {$nf > 1 && $l < 0.2} { set p 0.48 } else { set p [expr {$l + 0.29}] }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$cx + ($i - $nf / 2.0) * $p}] }
    set g0 [expr {$nmos ? 0.16 : 0.205}]
    set ::trim::geo($name) [list $cx $w $l $nf $p $xs [expr {$yd + $w / 2.0 + $g0 + 0.115}] $b]
}

# half the width of a device in its ring
proc ::trim::half {l nf} {
    if {$nf > 1 && $l < 0.2} { set p 0.48 } else { set p [expr {$l + 0.29}] }
    return [expr {($nf * $p + 0.29) / 2.0 + 0.69}]
}

# stripes idx to one net: vias, a metal2 strap dy off the row's centre out to side, then a riser on
# metal1 (layer 1) or metal3 (layer 3) to the track at y
proc ::trim::term {name idx dy side layer y net} {
    variable yd
    lassign $::trim::geo($name) cx w l nf p xs
    set yt [expr {$yd + $dy}]
    set xl {}
    foreach i $idx {
        set x [lindex $xs $i]
        # one finger: the two vias sit outward, clear of each other
        if {$nf == 1} { set x [expr {$x + ($i == 0 ? -0.07 : 0.07)}] }
        ::draw::via 1 $x $yt
        lappend xl $x
    }
    set edge [expr {$side < 0 ? [lindex $xs 0] : [lindex $xs end]}]
    set xr [expr {$edge + $side * $::trim::reach}]
    ::draw::hw metal2 $yt [tcl::mathfunc::min {*}$xl $xr] [tcl::mathfunc::max {*}$xl $xr] 0.3
    if {$layer == 1} {
        ::draw::via 1 $xr $yt
        ::draw::vw metal1 $xr $yt $y 0.3
        ::draw::via 1 $xr $y
    } else {
        ::draw::via 2 $xr $yt
        ::draw::vw metal3 $xr $yt $y 0.3
        ::draw::via 2 $xr $y
    }
    at $y $net $xr
}

# the gate: finger contacts joined, a metal1 riser to the track at y
proc ::trim::gate {name y net {side 1}} {
    variable yd
    lassign $::trim::geo($name) cx w l nf p xs yg
    if {$nf > 1 && $l < 0.2} {
        # two short fingers: the kit contacts one at the top and one at the bottom; a loop beside joins them
        set xo [expr {$cx + $side * 0.975}]
        set yb [expr {2.0 * $yd - $yg}]
        ::draw::hw metal1 $yg [expr {$cx + 0.24}] $xo 0.23
        ::draw::hw metal1 $yb [expr {$cx - 0.24}] $xo 0.23
        ::draw::vw metal1 $xo $yb $yg 0.25
        set xg [expr {$cx + 0.24}]
    } else {
        # both rows of contacts joined, wide enough for metal1's least area
        set hx [expr {($nf - 1) * $p / 2.0 + max($l / 2.0 - 0.02, 0.19)}]
        foreach yc [list $yg [expr {2.0 * $yd - $yg}]] {
            ::draw::rect metal1 [expr {$cx - $hx}] [expr {$yc - 0.115}] [expr {$cx + $hx}] [expr {$yc + 0.115}]
        }
        set xg $cx
    }
    ::draw::vw metal1 $xg [expr {$yg + 0.15}] $y 0.3
    ::draw::via 1 $xg $y
    at $y $net $xg
}

# the guard ring down to its supply rail
proc ::trim::tie {name y} {
    lassign $::trim::geo($name) cx w l nf p xs yg b
    ::draw::vw metal1 $cx [expr {[lindex $b 1] + 0.265}] $y 0.3
    ::draw::via 1 $cx $y
}

# one unit cell of the array: role dummy, or the net its drain joins on track xt
proc ::trim::unit {name net nf cx cy xt} {
    variable px
    ::draw::dev $name sky130_fd_pr__pfet_01v8 $cx $cy w 1 l 8 nf $nf guard 0
    set s [expr {$nf * 8.29 / 2.0}]
    set xd [expr {$nf == 2 ? $cx : $cx + $s}]
    # sources onto the row's vdd rail
    ::draw::via 1 [expr {$cx - $s}] [expr {$cy - 0.3}]
    if {$nf == 2} { ::draw::via 1 [expr {$cx + $s}] [expr {$cy - 0.3}] }
    if {$net eq "dummy"} {
        # dummy: drain on the rail too, the gates tied to its right terminal
        ::draw::via 1 [expr {$nf == 2 ? $cx : $cx + $s}] [expr {$cy - 0.3}]
        ::draw::rect metal1 [expr {$cx - $s + 0.165}] [expr {$cy + 0.705}] [expr {$cx + $s - 0.165}] [expr {$cy + 0.935}]
        ::draw::rect metal1 [expr {$cx + $s - 0.39}] [expr {$cy + 0.4}] [expr {$cx + $s + 0.115}] [expr {$cy + 0.935}]
        return
    }
    # the row's gate line over the top contacts, cell to cell
    ::draw::rect metal1 [expr {$cx - $px / 2.0}] [expr {$cy + 0.705}] [expr {$cx + $px / 2.0}] [expr {$cy + 0.935}]
    ::draw::via 1 $xd [expr {$cy + 0.25}]
    ::draw::hw metal2 [expr {$cy + 0.25}] $xd $xt 0.3
    ::draw::via 2 $xt [expr {$cy + 0.25}]
}

# roles of the active cells: each bit's and the diode's units in pairs through the array's centre,
# spread evenly over a serpentine of the lower half; the single units next to the centre
proc ::trim::plan {} {
    variable cols; variable rows
    set rc [expr {$rows / 2 - 1}]
    set order {}
    for {set r 0} {$r <= $rc} {incr r} {
        set cs {}
        for {set c 0} {$c < $cols} {incr c} { lappend cs $c }
        if {$r % 2} { set cs [lreverse $cs] }
        foreach c $cs {
            if {$r == $rc && ($c == 1 || $c == 2)} continue
            lappend order [list $r $c]
        }
    }
    set keys {}
    foreach {label n} {6 16 5 8 4 4 3 2 2 1 d 11} {
        for {set k 0} {$k < $n} {incr k} { lappend keys [list [expr {($k + 0.5) / $n}] $label] }
    }
    set keys [lsort -real -index 0 $keys]
    if {[llength $keys] != [llength $order]} { error "jolmix_trim: [llength $keys] roles for [llength $order] cells" }
    foreach slot $order key $keys {
        lassign $slot r c
        set role($r,$c) [lindex $key 1]
        set role([expr {$rows - 1 - $r}],[expr {$cols - 1 - $c}]) [lindex $key 1]
    }
    # bit 1 and a diode unit, bit 0 and the diode's single finger, about the centre
    set role($rc,1) 1
    set role([expr {$rc + 1}],2) d
    set role($rc,2) 0
    set role([expr {$rc + 1}],1) h
    return [array get role]
}

proc ::trim::draw {} {
    variable cols; variable rows; variable px; variable py; variable gap
    variable yvss; variable yvdd; variable tp
    ::draw::cell jolmix_trim
    array unset ::trim::pts
    array unset ::trim::geo

    # switch row, left to right: sign switch to ifp, bit 7's inverter, the bits' groups, the copy
    # mirror, sign switch to ifn
    set P sky130_fd_pr__pfet_01v8
    set N sky130_fd_pr__nfet_01v8
    set row [list XTOP $P 0 2 0.15 2 XI7P $P 0 0.42 0.15 1 XI7N $N 1 0.42 0.15 1]
    for {set k 0} {$k < 7} {incr k} {
        set ws [expr {$k >= 4 ? 1 : 0.42}]
        lappend row XI${k}P $P 0 0.42 0.15 1 XI${k}N $N 1 0.42 0.15 1 XD$k $P 0 $ws 0.15 1 XS$k $P 0 $ws 0.15 1
    }
    lappend row XCOPY $P 0 4 0.25 1 XMIRIN $N 1 5 2 4 XMIROUT $N 1 5 2 1 XTON $P 0 2 0.15 2
    set x 1.5
    foreach {name gen nmos w l nf} $row {
        set h [half $l $nf]
        # the sign switches keep more room: their risers reach past both neighbours
        set g [expr {[string match XTO* $name] ? 2.0 : $gap}]
        if {$name eq "XTON"} { set x [expr {$x + $g - $gap}] }
        set cx [expr {$x + $h}]
        mos $name $gen $nmos $w $l $nf $cx
        set x [expr {$cx + $h + $g}]
    }

    # array size: cells, a gap of 0.8, the ring of 0.6, the well 0.25 past it
    set aw [expr {($cols + 2) * $px + 2.8}]
    set ah [expr {($rows + 2) * $py + 2.8}]
    set width [expr {max($x + 2.0, $aw + 4.5)}]
    set xstrap [expr {$width - 1.5}]
    set ax [expr {($width - $aw) / 2.0}]
    set ay [expr {[upper 7] + 1.0}]

    # bus levels of the upper band: the gate line, then bits 0 to 6
    set bus(unit_gate) [upper 0]
    for {set k 0} {$k < 7} {incr k} { set bus(bit$k) [upper [expr {$k + 1}]] }

    # the row's devices: gates, drains, sources, rings
    set code7 [lower 11]
    foreach {dev d s g ring} {XTOP ifp mag code7 vdd XTON ifn mag codeb7 vdd} side {-1 1} {
        term $dev 1 -0.5 $side 1 [lower 0] $d
        term $dev {0 2} 0.5 [expr {-$side}] 3 [lower 1] $s
        gate $dev [expr {$g eq "code7" ? $code7 : [lower 3]}] $g [expr {-$side}]
        tie $dev $yvdd
    }
    foreach k {0 1 2 3 4 5 6 7} {
        set yc [lower [expr {4 + $k}]]
        set yb [expr {$k == 7 ? [lower 3] : [lower 2]}]
        term XI${k}P 0 0 -1 3 $yvdd vdd
        term XI${k}P 1 0 1 1 $yb codeb$k
        gate XI${k}P $yc code$k
        tie XI${k}P $yvdd
        term XI${k}N 0 0 -1 3 $yvss vss
        term XI${k}N 1 0 1 1 $yb codeb$k
        gate XI${k}N $yc code$k
        tie XI${k}N $yvss
        if {$k == 7} continue
        term XD$k 0 0 -1 3 $yvss vss
        term XD$k 1 0 1 1 $bus(bit$k) bit$k
        gate XD$k $yc code$k
        tie XD$k $yvdd
        term XS$k 0 0 -1 3 [lower 1] mag
        term XS$k 1 0 1 1 $bus(bit$k) bit$k
        gate XS$k $yb codeb$k
        tie XS$k $yvdd
    }
    term XCOPY 0 0 -1 3 $yvdd vdd
    term XCOPY 1 0 1 1 [lower 0] ref
    gate XCOPY [lower 2] vcs
    tie XCOPY $yvdd
    term XMIRIN {0 2 4} -1.5 -1 3 $yvss vss
    term XMIRIN {1 3} 1.5 1 1 [lower 0] ref
    gate XMIRIN [lower 0] ref
    tie XMIRIN $yvss
    term XMIROUT 0 0 -1 3 $yvss vss
    term XMIROUT 1 0 1 1 $bus(unit_gate) unit_gate
    gate XMIROUT [lower 0] ref
    tie XMIROUT $yvss

    # unit array: a ring of dummies round the active cells
    array set role [plan]
    set x0 [expr {$ax + 1.4 + $px / 2.0}]
    set y0 [expr {$ay + 1.4 + $py / 2.0}]
    set track(unit_gate) 0
    for {set k 0} {$k < 7} {incr k} { set track(bit$k) [expr {7 - $k}] }
    for {set i 0} {$i < $rows + 2} {incr i} {
        set cy [expr {$y0 + $i * $py}]
        for {set j 0} {$j < $cols + 2} {incr j} {
            set cx [expr {$x0 + $j * $px}]
            set r [expr {$i - 1}]
            set c [expr {$j - 1}]
            # dummies: whole units above and below the array, its nearer finger alone at the sides
            if {$c < 0 || $c >= $cols} {
                unit U${i}_$j dummy 1 [expr {$cx + ($c < 0 ? 4.145 : -4.145)}] $cy 0
                continue
            }
            if {$r < 0 || $r >= $rows} {
                unit U${i}_$j dummy 2 $cx $cy 0
                continue
            }
            switch $role($r,$c) {
                d { set net unit_gate; set nf 2 }
                h { set net unit_gate; set nf 1 }
                0 { set net bit0; set nf 1 }
                default { set net bit$role($r,$c); set nf 2 }
            }
            set xt [expr {$cx + 1.0 + $tp * $track($net)}]
            unit U${i}_$j $net $nf $cx $cy $xt
            if {![info exists top($c,$net)] || $cy > $top($c,$net)} { set top($c,$net) $cy }
        }
        # the row's sources on a vdd rail out to the strap
        ::draw::hw metal2 [expr {$cy - 0.3}] [expr {$ax + 0.3}] $xstrap 0.3
        ::draw::via 1 [expr {$ax + 0.3}] [expr {$cy - 0.3}]
        ::draw::via 1 [expr {$ax + $aw - 0.3}] [expr {$cy - 0.3}]
        ::draw::via 1 $xstrap [expr {$cy - 0.3}]
        # the gate line of an active row joins the gate line's track in the first column
        if {$i >= 1 && $i <= $rows} {
            set xg [expr {$x0 + $px + 1.0}]
            ::draw::via 1 $xg [expr {$cy + 0.82}]
            ::draw::via 2 $xg [expr {$cy + 0.82}]
        }
    }
    set top(0,unit_gate) [expr {$y0 + $rows * $py + 0.57}]
    # column tracks down to their buses
    foreach key [array names top] {
        lassign [split $key ,] c net
        set xt [expr {$x0 + ($c + 1) * $px + 1.0 + $tp * $track($net)}]
        ::draw::vw metal3 $xt $bus($net) [expr {$top($key) + 0.25}] 0.4
        ::draw::via 2 $xt $bus($net)
        at $bus($net) $net $xt
    }

    # ring: n-tap at vdd with metal1 on every side, in one well with the array
    set rx0 $ax; set ry0 $ay
    set rx1 [expr {$ax + $aw}]; set ry1 [expr {$ay + $ah}]
    ::draw::rect nwell [expr {$rx0 - 0.25}] [expr {$ry0 - 0.25}] [expr {$rx1 + 0.25}] [expr {$ry1 + 0.25}]
    foreach {a b c d hor} [list $rx0 $ry0 $rx1 [expr {$ry0 + 0.6}] 1 $rx0 [expr {$ry1 - 0.6}] $rx1 $ry1 1 \
            $rx0 $ry0 [expr {$rx0 + 0.6}] $ry1 0 [expr {$rx1 - 0.6}] $ry0 $rx1 $ry1 0] {
        ::draw::rect nsubdiff $a $b $c $d
        ::draw::rect locali $a $b $c $d
        ::draw::rect metal1 $a $b $c $d
        if {$hor} {
            set m [expr {($b + $d) / 2.0}]
            ::draw::rect nsubdiffcont [expr {$a + 0.2}] [expr {$m - 0.085}] [expr {$c - 0.2}] [expr {$m + 0.085}]
            ::draw::rect mcon [expr {$a + 0.4}] [expr {$m - 0.085}] [expr {$c - 0.4}] [expr {$m + 0.085}]
        } else {
            set m [expr {($a + $c) / 2.0}]
            ::draw::rect nsubdiffcont [expr {$m - 0.085}] [expr {$b + 0.75}] [expr {$m + 0.085}] [expr {$d - 0.75}]
            ::draw::rect mcon [expr {$m - 0.085}] [expr {$b + 0.75}] [expr {$m + 0.085}] [expr {$d - 0.75}]
        }
    }

    # n-tap strips between the columns, each row's rail joined to them: no diffusion 15 um from a tap
    for {set j 1} {$j < $cols + 2} {incr j} {
        set xb [expr {$x0 + ($j - 0.5) * $px}]
        ::draw::rect nsubdiff [expr {$xb - 0.25}] [expr {$ry0 + 0.3}] [expr {$xb + 0.25}] [expr {$ry1 - 0.3}]
        ::draw::rect locali [expr {$xb - 0.25}] [expr {$ry0 + 0.3}] [expr {$xb + 0.25}] [expr {$ry1 - 0.3}]
        ::draw::rect nsubdiffcont [expr {$xb - 0.085}] [expr {$ry0 + 0.9}] [expr {$xb + 0.085}] [expr {$ry1 - 0.9}]
        for {set i 0} {$i < $rows + 2} {incr i} {
            set yr [expr {$y0 + $i * $py - 0.3}]
            ::draw::via 0 $xb $yr
            ::draw::via 1 $xb $yr
        }
    }

    # supplies: rails under the row, a vdd strap up the right side to the array's rails
    ::draw::hw metal2 $yvss 0.5 [expr {$width - 0.5}] 0.8
    ::draw::hw metal2 $yvdd 0.5 [expr {$width - 0.5}] 0.8
    ::draw::vw metal1 $xstrap [expr {$yvdd - 0.4}] [expr {$y0 + ($rows + 1) * $py}] 1.0
    ::draw::via 1 [expr {$xstrap - 0.25}] $yvdd
    ::draw::via 1 [expr {$xstrap + 0.25}] $yvdd

    # edge points of the ports
    for {set k 0} {$k < 8} {incr k} { at [lower [expr {4 + $k}]] code$k 0.5 }
    at [lower 0] ifp 0.5
    at [lower 0] ifn [expr {$width - 0.5}]
    at [lower 2] vcs [expr {$width - 0.5}]

    # tracks: one piece a net and level, no two nets overlapping on one level
    foreach key [array names ::trim::pts] {
        lassign [split $key ,] y net
        set xs [lsort -real $::trim::pts($key)]
        set span($key) [list [lindex $xs 0] [lindex $xs end]]
        ::draw::hw metal2 $y [lindex $xs 0] [lindex $xs end] 0.3
    }
    foreach a [array names span] {
        foreach b [array names span] {
            if {$a >= $b} continue
            lassign [split $a ,] ya na; lassign [split $b ,] yb nb
            if {$ya != $yb} continue
            lassign $span($a) a0 a1; lassign $span($b) b0 b1
            if {$a0 < $b1 + 0.8 && $b0 < $a1 + 0.8} { error "jolmix_trim: $na and $nb overlap on the track at $ya" }
        }
    }

    # ports
    for {set k 0} {$k < 8} {incr k} { ::draw::pin jolmix_trim code$k metal2 0.5 [lower [expr {4 + $k}]] 0.5 }
    ::draw::pin jolmix_trim ifp metal2 0.5 [lower 0]
    ::draw::pin jolmix_trim ifn metal2 [expr {$width - 0.5}] [lower 0]
    ::draw::pin jolmix_trim vcs metal2 [expr {$width - 0.5}] [lower 2]
    ::draw::pin jolmix_trim vdd metal2 [expr {$width - 0.5}] $yvdd
    ::draw::pin jolmix_trim vss metal2 [expr {$width - 0.5}] $yvss
    set ::size(jolmix_trim) [list [::draw::q $width] [::draw::q [expr {$ay + $ah + 0.25}]]]
    select top cell
}

::trim::draw
