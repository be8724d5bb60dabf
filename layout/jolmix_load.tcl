# IF load resistors and the DDA with its compensation MIM

source [file join [file dirname [info script]] draw.tcl]

namespace eval ::load {
    # load resistors: each load is 'parallel' strings of 'series' segments of res_high_po
    variable series 2
    variable parallel 2
    variable length 30.3
    variable width 5.73
    # compensation MIM: two columns of two units, one column on each side
    variable mim_side 22.4
}

# MOS with its guard ring: stripes, gate pads, ring side strips
proc ::load::mos {name type nmos w l nf cx cy} {
    ::draw::dev $name $type $cx $cy w $w l $l nf $nf guard 1 viagl 100 viagr 100
    set p [expr {$l + 0.29}]
    set ::load::stripe($name) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend ::load::stripe($name) [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    set ::load::side($name) [list [expr {$cx - $nf * $p / 2.0 - 0.57}] [expr {$cx + $nf * $p / 2.0 + 0.57}]]
    if {$nmos} { set g0 0.16 } else { set g0 0.205 }
    set ::load::gpad($name) [list [expr {$w / 2.0 + $g0}] [expr {$w / 2.0 + $g0 + 0.23}]]
    set ::load::geo($name) [list $cx $cy $w $l $nf]
}

# gate: join the finger pads on one side and run met1 to y_to
proc ::load::gate {name side yto} {
    lassign $::load::geo($name) cx cy w l nf
    lassign $::load::gpad($name) g0 g1
    set p [expr {$l + 0.29}]
    set hx [expr {($nf - 1) * $p / 2.0 + $l / 2.0 - 0.02}]
    if {$side eq "top"} {
        set ya [expr {$cy + $g0}]; set yb [expr {$cy + $g1}]
    } else {
        set ya [expr {$cy - $g1}]; set yb [expr {$cy - $g0}]
    }
    ::draw::rect metal1 [expr {$cx - $hx}] $ya [expr {$cx + $hx}] $yb
    ::draw::rect metal1 [expr {$cx - 0.15}] [expr {($ya + $yb) / 2.0}] [expr {$cx + 0.15}] $yto
    ::draw::via 1 $cx $yto 0.13 0.16
}

# via on stripe i (0 = left) of a device at height y
proc ::load::sv {name i y} { ::draw::via 1 [lindex $::load::stripe($name) $i] $y 0.13 0.16 }
proc ::load::ringv {name y} {
    foreach x $::load::side($name) { ::draw::via 1 $x $y 0.13 0.16 }
}

proc ::load::draw {} {
    set load_series $::load::series
    set load_parallel $::load::parallel
    set load_length $::load::length
    set load_width $::load::width
    set mim_side $::load::mim_side
    load jolmix_load
    select top cell
    set oldsnap [snap]
    set oldunits [lindex [units] 0]
    # the generator boxes below are read in internal units
    units internal
    set ::load::x0 [expr {38.0 + $mim_side + 1.86 + 0.5}]
    ::draw::origin $::load::x0 0.0
    set ::draw::defer 1
    array unset ::load::stripe
    array unset ::load::side
    array unset ::load::gpad
    array unset ::load::geo

    # load resistor array: dummy, then a pattern that is common centroid and, when each
    # load has a multiple of four segments, also the mirror image of itself with A and B exchanged
    set nload [expr {$load_series * $load_parallel}]
    if {$nload % 4 == 0} {
        set half {}
        for {set i 0} {$i < $nload / 4} {incr i} { lappend half A B B A }
        set pattern $half
        foreach s [lreverse $half] { lappend pattern [expr {$s eq "A" ? "B" : "A"}] }
    } elseif {$nload % 2 == 0} {
        set pattern {}
        for {set i 0} {$i < $nload / 2} {incr i} { lappend pattern A B B A }
    } else {
        set pattern {}
        for {set i 0} {$i < $nload} {incr i} { lappend pattern A B }
    }
    set nx [expr {[llength $pattern] + 2}]
    set pitch [expr {$load_width + 0.48}]
    set hl [expr {$load_length / 2.0}]
    set yL [expr {$hl + 4.3}]
    set ring_x [expr {($nx - 1) / 2.0 * $pitch + $load_width / 2.0 + 0.68}]
    set ring_yb [expr {$yL - $hl - 2.76}]
    set ring_yt [expr {$yL + $hl + 2.76}]
    set yLt [expr {$ring_yt + 1.04}]

    ::draw::dev rload sky130_fd_pr__res_high_po_5p73 0 $yL w $load_width l $load_length nx $nx guard 1 viagb 100 viagt 100

    for {set i 0} {$i < $nx} {incr i} { set xr($i) [expr {($i - ($nx - 1) / 2.0) * $pitch}] }
    set phw [expr {$load_width / 2.0 - 0.02}]
    set pad(bottom) [list [expr {$yL - $hl - 2.02}] [expr {$yL - $hl + 0.025}]]
    set pad(top) [list [expr {$yL + $hl - 0.025}] [expr {$yL + $hl + 2.02}]]

    # roles of the segment ends: strings of load_series segments, first end on the port
    foreach i [array names xr] { set end($i,bottom) vss; set end($i,top) vss }
    foreach X {A B} port {ifp ifn} {
        set segs {}
        for {set i 1} {$i <= [llength $pattern]} {incr i} {
            if {[lindex $pattern [expr {$i - 1}]] eq $X} { lappend segs $i }
        }
        if {$X eq "B"} { set segs [lreverse $segs] }
        for {set b 0} {$b < $load_parallel} {incr b} {
            set in bottom
            set net $port
            for {set k 0} {$k < $load_series} {incr k} {
                set i [lindex $segs [expr {$b * $load_series + $k}]]
                set out [expr {$in eq "bottom" ? "top" : "bottom"}]
                set end($i,$in) $net
                set net [expr {$k == $load_series - 1 ? "vss" : "${X}_${b}_$k"}]
                set end($i,$out) $net
                set in $out
            }
        }
    }

    # vss ends and dummies onto the ring, wide vss strips along the ring
    ::draw::rect metal1 [expr {-$ring_x}] 0.3 $ring_x [expr {$ring_yb + 0.23}]
    ::draw::rect metal1 [expr {-$ring_x}] [expr {$ring_yt - 0.23}] $ring_x $yLt
    foreach sgn {-1 1} {
        ::draw::rect metal1 [expr {$sgn * ($ring_x - 0.35)}] 0.3 [expr {$sgn * ($ring_x + 0.3)}] $yLt
    }
    foreach side {bottom top} {
        for {set i 0} {$i < $nx} {incr i} {
            if {$end($i,$side) ne "vss"} continue
            if {$side eq "bottom"} {
                ::draw::rect metal1 [expr {$xr($i) - $phw}] $ring_yb [expr {$xr($i) + $phw}] [lindex $pad(bottom) 0]
            } else {
                ::draw::rect metal1 [expr {$xr($i) - $phw}] [lindex $pad(top) 1] [expr {$xr($i) + $phw}] $ring_yt
            }
        }
    }

    # other ends: neighbours joined in met1, the rest by met2 tracks over the pads (two levels)
    set lvl_used(bottom) {}
    set lvl_used(top) {}
    foreach side {bottom top} {
        set nets {}
        for {set i 1} {$i <= [llength $pattern]} {incr i} {
            set n $end($i,$side)
            if {$n eq "vss"} continue
            lappend pos($side,$n) $i
            if {[lsearch $nets $n] < 0} { lappend nets $n }
        }
        set ymid [expr {([lindex $pad($side) 0] + [lindex $pad($side) 1]) / 2.0}]
        set spans {}
        foreach n $nets {
            set pl [lsort -integer $pos($side,$n)]
            set a [lindex $pl 0]; set z [lindex $pl end]
            if {$z - $a == [llength $pl] - 1 && ![string match if* $n]} {
                ::draw::rect metal1 [expr {$xr($a) - $phw}] [lindex $pad($side) 0] [expr {$xr($z) + $phw}] [lindex $pad($side) 1]
                continue
            }
            # a level that no overlapping track uses
            set lv 0
            foreach s $spans {
                lassign $s sa sz sl
                if {!($z < $sa || $a > $sz) && $sl == $lv} { incr lv }
            }
            if {$lv > 1} { error "jolmix_load: load pattern needs more than two track levels" }
            lappend spans [list $a $z $lv]
            set yt [expr {$ymid + ($lv == 0 ? -0.45 : 0.45)}]
            set track($side,$n) [list $a $z $yt]
            ::draw::hw metal2 $yt $xr($a) $xr($z)
            foreach i $pl { ::draw::via 1 $xr($i) $yt 0.13 0.16 }
        }
    }

    # IF ports: the outermost pad of each load drops to its pin; a track runs out to the side
    set xside [expr {$ring_x + 3.0}]
    foreach port {ifp ifn} sgn {-1 1} {
        lassign $track(bottom,$port) a z yt
        set xo [expr {$sgn < 0 ? $xr($a) : $xr($z)}]
        set other [expr {$port eq "ifp" ? "ifn" : "ifp"}]
        lassign $track(bottom,$other) oa oz
        if {$xo >= $xr($oa) - 0.5 && $xo <= $xr($oz) + 0.5} { error "jolmix_load: $port drop crosses $other" }
        ::draw::vw metal2 $xo 0.5 $yt 1.0
        ::draw::hw metal2 $yt $xo [expr {$sgn * $xside}]
        ::draw::via 2 [expr {$sgn * $xside}] $yt 0.25
        set ifdrop($port) [list $xo $yt]
    }

    # vss pin: from the bottom strip out to the right edge
    foreach k {0 1 2} { ::draw::via 1 [expr {$ring_x - 0.6 - 0.6 * $k}] 1.0 0.13 0.16 }

    # rows of the DDA
    set yN [expr {$yLt + 7.5}]
    set yI [expr {$yN + 15.0}]
    set yR [expr {$yI + 6.0}]
    set yT [expr {$yI + 14.0}]
    set ytop [expr {$yT + 10.5}]

    # NMOS mirrors: vcs_o, x (diode) | y (diode), z
    ::load::mos n2 sky130_fd_pr__nfet_01v8 1 10 1 2 -7.5 $yN
    ::load::mos n1 sky130_fd_pr__nfet_01v8 1 10 1 2 -2.5 $yN
    ::load::mos n3 sky130_fd_pr__nfet_01v8 1 10 1 2 2.5 $yN
    ::load::mos n4 sky130_fd_pr__nfet_01v8 1 10 1 2 7.5 $yN

    # inputs: each pair A B B A in n-wells on its tail; pair 2 mirrors pair 1
    set ip 3.96
    set pc 12.0
    foreach pair {1 2} sgn {-1 1} {
        foreach k {0 1 2 3} r {A B B A} h {1 1 2 2} {
            set cx [expr {$sgn * ($pc + (1.5 - $k) * $ip)}]
            set nm m${pair}${r}$h
            ::load::mos $nm sky130_fd_pr__pfet_01v8_lvt 0 5 0.5 1 $cx $yI
            set role($nm) $r
            set psgn($nm) $sgn
        }
    }

    # degeneration: dummy, R1A, R1B, R2B, R2A, dummy
    set dl 19.8
    set dp 0.83
    ::draw::dev rdeg sky130_fd_pr__res_high_po_0p35 0 $yR w 0.35 l $dl nx 6 guard 1 viagb 100 viagt 100
    for {set i 0} {$i < 6} {incr i} { set xd($i) [expr {($i - 2.5) * $dp}] }
    set dpb [list [expr {$yR - $dl / 2.0 - 2.05}] [expr {$yR - $dl / 2.0 + 0.055}]]
    set dpt [list [expr {$yR + $dl / 2.0 - 0.055}] [expr {$yR + $dl / 2.0 + 2.05}]]
    set dring_b [expr {$yR - $dl / 2.0 - 2.76}]
    set dring_t [expr {$yR + $dl / 2.0 + 2.76}]

    # tails and PMOS mirror
    ::load::mos t1 sky130_fd_pr__pfet_01v8 0 5 0.5 2 -12.0 $yT
    ::load::mos t2 sky130_fd_pr__pfet_01v8 0 5 0.5 2 12.0 $yT
    ::load::mos p1 sky130_fd_pr__pfet_01v8 0 10 1 2 -21.0 $yT
    ::load::mos p2 sky130_fd_pr__pfet_01v8 0 10 1 2 -27.0 $yT

    # compensation MIM, top plates (met4) on vcs_o, bottom plates (met3) on vdd
    set mw [expr {$mim_side + 1.86}]
    set mh [expr {2 * $mim_side + 3.2}]
    set yM [expr {$ytop - 2.8 - $mh / 2.0}]
    set xmim [expr {38.0 + $mw / 2.0}]
    ::draw::dev cl sky130_fd_pr__cap_mim_m3_1 [expr {-$xmim}] $yM w $mim_side l $mim_side nx 1 ny 2
    ::draw::dev cr sky130_fd_pr__cap_mim_m3_1 $xmim $yM w $mim_side l $mim_side nx 1 ny 2
    set xleft [expr {-$xmim - $mw / 2.0 - 0.5}]
    set xright [expr {$xmim + $mw / 2.0 + 0.5}]

    # nets
    # vss: NMOS sources and rings, drops to the load ring, degeneration ring
    ::draw::hw metal2 [expr {$yN - 2.5}] -9.6 9.6
    foreach d {n1 n2 n3 n4} {
        ::load::sv $d 0 [expr {$yN - 2.5}]
        ::load::sv $d 2 [expr {$yN - 2.5}]
        ::load::ringv $d [expr {$yN - 2.5}]
    }
    foreach x {-9.0 9.0} {
        ::draw::vw metal2 $x [expr {$yN - 2.5}] [expr {$yLt - 0.5}]
        ::draw::via 1 $x [expr {$yLt - 0.5}] 0.13 0.16
    }
    ::draw::rect metal1 -0.3 [expr {$dring_b - 0.1}] 0.3 [expr {$dring_b + 0.33}]
    ::draw::via 1 0 [expr {$dring_b + 0.1}] 0.13 0.16
    ::draw::vw metal2 0 [expr {$dring_b + 0.1}] [expr {$yN - 2.5}]
    foreach i {0 5} {
        ::draw::rect metal1 [expr {$xd($i) - 0.125}] $dring_b [expr {$xd($i) + 0.125}] [lindex $dpb 0]
        ::draw::rect metal1 [expr {$xd($i) - 0.125}] [lindex $dpt 1] [expr {$xd($i) + 0.125}] $dring_t
    }
    ::draw::hw metal2 1.0 [expr {$ring_x - 1.9}] $xright 1.0

    # x: A drains, N1 drain and gate, N2 gate; y: B drains, N3 drain and gate, N4 gate
    ::draw::hw metal2 [expr {$yI + 1.65}] [expr {-$pc - 1.5 * $ip - 0.6}] [expr {$pc + 1.5 * $ip + 0.6}]
    ::draw::hw metal2 [expr {$yI + 0.55}] [expr {-$pc - 0.5 * $ip - 0.6}] [expr {$pc + 0.5 * $ip + 0.6}]
    foreach nm [array names role] {
        set di [expr {$psgn($nm) < 0 ? 1 : 0}]
        set si [expr {1 - $di}]
        if {$role($nm) eq "A"} {
            ::load::sv $nm $di [expr {$yI + 1.65}]
            ::load::sv $nm $si [expr {$yI - 0.55}]
            ::load::gate $nm bottom [expr {$yI - 4.5}]
        } else {
            ::load::sv $nm $di [expr {$yI + 0.55}]
            ::load::sv $nm $si [expr {$yI - 1.65}]
            ::load::gate $nm top [expr {$yI + 4.5}]
        }
        ::load::ringv $nm [expr {$yI + 3.1}]
    }
    foreach d {n2 n1 n3 n4} net {vcs_o x y z} to {-31.0 -4.5 4.5 10.5} {
        ::load::sv $d 1 [expr {$yN + 2.5}]
        ::draw::hw metal2 [expr {$yN + 2.5}] [lindex $::load::stripe($d) 1] $to
        ::draw::via 2 $to [expr {$yN + 2.5}] 0.25
    }
    foreach d {n2 n1 n3 n4} { ::load::gate $d top [expr {$yN + 7.0}] }
    ::draw::hw metal2 [expr {$yN + 7.0}] -7.5 -2.5
    ::draw::hw metal2 [expr {$yN + 7.0}] 2.5 7.5
    ::draw::via 2 -4.5 [expr {$yN + 7.0}] 0.25
    ::draw::via 2 4.5 [expr {$yN + 7.0}] 0.25
    ::draw::vw metal3 -4.5 [expr {$yN + 2.5}] [expr {$yI + 1.65}] 0.4
    ::draw::via 2 -4.5 [expr {$yI + 1.65}] 0.25
    ::draw::vw metal3 4.5 [expr {$yN + 2.5}] [expr {$yI + 0.55}] 0.4
    ::draw::via 2 4.5 [expr {$yI + 0.55}] 0.25

    # sources to the degeneration resistors
    foreach pair {1 2} sgn {-1 1} {
        set ia [expr {$sgn < 0 ? 1 : 4}]
        set ib [expr {$sgn < 0 ? 2 : 3}]
        ::draw::hw metal2 [expr {$yI - 0.55}] [expr {$sgn * ($pc + 1.5 * $ip + 0.6)}] $xd($ia)
        ::draw::hw metal2 [expr {$yI - 1.65}] [expr {$sgn * ($pc + 0.5 * $ip + 0.6)}] $xd($ib)
        ::draw::rect metal1 [expr {$xd($ia) - 0.125}] [lindex $dpb 0] [expr {$xd($ia) + 0.125}] [expr {$yI - 0.55}]
        ::draw::via 1 $xd($ia) [expr {$yI - 0.55}] 0.13 0.16
        ::draw::rect metal1 [expr {$xd($ib) - 0.125}] [lindex $dpb 0] [expr {$xd($ib) + 0.125}] [expr {$yI - 1.65}]
        ::draw::via 1 $xd($ib) [expr {$yI - 1.65}] 0.13 0.16
        # tail node: resistor tops, tail drain, the pair's wells
        set xt [expr {$sgn * 4.5}]
        ::draw::rect metal1 [expr {min($xd($ia), $xd($ib)) - 0.125}] [lindex $dpt 0] [expr {max($xd($ia), $xd($ib)) + 0.125}] [lindex $dpt 1]
        set ytp [expr {([lindex $dpt 0] + [lindex $dpt 1]) / 2.0}]
        ::draw::via 1 $xd($ia) $ytp 0.13 0.16
        ::draw::hw metal2 $ytp $xd($ia) $xt
        ::draw::via 2 $xt $ytp 0.25
        ::draw::hw metal2 [expr {$yI + 3.1}] [expr {$sgn * ($pc + 1.5 * $ip + 1.0)}] $xt 0.4
        ::draw::via 2 $xt [expr {$yI + 3.1}] 0.25
        ::draw::vw metal3 $xt [expr {$yI + 3.1}] $ytp 0.4
        ::load::sv t$pair 1 [expr {$yT + 1.2}]
        ::draw::hw metal2 [expr {$yT + 1.2}] [expr {$sgn * 12.0}] $xt
        ::draw::via 2 $xt [expr {$yT + 1.2}] 0.25
    }

    # ifp, ifn: up the sides to the A gates
    foreach port {ifp ifn} sgn {-1 1} {
        set yt [lindex $ifdrop($port) 1]
        ::draw::vw metal3 [expr {$sgn * $xside}] $yt [expr {$yI - 4.5}] 0.6
        ::draw::via 2 [expr {$sgn * $xside}] [expr {$yI - 4.5}] 0.25
        ::draw::hw metal2 [expr {$yI - 4.5}] [expr {$sgn * $xside}] [expr {$sgn * ($pc - 1.5 * $ip)}]
    }

    # vref: B gates, up the centre to the top edge
    ::draw::hw metal2 [expr {$yI + 4.5}] [expr {-$pc - 0.5 * $ip}] [expr {$pc + 0.5 * $ip}]
    ::draw::via 2 0 [expr {$yI + 4.5}] 0.25
    ::draw::vw metal3 0 [expr {$yI + 4.5}] [expr {$ytop - 0.5}] 1.0

    # vdd: tail and mirror sources and rings, out to both MIM bottom plates and the right edge
    ::draw::hw metal2 [expr {$yT - 1.2}] [expr {-$xmim}] $xright 0.8
    foreach d {t1 t2 p1 p2} {
        ::load::sv $d 0 [expr {$yT - 1.2}]
        ::load::sv $d 2 [expr {$yT - 1.2}]
        ::load::ringv $d [expr {$yT - 1.2}]
    }
    foreach sgn {-1 1} {
        set xe [expr {$sgn * 38.0}]
        ::draw::rect metal3 [expr {$xe + 0.2 * $sgn}] [expr {$yT - 1.7}] [expr {$xe - 1.6 * $sgn}] [expr {$yT - 0.7}]
        ::draw::via 2 [expr {$xe - 1.0 * $sgn}] [expr {$yT - 1.2}] 0.25
    }

    # vbp: tail gates, out to the top edge
    ::load::gate t1 top [expr {$yT + 4.2}]
    ::load::gate t2 top [expr {$yT + 4.2}]
    ::draw::hw metal2 [expr {$yT + 4.2}] -12.0 15.0
    ::draw::vw metal2 15.0 [expr {$yT + 4.2}] [expr {$ytop - 0.5}] 1.0

    # z: N4 drain, P1 drain and gate, P2 gate
    ::load::gate p1 top [expr {$yT + 6.8}]
    ::load::gate p2 top [expr {$yT + 6.8}]
    ::load::sv p1 1 [expr {$yT + 1.2}]
    ::draw::vw metal2 -21.0 [expr {$yT + 1.2}] [expr {$yT + 6.8}]
    ::draw::hw metal2 [expr {$yT + 6.8}] -27.0 10.5
    ::draw::via 2 10.5 [expr {$yT + 6.8}] 0.25
    ::draw::vw metal3 10.5 [expr {$yN + 2.5}] [expr {$yT + 6.8}] 0.4

    # vcs_o: N2 drain, P2 drain, MIM top plates
    ::load::sv p2 1 [expr {$yT + 1.2}]
    ::draw::hw metal2 [expr {$yT + 1.2}] -27.0 -31.0
    ::draw::via 2 -31.0 [expr {$yT + 1.2}] 0.25
    ::draw::vw metal3 -31.0 [expr {$yN + 2.5}] [expr {$ytop - 0.5}] 1.0
    set ym4 [expr {$ytop - 1.55}]
    ::draw::hw metal4 $ym4 [expr {-$xmim - $mw / 2.0 + 1.0}] [expr {$xmim + $mw / 2.0 - 2.5}] 1.5
    foreach sgn {-1 1} {
        set cx [expr {$sgn * $xmim}]
        ::draw::rect metal4 [expr {$cx - $mw / 2.0 + 0.6}] [expr {$yM + $mh / 2.0 - 0.5}] [expr {$cx + $mw / 2.0 - 2.5}] $ym4
    }
    ::draw::via 3 -31.0 $ym4 0.3

    # pins
    ::draw::pin jolmix_load ifp metal2 [lindex $ifdrop(ifp) 0] 0.5
    ::draw::pin jolmix_load ifn metal2 [lindex $ifdrop(ifn) 0] 0.5
    ::draw::pin jolmix_load vcs_o metal3 -31.0 [expr {$ytop - 0.5}]
    ::draw::pin jolmix_load vref metal3 0 [expr {$ytop - 0.5}]
    ::draw::pin jolmix_load vbp metal2 15.0 [expr {$ytop - 0.5}]
    ::draw::pin jolmix_load vdd metal2 [expr {$xright - 0.5}] [expr {$yT - 1.2}]
    ::draw::pin jolmix_load vss metal2 [expr {$xright - 0.5}] 1.0

    ::draw::paint_cuts
    set ::draw::defer 0

    snap $oldsnap
    units $oldunits
    select top cell
}

::load::draw
