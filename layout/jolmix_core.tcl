# core floorplan: gm at the bottom, quad in the middle, load on top, on one vertical axis

namespace eval ::core {
    variable dir [file dirname [info script]]
}
source [file join $::core::dir draw.tcl]
source [file join $::core::dir jolmix_gm.tcl]
source [file join $::core::dir jolmix_quad.tcl]
source [file join $::core::dir jolmix_load.tcl]

namespace eval ::core {
    # axis of the core; the core spans 0 .. 2*x0
    variable x0 70.0
    # bottom vss bus and the block gaps
    variable bus 2.0
    variable gap_gm 3.0
    variable gap_quad 2.0
    variable gap_load 2.0
    # tank straps: metal3, wide enough for the 1 mA of each fold node
    variable wt 0.6
}

proc ::core::draw {} {
    variable x0; variable bus; variable gap_gm; variable gap_quad; variable gap_load
    variable wt
    namespace import ::draw::*
    cell jolmix_core

    # block axes from their mirrored pins
    lassign $::pin(jolmix_gm,rfp) a; lassign $::pin(jolmix_gm,rfn) b
    set axg [expr {($a + $b) / 2.0}]
    lassign $::pin(jolmix_quad,fp) a; lassign $::pin(jolmix_quad,fn) b
    set axq [expr {($a + $b) / 2.0}]
    lassign $::pin(jolmix_load,ifp) a; lassign $::pin(jolmix_load,ifn) b
    set axl [expr {($a + $b) / 2.0}]

    # blocks, bottom to top
    set yg [expr {$bus + $gap_gm - 2.0}]
    set bg [put jolmix_gm xgm jolmix_core [expr {$x0 - $axg}] $yg]
    set yq [expr {[lindex $bg 3] + $gap_quad}]
    set bq [put jolmix_quad xquad jolmix_core [expr {$x0 - $axq}] $yq]
    set yl [expr {[lindex $bq 3] + $gap_load}]
    set bl [put jolmix_load xload jolmix_core [expr {$x0 - $axl}] $yl]
    set xl 0.0
    set xr [expr {2.0 * $x0}]
    set ytop [lindex $bl 3]

    # fold nodes: gm drains up, across, into the C_f top-plate tabs, the same both sides
    set yj [expr {[lindex $bg 3] + $gap_quad / 2.0}]
    lassign [at jolmix_gm fp] gx gy
    lassign [at jolmix_quad fp] qx qy
    vw metal2 $gx $gy $yj $wt
    via 2 $gx $yj
    hw metal3 $yj $gx $qx $wt
    vw metal3 $qx $yj $qy $wt
    lassign [at jolmix_gm fn] gx gy
    lassign [at jolmix_quad fn] qx qy
    vw metal3 $gx $gy $yj $wt
    hw metal3 $yj $gx $qx $wt
    vw metal3 $qx $yj $qy $wt

    # IF nodes: quad to load, then out to the side edges for the buffer
    set yi [expr {[lindex $bq 3] + $gap_load / 2.0}]
    foreach port {ifp ifn} edge [list $xl $xr] {
        lassign [at jolmix_quad $port] qx qy
        lassign [at jolmix_load $port] lx ly
        vw metal2 $qx $qy $yi 0.4
        via 2 $qx $yi
        hw metal3 $yi $qx $lx 0.4
        via 2 $lx $yi
        vw metal2 $lx $yi $ly 0.4
        set ifend($port) $edge
    }

    # supplies: vss bus along the bottom, vss and vdd rails up the right side
    set xvss [expr {$xr - 4.5}]
    set xvdd [expr {$xr - 1.0}]
    rect metal1 [expr {$xl + 5.0}] 0 [expr {$xvss + 1.0}] $bus
    foreach port {vss} {
        lassign [at jolmix_gm vss] x y
        foreach xs [list $x [expr {2.0 * $x0 - $x}]] {
            vw metal2 $xs [expr {$bus / 2.0}] $y 0.8
            via 1 $xs [expr {$bus / 2.0}]
        }
    }
    lassign [at jolmix_load vss] lx ly
    vw metal1 $xvss 0 [expr {$ly + 0.5}] 2.0
    hw metal2 $ly $lx $xvss 1.0
    via 1 $xvss $ly
    lassign [at jolmix_quad vss] qx qy
    hw metal2 $qy $qx $xvss 1.0
    via 1 $xvss $qy
    lassign [at jolmix_quad vdd] qx qyd
    lassign [at jolmix_load vdd] lx lyd
    vw metal1 $xvdd [expr {$qyd - 0.5}] [expr {$lyd + 0.5}] 2.0
    hw metal2 $qyd $qx $xvdd 1.0
    via 1 $xvdd $qyd
    hw metal2 $lyd $lx $xvdd 1.0
    via 1 $xvdd $lyd

    # ports on the bottom edge: the gm's pins straight down
    foreach port {rfp rfn vcm vbt vbc} {
        lassign [at jolmix_gm $port] x y layer
        vw $layer $x 0.5 $y 1.0
        pin jolmix_core $port $layer $x 0.5
    }
    pin jolmix_core vss metal1 [expr {$x0 + 30.0}] 0.5

    # ports on the side edges
    foreach {port cell edge} [list lop jolmix_quad $xl vlo jolmix_quad $xl lon jolmix_quad $xr vcs jolmix_quad $xr] {
        lassign [at $cell $port] x y layer
        hw $layer $y $x $edge 1.0
        pin jolmix_core $port $layer [expr {$edge < $x0 ? $edge + 0.5 : $edge - 0.5}] $y
    }
    foreach port {ifp ifn} {
        lassign [at jolmix_quad $port] qx
        set e $ifend($port)
        hw metal3 $yi $qx $e 0.4
        pin jolmix_core $port metal3 [expr {$e < $x0 ? $e + 0.5 : $e - 0.5}] $yi
    }
    # fold-node pins stay on the tank straps: out to the edge they would add 5 fF a side
    foreach port {fp fn} {
        lassign [at jolmix_quad $port] qx
        pin jolmix_core $port metal3 $qx $yj
    }
    pin jolmix_core vdd metal1 [expr {$xr - 0.5}] [expr {$lyd - 3.0}]

    # ports on the top edge: the load's pins
    foreach port {vcs_o vref vbp} {
        lassign [at jolmix_load $port] x y layer
        pin jolmix_core $port $layer $x $y
    }
    set ::size(jolmix_core) [list [q $xr] [q $ytop]]
    select top cell
}

::core::draw
