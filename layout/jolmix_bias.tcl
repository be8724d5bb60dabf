# bias: rows of devices between channels of metal2 tracks, one track a net in each half channel

source [file join [file dirname [info script]] draw.tcl]

namespace eval ::bias {
    # track pitch and width; trunk pitch
    variable tp 0.8
    variable tw 0.4
    # signal trunks on metal3, left of the devices, in this order from the left edge; the start-up
    # leg's gate line sx last, by its devices at the rows' left ends: XMSN discharges it with nA
    variable left {vcm vbt vbc vcs vlo vref vbp enb pc ng pcc a rs nc cm ct sv sr sx}
    # pins on the left edge, bottom to top
    variable pins {vcm vbt vbc vcs vlo vref vbp enb}
    variable x0 [expr {2.0 + 0.8 * [llength $left] + 1.5}]
}

# a channel: tracks of the row below (lower half), then of the row above (upper half)
proc ::bias::channel {name lower upper} {
    variable tp
    set y [expr {$::bias::y + 0.8}]
    foreach half {lo up} nets [list $lower $upper] {
        foreach net $nets {
            set ::bias::ty($name,$half,$net) $y
            set y [expr {$y + $tp}]
        }
        set y [expr {$y + 0.4}]
    }
    set ::bias::y [expr {$y - $tp + 0.4}]
    # risers from the row below, drawn now that their tracks have a height
    foreach r $::bias::rise {
        lassign $r chan net x yfrom layer
        if {$chan ne $name} continue
        set yt $::bias::ty($name,lo,$net)
        if {$layer eq "metal1"} {
            ::draw::vw metal1 $x $yfrom $yt 0.3
            tap $name lo $net $x
        } else {
            ::draw::vw metal4 $x $yfrom $yt 0.6
            ::draw::stack 2 4 $x $yt
            lappend ::bias::taps($name,lo,$net) $x
        }
    }
}

# a via on a track, remembered for the track's extent
proc ::bias::tap {chan half net x} {
    if {![info exists ::bias::ty($chan,$half,$net)]} { error "jolmix_bias: no track for $net in $chan $half" }
    set y $::bias::ty($chan,$half,$net)
    ::draw::via 1 $x $y
    lappend ::bias::taps($chan,$half,$net) $x
    return $y
}

# a MOS in the row, 0.3 um from the last ring (the wells merge): stripes alternate nets a and b, gate g;
# stripes drop to the channel below, the gate rises to the channel above
proc ::bias::mos {inst gen wf l nf a b g {jog 0.0}} {
    variable row
    lassign $row below above ybot
    set nmos [string match *nfet* $gen]
    set p [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}]
    set rw [expr {($nf - 1) * $p + $l + 0.29 + 1.31}]
    set rh [expr {($nmos ? 1.43 : 1.48) + $wf}]
    set cx [expr {$::bias::x + $rw / 2.0}]
    lassign [::draw::dev $inst $gen $cx [expr {$ybot + $rh / 2.0}] w $wf l $l nf $nf guard 1 topc 1 botc 0] bx0 by0 bx1 by1
    if {abs($bx1 - $bx0 - 0.36 - $rw) > 0.01 || abs($by1 - $by0 - 0.36 - $rh) > 0.01} {
        error "jolmix_bias: $inst is [expr {$bx1 - $bx0 - 0.36}] x [expr {$by1 - $by0 - 0.36}] um, planned $rw x $rh"
    }
    set ::bias::x [expr {$::bias::x + $rw + 0.3}]
    set ::bias::top [expr {max($::bias::top, $ybot + $rh)}]
    # geometry from the placed box, which sits on the 5 nm grid
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set padtop [expr {$by1 - 0.18 - 0.48}]
    set difftop [expr {$padtop - ($nmos ? 0.39 : 0.435)}]
    set diffbot [expr {$difftop - $wf}]
    # the source on the body net joins the ring in local interconnect
    set x0 [expr {$cx - $nf * $p / 2.0}]
    if {$a eq ($nmos ? "vss" : "vdd")} {
        set ym [expr {($difftop + $diffbot) / 2.0}]
        ::draw::rect locali [expr {$cx - $rw / 2.0}] [expr {$ym - 0.15}] $x0 [expr {$ym + 0.15}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $p}]
        set net [expr {$i % 2 ? $b : $a}]
        set dx [expr {$i == 0 ? -$jog : ($i == $nf ? $jog : 0.0)}]
        set yt $::bias::ty($below,up,$net)
        if {$dx != 0.0} {
            set yj [expr {$ybot + 0.2}]
            ::draw::vw metal1 $xs [expr {$diffbot + 0.2}] $yj 0.26
            ::draw::hw metal1 $yj $xs [expr {$xs + $dx}] 0.26
        } else {
            set yj [expr {$diffbot + 0.2}]
        }
        ::draw::vw metal1 [expr {$xs + $dx}] $yj $yt 0.26
        tap $below up $net [expr {$xs + $dx}]
    }
    # gate pads joined, one riser from the middle
    set hp [expr {max($l / 2.0 - 0.02, 0.145)}]
    ::draw::rect metal1 [expr {$x0 + $p / 2.0 - $hp}] [expr {$padtop - 0.23}] [expr {$x0 + ($nf - 0.5) * $p + $hp}] $padtop
    lappend ::bias::rise [list $above $g $cx [expr {$padtop - 0.05}] metal1]
}

# a res_high_po_0p69 of nx segments in series, joined in metal1 at alternate ends: nb at the
# first segment's bottom, nt at the last one's bottom (nx even) or top (nx odd)
proc ::bias::res {inst l nx nb nt} {
    variable row
    lassign $row below above ybot
    set rw [expr {($nx - 1) * 1.17 + 1.99}]
    set rh [expr {$l + 5.46}]
    set cx [expr {$::bias::x + $rw / 2.0}]
    lassign [::draw::dev $inst sky130_fd_pr__res_high_po_0p69 $cx [expr {$ybot + $rh / 2.0}] \
        l $l nx $nx guard 1] bx0 by0 bx1 by1
    if {abs($bx1 - $bx0 - 0.36 - $rw) > 0.01} { error "jolmix_bias: $inst is [expr {$bx1 - $bx0 - 0.36}] um wide, planned $rw" }
    set ::bias::x [expr {$::bias::x + $rw + 0.3}]
    set rb [expr {$by0 + 0.18}]
    set rt [expr {$by1 - 0.18}]
    set ::bias::top [expr {max($::bias::top, $rt)}]
    set xa [expr {$bx0 + 0.18 + 0.995}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set y [expr {$k % 2 ? $rb + 1.7 : $rt - 1.7}]
        ::draw::hw metal1 $y [expr {$xa + $k * 1.17}] [expr {$xa + ($k + 1) * 1.17}] 0.4
    }
    ::draw::vw metal1 $xa [expr {$rb + 1.2}] $::bias::ty($below,up,$nb) 0.3
    tap $below up $nb $xa
    set xz [expr {$xa + ($nx - 1) * 1.17}]
    if {$nx % 2} {
        lappend ::bias::rise [list $above $nt $xz [expr {$rt - 1.2}] metal1]
    } else {
        ::draw::vw metal1 $xz [expr {$rb + 1.2}] $::bias::ty($below,up,$nt) 0.3
        tap $below up $nt $xz
    }
}

# a MIM cap: bottom plate (metal3) down to the channel below, top plate (metal4) up to the one above
proc ::bias::cap {inst w top bottom} {
    variable row
    lassign $row below above ybot
    set cw [expr {$w + 1.86}]
    set cx [expr {$::bias::x + $cw / 2.0}]
    lassign [::draw::dev $inst sky130_fd_pr__cap_mim_m3_1 $cx [expr {$ybot + ($w + 0.4) / 2.0}] w $w l $w] bx0 by0 bx1 by1
    set ::bias::x [expr {$::bias::x + $cw + 2.0}]
    # the top plate's via stack keeps 1.34 um from the cap
    set ::bias::top [expr {max($::bias::top, $by1 + 1.0)}]
    set xb [expr {$bx1 - 0.73}]
    set yb $::bias::ty($below,up,$bottom)
    ::draw::vw metal3 $xb $by0 $yb 0.6
    ::draw::via 2 $xb $yb
    lappend ::bias::taps($below,up,$bottom) $xb
    set xt [expr {$bx0 + 0.2 + $w / 2.0}]
    lappend ::bias::rise [list $above $top $xt [expr {$by1 - 1.0}] metal4]
}

proc ::bias::row {below above} {
    set ::bias::row [list $below $above $::bias::y]
    set ::bias::x $::bias::x0
    set ::bias::top $::bias::y
}
proc ::bias::end {} {
    set ::bias::y $::bias::top
    set ::bias::xmax [expr {max($::bias::xmax, $::bias::x)}]
}

proc ::bias::draw {} {
    variable tp
    ::draw::cell jolmix_bias
    set ::bias::y 0.0
    set ::bias::xmax 0.0
    set ::bias::rise {}

    # beta multiplier pair: 1:4 common centroid in units of two 10 um fingers, dummies at the ends
    ::bias::channel c0 {} {rs pc vss ng pcc sx}
    ::bias::row c0 c1
    set n sky130_fd_pr__nfet_01v8
    # the start-up leg's pull-down of sx, gate on ng
    ::bias::mos msn $n 0.42 1 1 vss sx ng
    ::bias::mos dn1 $n 10 1 2 vss vss vss
    ::bias::mos mn2a $n 10 1 2 rs pc ng
    ::bias::mos mn2b $n 10 1 2 rs pc ng
    ::bias::mos mn1 $n 10 1 2 vss ng ng
    ::bias::mos mn2c $n 10 1 2 rs pc ng
    ::bias::mos mn2d $n 10 1 2 rs pc ng
    ::bias::mos dn2 $n 10 1 2 vss vss vss
    # the ptat share
    ::bias::mos mn3 $n 7.65 1 1 vss pcc ng
    ::bias::end

    # nmos legs and off switches
    ::bias::channel c1 {vss ng} {pc su vref pcc vss vbp vbt vlo nc cm enb ng a}
    ::bias::row c1 c2
    # the start-up leg's nmos and its off switch, gates on sx and en
    ::bias::mos msu $n 0.42 1 1 su pc sx
    ::bias::mos msg $n 0.42 0.15 1 ng su en 0.5
    ::bias::mos mc2 $n 5 0.5 1 vref pcc a
    ::bias::mos mnp $n 2 0.5 1 vss vbp vbt
    ::bias::mos mnt $n 2 0.5 1 vss vbt vbt
    ::bias::mos mnlo $n 2 0.5 1 vss vlo vbt
    ::bias::mos mobt $n 0.42 0.5 1 vss vbt enb
    ::bias::mos mnc $n 1 0.5 1 vss nc nc
    ::bias::mos mncm $n 0.42 0.15 1 vss cm cm 0.5
    ::bias::mos menn $n 0.42 0.15 1 vss enb en 0.5
    ::bias::mos mong $n 0.42 0.5 1 vss ng enb
    ::bias::mos moa $n 0.42 0.5 1 vss a enb
    ::bias::mos molo $n 0.42 0.15 1 vss vlo enb 0.5
    # lvt in a ring of its own
    set ::bias::x [expr {$::bias::x + 2.0}]
    ::bias::mos mc1 sky130_fd_pr__nfet_01v8_lvt 5 0.5 2 vss a vref
    ::bias::end

    # resistors, every one res_high_po_0p69; long ones in segments of the schematic's length
    ::bias::channel c2 {sx a vbt enb nc cm en vref} {rs vref vss vbc nc sv ct vcm}
    ::bias::row c2 c3
    set ::bias::rowres $::bias::y
    ::bias::res rs 10.1 1 rs vss
    ::bias::res rc2 28.84 6 vref vss
    ::bias::res rc 30.43 2 vbc nc
    ::bias::res rlo 32.34 1 sv sr
    ::bias::res ra 33.22 2 ct vcm
    ::bias::res rb 25.6 1 vcm cm
    ::bias::end

    # pmos legs, start-up and off switches
    ::bias::channel c3 {vss sr cm} {sx vdd pc a ct vbp sv sr vlo enb pcc vcs}
    ::bias::row c3 c4
    set p sky130_fd_pr__pfet_01v8
    ::bias::mos msp $p 0.42 1 1 vdd sx vcm
    ::bias::mos msk $p 0.42 2 1 vdd pc vcm
    ::bias::mos mpa $p 4 1 1 vdd a pc
    # L=0.15 pairs as two single fingers: two fingers of the generator contact a gate below
    ::bias::mos mpcma $p 5 0.15 1 vdd ct pc 0.5
    ::bias::mos mpcmb $p 5 0.15 1 vdd ct pc 0.5
    ::bias::mos mpp $p 5 0.5 2 vdd vbp vbp
    ::bias::mos mloe $p 10 0.35 4 vdd sv enb
    ::bias::mos mploa $p 5.335 0.15 1 sr vlo vlo 0.5
    ::bias::mos mplob $p 5.335 0.15 1 sr vlo vlo 0.5
    ::bias::mos menp $p 1 0.15 1 vdd enb en 0.5
    ::bias::mos mopc $p 0.42 0.5 1 vdd pc en
    ::bias::mos mopcc $p 0.42 0.5 1 vdd pcc en
    ::bias::mos mobp $p 0.42 0.5 1 vdd vbp en
    ::bias::mos mocs $p 0.42 0.5 1 vdd vcs en
    ::bias::end

    # pmos mirror A B B A with dummies; the copies of pcc side by side in one lvt well
    ::bias::channel c4 {vcm enb pc vbp vlo en} {vdd pc ng pcc vbt vbc vcm sx}
    ::bias::row c4 c5
    # sx's pull-up while off, by the trunk
    ::bias::mos msd $p 0.42 0.5 1 vdd sx en
    ::bias::mos dp1 $p 5 1 1 vdd vdd vdd
    ::bias::mos mp3a $p 5 1 1 vdd pc pc
    ::bias::mos mp4a $p 5 1 1 vdd ng pc
    ::bias::mos mp4b $p 5 1 1 vdd ng pc
    ::bias::mos mp3b $p 5 1 1 vdd pc pc
    ::bias::mos dp2 $p 5 1 1 vdd vdd vdd
    set ::bias::x [expr {$::bias::x + 2.0}]
    set pl sky130_fd_pr__pfet_01v8_lvt
    ::bias::mos mpcc $pl 5 1 1 vdd pcc pcc
    ::bias::mos mpt $pl 5 1 2 vdd vbt pcc
    ::bias::mos mpc $pl 5 1 1 vdd vbc pcc
    ::bias::mos mpci $pl 9.5 1 1 vdd vcm pcc
    ::bias::end

    # decoupling and the ctat cell's cap
    ::bias::channel c5 {vdd pc pcc en} {vdd vss}
    ::bias::row c5 c6
    ::bias::cap cpc 10 pc vdd
    ::bias::cap cng 10 ng vss
    ::bias::cap ca 4 a vss
    ::bias::end
    ::bias::channel c6 {pc ng a} {}
    set height [expr {$::bias::y + 1.0}]

    # extent of the devices, then the trunks: signals on the left, en and the supplies on the right
    set xr $::bias::xmax
    foreach k [array names ::bias::taps] { set xr [expr {max($xr, [tcl::mathfunc::max {*}$::bias::taps($k)])}] }
    set xen [expr {$xr + 1.5}]
    set xvss [expr {$xen + 2.0}]
    set xvdd [expr {$xvss + 2.8}]
    set width [expr {$xvdd + 1.0}]
    set i 0
    foreach net $::bias::left {
        set xt($net) [expr {2.0 + $i * $tp}]
        incr i
    }
    set xt(en) $xen
    set xt(vss) $xvss
    set xt(vdd) $xvdd
    set yp [expr {$::bias::rowres + 2.0}]
    foreach net $::bias::pins {
        set ypin($net) $yp
        set yp [expr {$yp + 4.0}]
    }
    set ypin(en) [expr {$::bias::rowres + 4.0}]
    foreach k [lsort [array names ::bias::taps]] {
        lassign [split $k ,] chan half net
        set y $::bias::ty($k)
        set xs $::bias::taps($k)
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        lappend tracks($net) $y
        if {[info exists xt($net)]} {
            set xa [expr {min($xa, $xt($net))}]
            set xb [expr {max($xb, $xt($net))}]
            ::draw::via 2 $xt($net) $y
        }
        ::draw::hw metal2 $y $xa $xb $::bias::tw
    }
    foreach net [array names tracks] {
        if {![info exists xt($net)]} {
            if {[llength $tracks($net)] > 1 || [info exists ypin($net)]} { error "jolmix_bias: $net needs a trunk" }
            continue
        }
        set ys $tracks($net)
        if {[info exists ypin($net)]} { lappend ys $ypin($net) }
        set w [expr {$net in {vdd vss} ? 2.0 : 0.4}]
        ::draw::vw metal3 $xt($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
    }
    # the supply trunks run the full height
    foreach net {vss vdd} { ::draw::vw metal3 $xt($net) 1.0 [expr {$height - 1.0}] 2.0 }

    # pins: signals on metal2 out to the left edge, en and vss out to the right, vdd on its trunk
    foreach net $::bias::pins {
        ::draw::hw metal2 $ypin($net) 0.5 $xt($net) 0.5
        ::draw::via 2 $xt($net) $ypin($net)
        ::draw::pin jolmix_bias $net metal2 0.5 $ypin($net)
    }
    ::draw::hw metal2 $ypin(en) $xt(en) [expr {$width - 0.5}] 0.5
    ::draw::via 2 $xt(en) $ypin(en)
    ::draw::pin jolmix_bias en metal2 [expr {$width - 0.5}] $ypin(en)
    set yss [expr {$::bias::rowres + 8.0}]
    ::draw::hw metal2 $yss $xt(vss) [expr {$width - 1.0}] 1.0
    foreach d {-0.5 0.0 0.5} { ::draw::via 2 [expr {$xt(vss) + $d}] $yss }
    ::draw::pin jolmix_bias vss metal2 [expr {$width - 1.0}] $yss 2.0
    ::draw::pin jolmix_bias vdd metal3 [expr {$width - 1.0}] [expr {$::bias::rowres + 12.0}] 2.0

    set ::size(jolmix_bias) [format "%.2f %.2f" $width $height]
}

::bias::draw
