# switching quad with its pair sources, C_f, LO caps and gate bias

source [file join [file dirname [info script]] draw.tcl]

# sizes
set sw_w 80          ;# switch total width (um)
set sw_l 0.15
set sw_nf 8          ;# switch total fingers
set sw_pieces 2      ;# parallel pieces a switch (even: common centroid)
set ms_w 30          ;# I_pair source total width
set ms_l 0.25
set ms_nf 3
set cf_unit 17.2     ;# C_f MIM unit side (um)
set cf_count 2       ;# C_f units in parallel
set lo_unit 22.6     ;# LO cap unit side
set lo_count 2
set rg_l 30          ;# gate bias resistor segment length (res_high_po 0.35)
set rg_seg 3         ;# segments in series a gate (odd: the last ends on vlo at the top)
set s_metal 0.7      ;# share of an sa/sb stripe under metal1, from its via end

namespace eval quad { namespace import ::draw::* }

# finger pitch of a pfet from a trial cell: width = nf pitch + 0.65
proc quad::pitch {l wf nf} {
    set b [place quad_trial sky130_fd_pr__pfet_01v8 0 0 w $wf l $l nf $nf guard 0]
    select cell quad_trial
    delete
    select clear
    return [expr {([lindex $b 2] - [lindex $b 0] - 0.65) / $nf}]
}

# tap ring of width 0.6 on the rectangle's edge (outer box x0 y0 x1 y1); sides drawn, sides with metal1
proc quad::ring {diff cont x0 y0 x1 y1 metalsides {drawn {s n w e}}} {
    set t 0.6
    set sides [list \
        s [list $x0 $y0 $x1 [expr {$y0+$t}]] n [list $x0 [expr {$y1-$t}] $x1 $y1] \
        w [list $x0 $y0 [expr {$x0+$t}] $y1] e [list [expr {$x1-$t}] $y0 $x1 $y1]]
    foreach {side r} $sides {
        if {[lsearch $drawn $side] < 0} continue
        lassign $r a b c d
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        if {$side eq "s" || $side eq "n"} {
            set m [expr {($b+$d)/2.0}]
            rect $cont [expr {$a+0.2}] [expr {$m-0.085}] [expr {$c-0.2}] [expr {$m+0.085}]
        } else {
            set m [expr {($a+$c)/2.0}]
            rect $cont [expr {$m-0.085}] [expr {$b+0.75}] [expr {$m+0.085}] [expr {$d-0.75}]
        }
        if {[lsearch $metalsides $side] >= 0} {
            rect metal1 $a $b $c $d
            if {$side eq "s" || $side eq "n"} {
                rect mcon [expr {$a+0.4}] [expr {$m-0.085}] [expr {$c-0.4}] [expr {$m+0.085}]
            } else {
                rect mcon [expr {$m-0.085}] [expr {$b+0.75}] [expr {$m+0.085}] [expr {$d-0.75}]
            }
        }
    }
}

# contacted metal1 on a diffusion stripe from y0 to y1
proc quad::m1stripe {x y0 y1} {
    rect metal1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $y1
    rect mcon [expr {$x-0.085}] [expr {$y0+0.06}] [expr {$x+0.085}] [expr {$y1-0.06}]
}

proc quad::draw {} {
    upvar #0 ::draw::ox ox ::draw::oy oy
    set savesnap [snap]
    set saveunits [lindex [units] 0]
    snap internal
    units internal
    load jolmix_quad
    box values 0 0 0 0
    set ox 0.0
    set oy 0.0

    # device shapes
    set nfp [expr {$::sw_nf / $::sw_pieces}]
    set swf [expr {double($::sw_w) / $::sw_nf}]
    set mwf [expr {double($::ms_w) / $::ms_nf}]
    set sp [pitch $::sw_l $swf $nfp]
    set mp [pitch $::ms_l $mwf $::ms_nf]
    set sww [expr {$nfp * $sp + 0.65}]
    set msw [expr {$::ms_nf * $mp + 0.65}]
    set h [expr {max($swf, $mwf) / 2.0}]

    # switch order along the row: A1 B2 A2 B1, mirrored for each next group
    set base {A1 B2 A2 B1}
    set order {}
    for {set k 0} {$k < $::sw_pieces} {incr k} {
        if {$k % 2} { set order [concat $order [lreverse $base]] } else { set order [concat $order $base] }
    }
    set npc [llength $order]
    set gap 0.8
    set roww [expr {2*$msw + $npc*$sww + ($npc+3)*$gap}]
    set ringx [expr {$roww/2.0 + 0.25 + 0.8 + 0.6}]

    # cap shapes (generator: unit plate side + 1.86 wide, side + 0.4 tall, units 1.2 apart, 0.6 more at each end)
    set cfw [expr {$::cf_unit + 1.86}]
    set cfh [expr {$::cf_count*($::cf_unit+0.4) + ($::cf_count-1)*1.2 + 1.2}]
    set low [expr {$::lo_unit + 1.86}]
    set loh [expr {$::lo_count*($::lo_unit+0.4) + ($::lo_count-1)*1.2 + 1.2}]

    # row plan: device boxes and the x of every metal2 riser up from the row
    set devs [list [list MSA ms left {} $msw]]
    set k 0
    foreach s $order {
        if {$k < $npc/2} { set side left } else { set side right }
        lappend devs [list X${s}_$k sw $side $s $sww]
        incr k
    }
    lappend devs [list MSB ms right {} $msw]
    set x [expr {-$roww/2.0 + $gap}]
    set risers {}
    set plan {}
    foreach d $devs {
        lassign $d name kind side sw wd
        lappend plan [concat $d $x]
        if {$side eq "left"} { lappend risers [expr {$x - 0.2}] } else { lappend risers [expr {$x + $wd + 0.2}] }
        if {$kind eq "sw"} { lappend risers [expr {$x + $wd/2.0}] }
        set x [expr {$x + $wd + $gap}]
    }

    # resistor block: each gate's rg_seg segments stand side by side, 1.2 apart, outward
    # from their tap, the first segment, which lands on the gate track clear of the risers
    if {$::rg_seg % 2 == 0} { error "jolmix_quad: rg_seg must be odd" }
    set rp 1.2
    set rpos {}
    set xs 0.6
    while {[llength $rpos] < 2} {
        set ok 1
        foreach r $risers { if {abs($r - $xs) < 0.55} { set ok 0 } }
        if {$ok} {
            lappend rpos $xs
            set xs [expr {$xs + $::rg_seg * $rp}]
        } else {
            set xs [expr {$xs + 0.05}]
        }
    }
    lassign $rpos r1 r2
    set rxs [list [expr {-$r2}] [expr {-$r1}] $r1 $r2]
    set rout [expr {$r2 + ($::rg_seg - 1) * $rp}]
    set rbx [expr {$rout + 0.175 + 1.0 + 0.6}]

    # x plan (centre 0); C_f sits under the row, cfg from the axis
    set cfg 2.5
    set ifx [expr {$rbx + 0.8}]
    while {1} {
        set ok 1
        foreach r $risers { if {abs(abs($r) - $ifx) < 0.6} { set ok 0 } }
        if {$ok} break
        set ifx [expr {$ifx + 0.05}]
    }
    set loin [expr {$ifx + 1.4}]
    set halfw [expr {max($loin + 2*$low + 1.5 + 1.0, $cfg + $cfh + 1.0, $ringx + 1.0)}]
    set ox $halfw

    # y plan: C_f, the sa/sb buses (lower, middle, upper), the row, the channel, the LO caps
    set cfb0 2.4
    set cft [expr {$cfb0 + $cfw}]
    set plt $cft
    set yl [expr {$cft + 0.75}]
    set ym [expr {$yl + 0.8}]
    set yu [expr {$ym + 0.8}]
    set rowb [expr {$yu + 0.5}]
    set yr [expr {$rowb + $h + 0.5}]
    set qt [expr {$yr + $h + 0.45 + 0.8 + 0.6}]
    set chb $qt
    set lb [expr {$qt + 7.6}]
    set lt [expr {$lb + $loh}]
    set top [expr {$lt + 3.6}]
    # channel tracks
    set trk(vcs) [expr {$chb + 1.6}]
    set i 0
    foreach n {gA1 gB2 gB1 gA2 ifp ifn} {
        incr i
        set trk($n) [expr {$chb + 1.6 + 0.8*$i}]
    }

    # n-well, tap ring at vdd on three sides; the open side faces the sa/sb buses
    rect nwell [expr {-$ringx-0.25}] $rowb [expr {$ringx+0.25}] [expr {$qt+0.25}]
    ring nsubdiff nsubdiffcont [expr {-$ringx}] [expr {$rowb + 0.25}] $ringx $qt {n w e} {n w e}

    # row of devices; stripes on sa/sb carry metal1 over most of their length from the
    # bottom, the outer stripes (IF, vdd) only a short piece at the top: less side coupling
    set stubs {}
    set sstubs {}
    set ysv [expr {$yr - $h + 0.4}]
    set yov [expr {$yr + $h - 0.4}]
    foreach d $plan {
        lassign $d name kind side sw wd x
        if {$kind eq "ms"} {
            set b [place $name sky130_fd_pr__pfet_01v8 $x $rowb \
                w $mwf l $::ms_l nf $::ms_nf guard 0 viasrc 0 viadrn 0]
            set nf $::ms_nf; set p $mp; set hw [expr {$mwf/2.0}]
        } else {
            set b [place $name sky130_fd_pr__pfet_01v8 $x $rowb \
                w $swf l $::sw_l nf $nfp guard 0 viasrc 0 viadrn 0]
            set nf $nfp; set p $sp; set hw [expr {$swf/2.0}]
        }
        lassign $b bx0 by0 bx1 by1
        if {abs($bx1 - $bx0 - $wd) > 0.01} { error "jolmix_quad: device $name is [expr {$bx1-$bx0}] um wide, planned $wd" }
        set cx [expr {($bx0+$bx1)/2.0}]
        # gate: top and bottom contact strips joined by a bar on one side
        set tsy [expr {$yr + $hw + 0.32}]
        set bsy [expr {$yr - $hw - 0.32}]
        if {$side eq "left"} {
            set barx0 [expr {$bx0 - 0.35}]; set barx1 [expr {$bx0 - 0.05}]
            set sx0 $barx0; set sx1 [expr {$bx1 - 0.21}]
        } else {
            set barx0 [expr {$bx1 + 0.05}]; set barx1 [expr {$bx1 + 0.35}]
            set sx0 [expr {$bx0 + 0.21}]; set sx1 $barx1
        }
        rect metal1 $sx0 [expr {$tsy-0.115}] $sx1 [expr {$tsy+0.115}]
        rect metal1 $sx0 [expr {$bsy-0.115}] $sx1 [expr {$bsy+0.115}]
        rect metal1 $barx0 [expr {$bsy-0.115}] $barx1 [expr {$tsy+0.115}]
        set gx [expr {($barx0+$barx1)/2.0}]
        via 1 $gx $tsy 0.16
        # nets of the stripes
        if {$kind eq "ms"} {
            set gnet vcs
            if {$name eq "MSA"} { set dn sa; set inner 1 } else { set dn sb; set inner 0 }
            set onet vdd
        } else {
            set gnet g$sw
            if {[string index $sw 0] eq "A"} { set dn sa } else { set dn sb }
            set inner 1
            if {[lsearch {A1 B1} $sw] >= 0} { set onet ifp } else { set onet ifn }
        }
        set s0 [expr {$cx - $nf*$p/2.0}]
        set sxl {}
        set oxl {}
        for {set i 0} {$i <= $nf} {incr i} {
            set xs [expr {$s0 + $i*$p}]
            if {$i % 2 == $inner} {
                m1stripe $xs [expr {$yr - $hw}] [expr {$yr - $hw + $::s_metal * 2.0 * $hw}]
                via 1 $xs $ysv 0.16
                lappend sxl $xs
            } else {
                m1stripe $xs [expr {$yr + $hw - 1.2}] [expr {$yr + $hw}]
                via 1 $xs $yov 0.16
                lappend oxl $xs
            }
        }
        set sxl [lsort -real $sxl]
        set oxl [lsort -real $oxl]
        rect metal2 [expr {[lindex $sxl 0]-0.16}] [expr {$ysv-0.16}] [expr {[lindex $sxl end]+0.16}] [expr {$ysv+0.16}]
        rect metal2 [expr {[lindex $oxl 0]-0.16}] [expr {$yov-0.16}] [expr {[lindex $oxl end]+0.16}] [expr {$yov+0.16}]
        lappend sstubs [list $dn [expr {([lindex $sxl 0] + [lindex $sxl end])/2.0}]]
        if {$kind eq "ms"} {
            # vdd: strap out to the ring side
            if {$name eq "MSA"} {
                rect metal2 [expr {-$ringx+0.1}] [expr {$yov-0.16}] [lindex $oxl 0] [expr {$yov+0.16}]
                via 1 [expr {-$ringx+0.3}] $yov 0.16
            } else {
                rect metal2 [lindex $oxl end] [expr {$yov-0.16}] [expr {$ringx-0.1}] [expr {$yov+0.16}]
                via 1 [expr {$ringx-0.3}] $yov 0.16
            }
        } else {
            lappend stubs [list $onet $cx $yov]
            lappend ifxs($onet) $cx
        }
        lappend stubs [list $gnet $gx $tsy]
    }

    # C_f: each a row of two units turned a quarter, bottom-plate strap on top facing the
    # row (the plate takes its straps there, clear of the MIM spacing); A left, B right
    foreach {name x0 flip} [list CFA [expr {-$cfg - $cfh}] 0 CFB $cfg 1] {
        place $name sky130_fd_pr__cap_mim_m3_1 0 0 w $::cf_unit l $::cf_unit nx 1 ny $::cf_count
        select cell $name
        clockwise 270
        if {$flip} { sideways }
        move to [q [expr {$x0 + $ox}]]um [q [expr {$cfb0 + $oy}]]um
        select clear
    }

    # sa/sb: stubs down from the row; a stub over its own C_f drops into the plate, the
    # others land on the upper bus, which crosses the axis to the other C_f
    set xj [expr {$cfg + 1.3}]
    foreach s $sstubs {
        lassign $s n x
        if {($n eq "sa") == ($x < 0)} {
            rect metal2 [expr {$x-0.15}] $yl [expr {$x+0.15}] $ysv
            via 2 $x $yl
            rect metal3 [expr {$x-0.2}] [expr {$plt-0.2}] [expr {$x+0.2}] $yl
        } else {
            rect metal2 [expr {$x-0.15}] $yu [expr {$x+0.15}] $ysv
            via 2 $x $yu
            lappend far($n) $x
        }
    }
    # sa: upper bus on the right, down to the middle level on metal2, left to C_f A
    set e [lindex [lsort -real $far(sa)] end]
    rect metal3 0.4 [expr {$yu-0.2}] [expr {$e+0.2}] [expr {$yu+0.2}]
    via 2 0.6 $yu
    rect metal2 0.45 $ym 0.75 $yu
    rect metal2 [expr {-$xj}] [expr {$ym-0.15}] 0.75 [expr {$ym+0.15}]
    via 2 [expr {-$xj}] $ym
    rect metal3 [expr {-$xj-0.2}] [expr {$plt-0.2}] [expr {-$xj+0.2}] $ym
    # sb: upper bus on the left, down to the lower level on metal3, right to C_f B
    set e [lindex [lsort -real $far(sb)] 0]
    rect metal3 [expr {$e-0.2}] [expr {$yu-0.2}] -0.4 [expr {$yu+0.2}]
    rect metal3 -0.8 [expr {$yl-0.2}] -0.4 [expr {$yu+0.2}]
    rect metal3 -0.8 [expr {$yl-0.2}] [expr {$xj+0.2}] [expr {$yl+0.2}]
    rect metal3 [expr {$xj-0.2}] [expr {$plt-0.2}] [expr {$xj+0.2}] $yl

    # fp/fn: a top-plate tab down to the bottom edge
    foreach {net sgn} {fp -1 fn 1} {
        set sx [expr {$sgn * ($cfg + 1.6)}]
        rect metal4 [expr {$sx-0.5}] 0.2 [expr {$sx+0.5}] [expr {$cfb0 + 0.9}]
        via 3 $sx 0.5
        set pins($net) [list $sx 0.5 metal3 [expr {$sx-0.5}] 0 [expr {$sx+0.5}] 1.0]
    }

    # LO caps: lop feeds gA1 (outer) and gB2 (inner) on the left; lon gA2, gB1 on the right
    set capx(gB2) [expr {-$loin - $low}]
    set capx(gA1) [expr {-$loin - 2*$low - 1.5}]
    set capx(gB1) [expr {$loin}]
    set capx(gA2) [expr {$loin + $low + 1.5}]
    foreach g {gA1 gB2 gB1 gA2} {
        place CL$g sky130_fd_pr__cap_mim_m3_1 $capx($g) $lb w $::lo_unit l $::lo_unit nx 1 ny $::lo_count
        if {$g eq "gB1" || $g eq "gA2"} {
            select cell CL$g
            sideways
            select clear
            set strap($g) [expr {$capx($g) + $low/2.0 + 0.73}]
        } else {
            set strap($g) [expr {$capx($g) + $low/2.0 - 0.73}]
        }
    }
    # bottom plates joined, and out to the side pins
    set m3b [expr {$lb + 0.6}]
    set m3t [expr {$lt - 0.6}]
    rect metal3 [expr {$capx(gA1) + $low - 0.1}] $m3b [expr {$capx(gB2) + 0.1}] $m3t
    rect metal3 [expr {$capx(gB1) + $low - 0.1}] $m3b [expr {$capx(gA2) + 0.1}] $m3t
    set ly [expr {$lb + 0.6 + $::lo_unit/2.0}]
    rect metal3 [expr {-$halfw}] [expr {$ly-0.6}] [expr {$capx(gA1)+0.1}] [expr {$ly+0.6}]
    rect metal3 [expr {$capx(gA2)+$low-0.1}] [expr {$ly-0.6}] $halfw [expr {$ly+0.6}]
    set pins(lop) [list [expr {-$halfw+0.6}] $ly metal3 [expr {-$halfw}] [expr {$ly-0.6}] [expr {-$halfw+1.2}] [expr {$ly+0.6}]]
    set pins(lon) [list [expr {$halfw-0.6}] $ly metal3 [expr {$halfw-1.2}] [expr {$ly-0.6}] $halfw [expr {$ly+0.6}]]

    # gate bias resistors with their substrate ring (vss)
    set rb0 [expr {$lb + 0.2}]
    set rlast {}
    foreach g {gA1 gB2 gB1 gA2} rx $rxs {
        set sgn [expr {$rx < 0 ? -1 : 1}]
        set xk {}
        for {set k 0} {$k < $::rg_seg} {incr k} {
            set x [expr {$rx + $sgn * $k * $rp}]
            set rr [place RG${g}_$k sky130_fd_pr__res_high_po_0p35 [expr {$x - 0.175}] [expr {$rb0 + 1.6}] w 0.35 l $::rg_l guard 0]
            lassign $rr rx0 ry0 rx1 ry1
            set rtop $ry1
            lappend xk $x
        }
        # tap: bottom terminal down to its gate track
        rect metal1 [expr {$rx-0.125}] $trk($g) [expr {$rx+0.125}] [expr {$ry0+0.5}]
        via 1 $rx $trk($g) 0.16
        via 2 $rx $trk($g)
        # neighbours joined in metal1, at the top after the tap, then at the bottom, in turn
        for {set k 0} {$k < $::rg_seg - 1} {incr k} {
            set xa [lindex $xk $k]
            set xb [lindex $xk [expr {$k + 1}]]
            if {$k % 2 == 0} {
                rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$rtop - 0.5}] [expr {max($xa, $xb) + 0.125}] [expr {$rtop - 0.03}]
            } else {
                rect metal1 [expr {min($xa, $xb) - 0.125}] [expr {$ry0 + 0.03}] [expr {max($xa, $xb) + 0.125}] [expr {$ry0 + 0.5}]
            }
        }
        lappend rlast [lindex $xk end]
    }
    set rtt [expr {$rtop + 1.0 + 0.6}]
    ring psubdiff psubdiffcont [expr {-$rbx}] $rb0 $rbx $rtt {w e n}
    # vlo: a metal2 strap over the top terminals, down to each last segment
    rect metal2 [expr {-$rout - 0.16}] [expr {$rtop - 0.43}] [expr {$rout + 0.16}] [expr {$rtop - 0.11}]
    foreach x $rlast { via 1 $x [expr {$rtop - 0.27}] 0.16 }

    # channel: gate tracks (full row, out to their caps), vcs, ifp/ifn
    set rowl [expr {-$roww/2.0 - 0.3}]
    set rowr [expr {$roww/2.0 + 0.3}]
    foreach g {gA1 gB2 gB1 gA2} {
        set y $trk($g)
        set a [expr {min($rowl, $strap($g))}]
        set b [expr {max($rowr, $strap($g))}]
        rect metal3 [expr {$a-0.3}] [expr {$y-0.2}] [expr {$b+0.3}] [expr {$y+0.2}]
        via 3 $strap($g) $y
        rect metal4 [expr {$strap($g)-0.26}] $y [expr {$strap($g)+0.26}] [expr {$lb + 0.3}]
    }
    rect metal3 $rowl [expr {$trk(vcs)-0.2}] $halfw [expr {$trk(vcs)+0.2}]
    set pins(vcs) [list [expr {$halfw-0.6}] $trk(vcs) metal3 [expr {$halfw-1.2}] [expr {$trk(vcs)-0.6}] $halfw [expr {$trk(vcs)+0.6}]]
    rect metal3 [expr {$halfw-1.2}] [expr {$trk(vcs)-0.6}] $halfw [expr {$trk(vcs)+0.6}]
    foreach n {ifp ifn} sgn {-1 1} {
        set y $trk($n)
        set xv [expr {$sgn*$ifx}]
        set xsl [lsort -real [concat $ifxs($n) $xv]]
        rect metal3 [expr {[lindex $xsl 0]-0.3}] [expr {$y-0.2}] [expr {[lindex $xsl end]+0.3}] [expr {$y+0.2}]
        via 2 $xv $y
        rect metal2 [expr {$xv-0.2}] $y [expr {$xv+0.2}] $top
        rect metal2 [expr {$xv-0.6}] [expr {$top-1.2}] [expr {$xv+0.6}] $top
        set pins($n) [list $xv [expr {$top-0.6}] metal2 [expr {$xv-0.6}] [expr {$top-1.2}] [expr {$xv+0.6}] $top]
    }
    # stubs from the row up to the tracks
    foreach s $stubs {
        lassign $s n x y0
        rect metal2 [expr {$x-0.16}] $y0 [expr {$x+0.16}] $trk($n)
        via 2 $x $trk($n)
    }

    # vdd: ring top side out to the right edge
    rect metal1 [expr {$ringx-0.6}] [expr {$qt-0.6}] $halfw [expr {$qt+0.4}]
    via 1 [expr {$halfw-0.6}] [expr {$qt-0.1}] 0.16
    set pins(vdd) [list [expr {$halfw-0.6}] [expr {$qt-0.1}] metal2 [expr {$halfw-1.2}] [expr {$qt-0.7}] $halfw [expr {$qt+0.5}]]

    # vlo up to the top channel, then to the left edge on metal3
    set vly [expr {$lt + 2.0}]
    rect metal2 -0.8 [expr {$rtop - 0.27}] -0.4 $vly
    via 2 -0.6 $vly
    rect metal3 [expr {-$halfw}] [expr {$vly-0.3}] -0.4 [expr {$vly+0.3}]
    set pins(vlo) [list [expr {-$halfw+0.6}] $vly metal3 [expr {-$halfw}] [expr {$vly-0.6}] [expr {-$halfw+1.2}] [expr {$vly+0.6}]]
    # vss: ring top side up to the top channel, then to the right edge
    rect metal1 0.4 [expr {$rtt - 0.6}] 1.0 [expr {$vly+0.3}]
    rect metal1 0.4 [expr {$vly-0.3}] $halfw [expr {$vly+0.3}]
    via 1 [expr {$halfw-0.6}] $vly 0.16
    set pins(vss) [list [expr {$halfw-0.6}] $vly metal2 [expr {$halfw-1.2}] [expr {$vly-0.6}] $halfw [expr {$vly+0.6}]]

    # pins
    foreach n {fp fn lop lon ifp ifn vcs vlo vdd vss} {
        lassign $pins($n) px py layer x0 y0 x1 y1
        rect $layer $x0 $y0 $x1 $y1
        box [q [expr {$x0+$ox}]]um [q [expr {$y0+$oy}]]um [q [expr {$x1+$ox}]]um [q [expr {$y1+$oy}]]um
        label $n FreeSans 0.5 0 0 0 c $layer
        port make
        set lname [string map {metal m} $layer]
        set ::pin(jolmix_quad,$n) [list [format %.3f [expr {$px+$ox}]] [format %.3f [expr {$py+$oy}]] $lname]
    }
    set ::quad::size [list [format %.3f [expr {2*$halfw}]] [format %.3f $top]]
    select clear
    snap $savesnap
    units $saveunits
}

quad::draw
