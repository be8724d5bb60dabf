# the ip's top cell: core in the middle, buffer and trim dac above it, bias on its right;
# the chokes stay outside, on fp and fn

foreach part {draw jolmix_core jolmix_buf jolmix_trim jolmix_bias} {
    source [file join [file dirname [info script]] $part.tcl]
}

namespace eval ::ip {
    # channels beside and below the core
    variable left 18.0
    variable right 28.0
    variable bottom 14.0
    # columns out from the core's edges, the same on both sides: IF, then LO (below) and outputs (above)
    variable dif 3.0
    variable dlo 7.0
    # vlo's column left of the core
    variable dvlo 11.0
    # bias lines' columns right of the core, 2 um apart, in this order
    variable bcols {vcs vlo vref vbp enb vcm vbt vbc}
    # lines of the channel above the core, 2 um apart from its bottom
    variable tlines {vcs vref vbp enb vlo}
    # lines of the channel below the core, 2 um apart, over the vss bus
    variable blines {vcm vbt vbc}
    # supply straps right of the bias, metal4
    variable strap 4.0
}

proc ::ip::draw {} {
    variable left; variable right; variable bottom; variable dif; variable dlo
    variable dvlo; variable bcols; variable tlines; variable blines; variable strap
    namespace import ::draw::*
    cell jolmix_ip

    # core
    lassign $::size(jolmix_core) wc hc
    set xl $left
    set xr [expr {$left + $wc}]
    set xa [expr {$left + $wc / 2.0}]
    put jolmix_core xcore jolmix_ip $xl $bottom
    set yt [expr {$bottom + $hc}]

    # bias: its vcs pin level with the core's, so vcs runs straight across
    lassign [at jolmix_core vcs] x ycs
    lassign $::pin(jolmix_bias,vcs) x y
    lassign $::size(jolmix_bias) wbi hbi
    set xbi [expr {$xr + $right}]
    put jolmix_bias xbias jolmix_ip $xbi [expr {$ycs - $y}]

    # the channel above the core
    set i 1
    foreach net $tlines {
        set ty($net) [expr {$yt + 2.0 * $i}]
        incr i
    }
    set ytc [expr {$yt + 2.0 * $i}]

    # buffer above that channel, then the outputs' channel, then the trim dac, both on the axis
    lassign $::size(jolmix_buf) wb hb
    set yb [expr {$ytc + 1.0}]
    put jolmix_buf xbuf jolmix_ip [expr {$xa - $wb / 2.0}] $yb
    set yo [expr {$yb + $hb + 2.0}]
    lassign $::size(jolmix_trim) wd hd
    set yd [expr {$yo + 3.0}]
    put jolmix_trim xtrim jolmix_ip [expr {$xa - $wd / 2.0}] $yd
    set ytop [expr {$yd + $hd + 1.0}]

    # supply straps right of the bias, full height
    set xdd [expr {$xbi + $wbi + 2.0 + $strap / 2.0}]
    set xss [expr {$xdd + $strap + 2.0}]
    set xend [expr {$xss + $strap / 2.0 + 1.0}]
    vw metal4 $xdd 0.0 $ytop $strap
    vw metal4 $xss 0.0 $ytop $strap
    set hs [expr {$strap / 2.0}]
    pin jolmix_ip vdd metal4 $xdd [expr {$ytop - $hs}] $strap $strap
    pin jolmix_ip vss metal4 $xss [expr {$ytop - $hs}] $strap $strap

    # rf: straight down to the bottom edge
    foreach port {rfp rfn} {
        lassign [at jolmix_core $port] x y
        vw metal3 $x 0.0 $y 2.0
        pin jolmix_ip $port metal3 $x 1.0 2.0 2.0
    }

    # lo: out to the columns, down to the bottom edge
    foreach port {lop lon} s {-1 1} edge [list $xl $xr] {
        lassign [at jolmix_core $port] x y
        set c [expr {$edge + $s * $dlo}]
        hw metal3 $y $x $c 1.0
        via 3 $c $y
        vw metal4 $c 0.0 $y 1.0
        pin jolmix_ip $port metal4 $c 1.0 1.0 2.0
    }

    # fold nodes: pins on the core's tank straps, for the chokes outside
    foreach port {fp fn} {
        lassign [at jolmix_core $port] x y layer
        pin jolmix_ip $port $layer $x $y
    }

    # if: out to the columns, up to the buffer and the dac
    foreach port {ifp ifn} s {-1 1} edge [list $xl $xr] {
        set c [expr {$edge + $s * $dif}]
        lassign [at jolmix_core $port] x y
        lassign [at jolmix_trim $port] xt yt2
        hw metal3 $y $x $c 0.4
        via 3 $c $y
        vw metal4 $c $y $yt2 0.5
        foreach cell {jolmix_buf jolmix_trim} {
            lassign [at $cell $port] x2 y2 layer
            via 3 $c $y2
            hw metal3 $y2 $c $x2 0.4
            if {$layer ne "metal3"} { via 2 $x2 $y2 }
        }
    }

    # bias lines: a column each right of the core, fed from the bias's left edge on metal2
    set k 0
    foreach net $bcols {
        set col($net) [expr {$xr + $dvlo + 2.0 * $k}]
        incr k
        lassign [at jolmix_bias $net] x y
        set yp($net) $y
        hw metal2 $y $col($net) $x 0.4
        stack 2 4 $col($net) $y
    }

    # vcs: straight across from the core to its column
    lassign [at jolmix_core vcs] x y
    hw metal3 $y $x $col(vcs) 0.4

    # the channel above the core: each line across both IF columns, so both see the same crossings
    set xw [expr {$xl - $dvlo - 1.0}]
    foreach net $tlines {
        hw metal3 $ty($net) $xw $col($net) 0.4
        via 3 $col($net) $ty($net)
        if {$net ne "vcs"} { vw metal4 $col($net) $yp($net) $ty($net) 0.4 }
    }
    # the core's top pins: metal3 up out of the core (its metal4 lies close under them), then metal4
    lassign [at jolmix_core vcs_o] x y
    vw metal3 $x $y $ty(vcs) 0.4
    foreach net {vref vbp} {
        lassign [at jolmix_core $net] x y layer
        if {$layer eq "metal2"} { via 2 $x $y }
        set yv [expr {$yt + 1.0}]
        vw metal3 $x $y $yv 0.4
        via 3 $x $yv
        vw metal4 $x $yv $ty($net) 0.4
        via 3 $x $ty($net)
    }

    # vlo: down the left column to the core's pin
    lassign [at jolmix_core vlo] x y
    set c [expr {$xl - $dvlo}]
    via 3 $c $ty(vlo)
    vw metal4 $c $y $ty(vlo) 0.4
    via 3 $c $y
    hw metal3 $y $c $x 0.4

    # the buffer's vbp and enb: columns between the buffer and the ifn column
    foreach net {vbp enb} k {0 1} {
        lassign [at jolmix_buf $net] x y
        set c [expr {$x + 2.5 + 2.0 * $k}]
        via 3 $c $ty($net)
        vw metal4 $c $ty($net) $y 0.4
        stack 2 4 $c $y
        hw metal2 $y $x $c 0.4
    }

    # the channel below the core: vcm, vbt and vbc on metal2 over the vss bus, across both lo columns
    set xw [expr {$xl - $dlo - 1.5}]
    foreach net $blines k {0 1 2} {
        set y [expr {6.5 + 2.0 * $k}]
        hw metal2 $y $xw $col($net) 0.4
        stack 2 4 $col($net) $y
        vw metal4 $col($net) $y $yp($net) 0.4
        lassign [at jolmix_core $net] x yc layer
        if {$layer eq "metal2"} { via 2 $x $yc }
        vw metal3 $x $y $yc 0.4
        via 2 $x $y
    }

    # vss: a bus along the bottom edge into the core's bottom bus and the strap
    rect metal1 [expr {$xl - $dlo - 1.5}] 0.5 [expr {$xss + $hs}] 4.5
    foreach x [list [expr {$xl + 40.0}] [expr {$xl + 100.0}]] {
        vw metal1 $x 2.5 [expr {$bottom + 1.0}] 2.0
    }
    foreach y {1.5 3.5} {
        foreach dx {-1.0 1.0} { stack 1 4 [expr {$xss + $dx}] $y }
    }

    # supplies of the bias, the buffer and the dac: across to the straps
    lassign [at jolmix_bias vdd] x y
    hw metal3 $y $x $xdd 2.0
    foreach dy {-0.5 0.5} { via 3 $xdd [expr {$y + $dy}] }
    lassign [at jolmix_bias vss] x y
    hw metal2 $y $x $xss 1.0
    stack 2 4 $xss $y
    foreach net {vdd vss} xs [list $xdd $xss] {
        lassign [at jolmix_buf $net] x y
        hw metal3 $y $x $xs 2.0
        foreach dy {-0.5 0.5} { via 3 $xs [expr {$y + $dy}] }
    }
    # the dac's pins lie 1.2 um apart: vdd on metal3, vss on metal2, 0.8 um each for its 0.2 mA
    lassign [at jolmix_trim vdd] x y
    via 2 $x $y
    hw metal3 $y $x $xdd 0.8
    via 3 $xdd $y
    lassign [at jolmix_trim vss] x y
    hw metal2 $y $x $xss 0.8
    stack 2 4 $xss $y
    # the core's vdd, above the bias
    lassign [at jolmix_core vdd] x y
    via 1 $x $y
    hw metal2 $y $x $xdd 2.0
    foreach dy {-0.5 0.5} { stack 2 4 $xdd [expr {$y + $dy}] }

    # vcs's column: from the core and the bias up past the channel to the dac
    lassign [at jolmix_trim vcs] x y layer
    vw metal4 $col(vcs) $yp(vcs) $y 0.4
    via 3 $col(vcs) $y
    hw metal3 $y $x $col(vcs) 0.4
    if {$layer ne "metal3"} { via 2 $x $y }

    # en: the bias's pin out to the right edge
    lassign [at jolmix_bias en] x y
    hw metal2 $y $x $xend 0.4
    pin jolmix_ip en metal2 [expr {$xend - 0.5}] $y

    # outputs: up into their channel, out past the IF columns, up to the top edge
    foreach port {outp outn} s {-1 1} edge [list $xl $xr] {
        lassign [at jolmix_buf $port] x y
        set c [expr {$edge + $s * $dlo}]
        vw metal3 $x $y $yo 1.0
        hw metal3 $yo $x $c 1.0
        via 3 $c $yo
        vw metal4 $c $yo $ytop 1.0
        pin jolmix_ip $port metal4 $c [expr {$ytop - 1.0}] 1.0 2.0
    }

    # codes: from the dac's left edge to the ip's
    for {set k 0} {$k < 8} {incr k} {
        lassign [at jolmix_trim code$k] x y layer
        if {$layer ne "metal3"} { via 2 $x $y }
        hw metal3 $y 0.0 $x 0.4
        pin jolmix_ip code$k metal3 0.5 $y 1.0 0.4
    }

    # nets inside the ip named as the schematic names them
    foreach {net cell port} {vcm jolmix_core vcm vbt jolmix_core vbt vbc jolmix_core vbc vlo jolmix_core vlo
                             vref jolmix_core vref vbp jolmix_core vbp vcs jolmix_core vcs enb jolmix_buf enb
                             ifp jolmix_core ifp ifn jolmix_core ifn} {
        lassign [at $cell $port] x y layer
        box [q $x]um [q $y]um [q $x]um [q $y]um
        label $net c $layer
    }
    set ::size(jolmix_ip) [list [q $xend] [q $ytop]]
}

::ip::draw
