# output buffer: lvt PMOS followers over their PMOS current sources, both rows A B B A

source [file join [file dirname [info script]] draw.tcl]

namespace eval ::buf {
    # follower halves: W=225 nf=8 as two halves of 4 fingers
    variable fw 28.125
    variable fl 0.35
    variable fnf 4
    # source halves: W=280 nf=10 as two halves of 5 fingers
    variable sw 28.0
    variable sl 0.5
    variable snf 5
    # cell: axis, width, rows
    variable x0 25.0
    variable width 50.0
    variable y1 18.15
    variable y2 53.515
}

# tap ring of width 0.6 with contacts, li and metal1; outer box x0 y0 x1 y1
proc ::buf::ring {tap x0 y0 x1 y1} {
    set t 0.6
    foreach r [list [list $x0 $y0 $x1 [expr {$y0 + $t}]] [list $x0 [expr {$y1 - $t}] $x1 $y1] \
                   [list $x0 $y0 [expr {$x0 + $t}] $y1] [list [expr {$x1 - $t}] $y0 $x1 $y1]] {
        strip $tap {*}$r
    }
}

# one side of a ring, or a lone tap strip
proc ::buf::strip {tap xa ya xb yb} {
    ::draw::rect $tap $xa $ya $xb $yb
    ::draw::rect locali $xa $ya $xb $yb
    ::draw::rect metal1 $xa $ya $xb $yb
    set mx [expr {($xa + $xb) / 2.0}]
    set my [expr {($ya + $yb) / 2.0}]
    if {$xb - $xa > $yb - $ya} {
        ::draw::rect ${tap}cont [expr {$xa + 0.3}] [expr {$my - 0.085}] [expr {$xb - 0.3}] [expr {$my + 0.085}]
        ::draw::rect mcon [expr {$xa + 0.4}] [expr {$my - 0.085}] [expr {$xb - 0.4}] [expr {$my + 0.085}]
    } else {
        ::draw::rect ${tap}cont [expr {$mx - 0.085}] [expr {$ya + 0.75}] [expr {$mx + 0.085}] [expr {$yb - 0.75}]
        ::draw::rect mcon [expr {$mx - 0.085}] [expr {$ya + 0.75}] [expr {$mx + 0.085}] [expr {$yb - 0.75}]
    }
}

# a pfet of nf fingers centred at (cx, cy); records its stripes and box
proc ::buf::pfet {name gen w l nf cx cy} {
    set b [::draw::dev $name $gen $cx $cy w $w l $l nf $nf guard 0]
    set p [expr {$l + 0.29}]
    set s {}
    for {set i 0} {$i <= $nf} {incr i} { lappend s [expr {[lindex $b 0] + 0.325 + $i * $p}] }
    set ::buf::stripe($name) $s
    set ::buf::box($name) $b
    return $b
}

# via1 on the stripes of one parity (0 even, 1 odd) at each height in ys
proc ::buf::taps {name parity ys} {
    set i 0
    foreach x $::buf::stripe($name) {
        if {$i % 2 == $parity} { foreach y $ys { ::draw::via 1 $x $y } }
        incr i
    }
}

# a dummy finger: its gate pads and both stripes joined in metal1 at both ends of the box
proc ::buf::dummy {name} {
    lassign $::buf::box($name) bx0 by0 bx1 by1
    ::draw::rect metal1 [expr {$bx0 + 0.21}] [expr {$by1 - 0.7}] [expr {$bx1 - 0.21}] [expr {$by1 - 0.065}]
    ::draw::rect metal1 [expr {$bx0 + 0.21}] [expr {$by0 + 0.065}] [expr {$bx1 - 0.21}] [expr {$by0 + 0.7}]
}

# a follower half with a dummy finger each side, in its own n-well ring; nwell from xw
proc ::buf::unit {half xw} {
    variable fw; variable fl; variable fnf; variable y2
    set gen sky130_fd_pr__pfet_01v8_lvt
    set hw [expr {$fnf * ($fl + 0.29) + 0.65}]
    set dw [expr {$fl + 0.29 + 0.65}]
    set xd [expr {$xw + 1.15}]
    pfet ${half}_dl $gen $fw $fl 1 [expr {$xd + $dw / 2.0}] $y2
    pfet $half $gen $fw $fl $fnf [expr {$xd + $dw + $hw / 2.0}] $y2
    pfet ${half}_dr $gen $fw $fl 1 [expr {$xd + $dw + $hw + $dw / 2.0}] $y2
    dummy ${half}_dl
    dummy ${half}_dr
    lassign $::buf::box($half) bx0 by0 bx1 by1
    set xe [expr {$xd + 2 * $dw + $hw + 0.3}]
    set ::buf::well($half) [list $xw [expr {$by0 - 1.15}] [expr {$xe + 0.85}] [expr {$by1 + 2.05}]]
    ::draw::rect nwell {*}$::buf::well($half)
    ring nsubdiff [expr {$xw + 0.25}] [expr {$by0 - 0.9}] [expr {$xe + 0.6}] [expr {$by1 + 1.8}]
    # gate bars over the pads, via up from the top one for the IF stub
    ::draw::rect metal1 [expr {$bx0 + 0.49}] [expr {$by1 - 0.295}] [expr {$bx1 - 0.49}] [expr {$by1 + 0.75}]
    ::draw::rect metal1 [expr {$bx0 + 0.49}] [expr {$by0 + 0.065}] [expr {$bx1 - 0.49}] [expr {$by0 + 0.295}]
    set ::buf::gate($half) [list [expr {($bx0 + $bx1) / 2.0}] [expr {$by1 + 0.45}]]
    return [list $xw $xe]
}

proc ::buf::draw {} {
    variable sw; variable sl; variable snf; variable fl; variable fnf
    variable x0; variable width; variable y1; variable y2
    ::draw::cell jolmix_buf

    # current sources: dummy, SP, SN, SN, SP, dummy in one n-well on vdd
    set gen sky130_fd_pr__pfet_01v8
    set hw [expr {$snf * ($sl + 0.29) + 0.65}]
    set dw [expr {$sl + 0.29 + 0.65}]
    set xs [expr {$x0 - 2 * $hw - $dw}]
    foreach name {src_dl sp_a sn_a sn_b sp_b src_dr} {
        if {[string match src_* $name]} {
            pfet $name $gen $sw $sl 1 [expr {$xs + $dw / 2.0}] $y1
            dummy $name
            set xs [expr {$xs + $dw}]
        } else {
            pfet $name $gen $sw $sl $snf [expr {$xs + $hw / 2.0}] $y1
            set xs [expr {$xs + $hw}]
        }
    }
    lassign $::buf::box(src_dl) rx0 by0
    lassign $::buf::box(src_dr) - - rx1 by1
    set ytop1 $by1
    ::draw::rect nwell [expr {$rx0 - 1.15}] [expr {$by0 - 2.05}] [expr {$rx1 + 1.15}] [expr {$by1 + 1.15}]
    ring nsubdiff [expr {$rx0 - 0.9}] [expr {$by0 - 1.8}] [expr {$rx1 + 0.9}] [expr {$by1 + 0.9}]

    # followers: FP, FN, FN, FP, each half in its own n-well on its output
    set uw [expr {$fnf * ($fl + 0.29) + 2 * ($fl + 0.29 + 0.65) + 2.95}]
    set xw [expr {$x0 - 2 * $uw - 2.6 - 3.0}]
    foreach half {fp_a fn_a fn_b fp_b} gap {2.6 6.0 2.6 0} {
        unit $half $xw
        set xw [expr {$xw + $uw + $gap}]
    }

    # substrate: a ring around the cell, strips between the follower wells
    lassign $::buf::well(fp_a) - wy0 - wy1
    set top [expr {$wy1 + 8.2}]
    ring psubdiff 0 0 $width $top
    foreach a {fp_a fn_a fn_b} b {fn_a fn_b fp_b} {
        set xm [expr {([lindex $::buf::well($a) 2] + [lindex $::buf::well($b) 0]) / 2.0}]
        strip psubdiff [expr {$xm - 0.3}] $wy0 [expr {$xm + 0.3}] $wy1
        lappend ptaps $xm
    }

    # vdd: sources, dummies and ring, 2 um of metal2 out to the right edge
    set yv [expr {$y1 - 1.05}]
    ::draw::hw metal2 $yv [expr {$rx0 - 0.6}] [expr {$width - 1.0}] 2.0
    foreach name {sp_a sn_a} { taps $name 0 [list [expr {$yv - 0.5}] [expr {$yv + 0.5}]] }
    foreach name {sn_b sp_b} { taps $name 1 [list [expr {$yv - 0.5}] [expr {$yv + 0.5}]] }
    foreach name {src_dl src_dr} { taps $name 0 $yv }
    foreach x [list [expr {$rx0 - 0.6}] [expr {$rx1 + 0.6}]] { ::draw::via 1 $x $yv }
    foreach dx {-0.5 0.5} { foreach dy {-0.5 0.5} { ::draw::via 2 [expr {$width - 1.0 + $dx}] [expr {$yv + $dy}] } }
    ::draw::pin jolmix_buf vdd metal3 [expr {$width - 1.0}] $yv 2.0

    # source drains: a strap a half
    set yd [expr {$y1 + 1.45}]
    foreach name {sp_a sn_a sn_b sp_b} parity {1 1 0 0} {
        set s $::buf::stripe($name)
        set xa [lindex $s $parity]
        set xb [lindex $s end-[expr {1 - $parity}]]
        ::draw::hw metal2 $yd $xa $xb 1.0
        taps $name $parity $yd
    }

    # vbp: gate bars over both rows of the sources' pads, out from the lower one on metal2
    lassign $::buf::box(sp_a) ax0 ay0 - ay1
    lassign $::buf::box(sp_b) - - ax1
    ::draw::rect metal1 [expr {$ax0 + 0.49}] [expr {$ay0 - 0.75}] [expr {$ax1 - 0.49}] [expr {$ay0 + 0.295}]
    ::draw::rect metal1 [expr {$ax0 + 0.49}] [expr {$ay1 - 0.295}] [expr {$ax1 - 0.49}] [expr {$ay1 - 0.065}]
    set yb [expr {$ay0 - 0.4}]
    foreach x [list [expr {$ax1 - 0.8}] [expr {$ax0 + 0.8}] $x0] { ::draw::via 1 $x $yb }
    ::draw::hw metal2 $yb [expr {$ax0 + 0.8}] [expr {$width - 0.5}] 0.4
    ::draw::pin jolmix_buf vbp metal2 [expr {$width - 0.5}] $yb

    # follower drains on vss: 2 um of metal2 across the row, taps and ring, out to the right edge
    set ys [expr {$y2 + 2.35}]
    ::draw::hw metal2 $ys 1.0 [expr {$width - 1.0}] 2.0
    foreach half {fp_a fn_a fn_b fp_b} { taps $half 1 [list [expr {$ys - 0.5}] [expr {$ys + 0.5}]] }
    foreach x [concat $ptaps 0.3 [expr {$width - 0.3}]] { ::draw::via 1 $x $ys }
    foreach dx {-0.5 0.5} { foreach dy {-0.5 0.5} { ::draw::via 2 [expr {$width - 1.0 + $dx}] [expr {$ys + $dy}] } }
    ::draw::pin jolmix_buf vss metal3 [expr {$width - 1.0}] $ys 2.0

    # follower sources, dummies and ring: a strap a well
    set yo [expr {$y2 - 3.15}]
    foreach half {fp_a fn_a fn_b fp_b} {
        lassign $::buf::well($half) xa - xb
        ::draw::hw metal2 $yo [expr {$xa + 0.55}] [expr {$xb - 0.55}] 1.0
        taps $half 0 $yo
        taps ${half}_dl 0 $yo
        taps ${half}_dr 1 $yo
        foreach x [list [expr {$xa + 0.55}] [expr {$xb - 0.55}]] { ::draw::via 1 $x $yo }
    }

    # outputs: a drop a half from its follower strap and one from its source's drain strap to the
    # output's join below the followers, and up the axis to the top edge
    set yjn [expr {$ytop1 + 2.3}]
    set yjp [expr {$yjn + 1.5}]
    set yj(outp) $yjp
    set yj(outn) $yjn
    foreach {out half} {outp fp_a outn fn_a outn fn_b outp fp_b} {
        lappend drops $out [lindex $::buf::gate($half) 0] $yo
    }
    # outp's source drops clear of the outn follower drops, outn's under the risers
    foreach out {outp outn outn outp} dx {-5.5 -2.0 2.0 5.5} {
        lappend drops $out [expr {$x0 + $dx}] $yd
    }
    foreach {out x y} $drops {
        ::draw::vw metal3 $x $y $yj($out) 1.0
        # two cuts at each end for a half's current
        foreach dx {-0.35 0.35} {
            ::draw::via 2 [expr {$x + $dx}] $y
            ::draw::via 2 [expr {$x + $dx}] $yj($out)
        }
        lappend rx($out) $x
    }
    foreach out {outp outn} xr [list [expr {$x0 - 2.0}] [expr {$x0 + 2.0}]] {
        set ends [lsort -real $rx($out)]
        ::draw::hw metal2 $yj($out) [lindex $ends 0] [lindex $ends end] 1.0
        if {$xr ni $rx($out)} { ::draw::via 2 $xr $yj($out) }
        ::draw::vw metal3 $xr $yj($out) [expr {$top - 0.5}] 1.0
        ::draw::pin jolmix_buf $out metal3 $xr [expr {$top - 0.5}]
        set riser($out) $xr
    }

    # IF nodes: tracks of equal length, each from its edge to the far half; stubs from the gates
    set yip [expr {$wy1 + 1.0}]
    set yin [expr {$yip + 1.0}]
    set xpa [lindex $::buf::gate(fp_a) 0]
    set xpb [lindex $::buf::gate(fp_b) 0]
    ::draw::hw metal2 $yip 0.3 $xpb 0.4
    ::draw::hw metal2 $yin $xpa [expr {$width - 0.3}] 0.4
    foreach half {fp_a fp_b fn_a fn_b} yt [list $yip $yip $yin $yin] {
        lassign $::buf::gate($half) x y
        ::draw::stack 1 3 $x $y
        ::draw::vw metal3 $x $y $yt 0.4
        ::draw::via 2 $x $yt
    }
    set yif [expr {($yip + $yin) / 2.0}]
    ::draw::pin jolmix_buf ifp metal2 0.5 $yif
    ::draw::pin jolmix_buf ifn metal2 [expr {$width - 0.5}] $yif

    # off switches: drain to its output riser, source up to the ring, gate down to enb
    set yw [expr {$yin + 3.0}]
    set ye [expr {$yin + 1.6}]
    foreach name {xop xon} out {outp outn} sgn {-1 1} {
        set cx [expr {$x0 + $sgn * 7.0}]
        ::draw::dev $name sky130_fd_pr__nfet_01v8 $cx $yw w 0.42 l 0.15 nf 1 guard 0
        set xdr [expr {$cx - $sgn * 0.22}]
        set xsr [expr {$cx + $sgn * 0.22}]
        ::draw::rect metal1 [expr {$xdr + $sgn * 0.115}] [expr {$yw - 0.21}] $riser($out) [expr {$yw + 0.21}]
        ::draw::stack 1 3 $riser($out) $yw
        ::draw::rect metal1 [expr {$xsr - $sgn * 0.115}] [expr {$yw - 0.21}] [expr {$cx + $sgn * 2.0}] [expr {$yw + 0.21}]
        # the top pad alone is under metal1's minimum area
        ::draw::rect metal1 [expr {$cx - 0.145}] [expr {$yw + 0.37}] [expr {$cx + 0.145}] [expr {$yw + 0.75}]
        ::draw::vw metal1 [expr {$cx + $sgn * 2.0}] $yw [expr {$top - 0.3}] 0.5
        ::draw::vw metal1 $cx [expr {$yw - 0.6}] $ye 0.29
        ::draw::via 1 $cx $ye
    }
    ::draw::hw metal2 $ye [expr {$x0 - 7.0}] [expr {$width - 0.5}] 0.4
    ::draw::pin jolmix_buf enb metal2 [expr {$width - 0.5}] $ye

    set ::size(jolmix_buf) [list [::draw::q $width] [::draw::q $top]]
    select top cell
}

::buf::draw
