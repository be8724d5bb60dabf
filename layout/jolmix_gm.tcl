# coordinates in um, lower-left of the block at 0,0, symmetric about x = 39.2

source [file join [file dirname [info script]] draw.tcl]

namespace eval ::jolmix_gm {
    variable x0 39.2
    variable ytop 49.0
    variable yp 44.0
    variable yc 31.2
    variable yt 19.2
    variable yr 23.7
    variable ycap 24.6
    variable xcap 26.5
}

proc ::jolmix_gm::draw {} {
    variable x0; variable ytop; variable yp; variable yc; variable yt
    variable yr; variable ycap; variable xcap

    namespace import ::draw::*
    cell jolmix_gm
    origin $x0 0.0

    # input caps: two 22.6 um units in a column, bottom plate (met3) on the rf pin;
    # the left one is mirrored so both bottom-plate straps face outwards
    dev cap_p sky130_fd_pr__cap_mim_m3_1 [expr {-$xcap}] $ycap w 22.6 l 22.6 nx 1 ny 2
    select cell cap_p
    sideways
    set b [box values]
    move to [q [expr {$x0 - $xcap - ([lindex $b 2] - [lindex $b 0]) / 2.0}]]um [q [lindex $b 1]]um
    select clear
    dev cap_n sky130_fd_pr__cap_mim_m3_1 $xcap $ycap w 22.6 l 22.6 nx 1 ny 2

    # gate bias resistors
    dev res_p sky130_fd_pr__res_high_po_0p69 -11.5 $yr l 30
    dev res_n sky130_fd_pr__res_high_po_0p69 11.5 $yr l 30

    # tail sink, gate on top; cascode, gate below and short strips, to keep vt small
    dev tail_sink sky130_fd_pr__nfet_01v8 0 $yt w 10 l 0.5 nf 20 guard 1 topc 1 botc 0
    dev tail_cascode sky130_fd_pr__nfet_01v8 0 $yc w 10 l 0.5 nf 20 guard 1 topc 0 botc 1 \
        viadrn 30 viasrc 30

    # pair: dummy A B B A dummy, two fingers a piece (A = XMP, B = XMN); the drain
    # (middle) strip has metal only at its centre, for less drain to source coupling
    set pieces {-4.5 dummy_l -2.7 pair_p1 -0.9 pair_n1 0.9 pair_n2 2.7 pair_p2 4.5 dummy_r}
    foreach {x name} $pieces {
        dev $name sky130_fd_pr__nfet_01v8 $x $yp w 4 l 0.15 nf 2 guard 0 topc 0 botc 1 \
            viasrc 30
    }

    # pair guard ring, tied to vss through the dummies
    tech unlock *
    box [q [expr {$x0 - 6.0}]]um [q [expr {$yp - 3.2}]]um \
        [q [expr {$x0 + 6.0}]]um [q [expr {$yp + 3.2}]]um
    # the kit's ring painter reads the box in internal units
    units internal
    sky130::guard_ring_draw psc psd
    units microns
    tech revert
    foreach s {-1 1} {
        rect mcon [expr {$s * 5.915}] [expr {$yp - 2.9}] [expr {$s * 6.085}] [expr {$yp + 2.9}]
        rect metal1 [expr {$s * 5.855}] [expr {$yp - 3.0}] [expr {$s * 6.145}] [expr {$yp + 3.0}]
        rect metal1 [expr {$s * 3.88}] [expr {$yp - 2.45}] [expr {$s * 5.12}] [expr {$yp + 2.45}]
        rect metal1 [expr {$s * 5.1}] [expr {$yp - 0.5}] [expr {$s * 5.9}] [expr {$yp + 0.5}]
    }

    # pair pieces: poly bar under both fingers, gate stub down, drain up, sources to met3
    foreach {x kind} {-2.7 p -0.9 n 0.9 n 2.7 p} {
        rect metal1 [expr {$x + 0.095}] [expr {$yp + 2.16}] [expr {$x + 0.385}] [expr {$yp + 2.52}]
        rect poly [expr {$x - 0.405}] [expr {$yp - 2.44}] [expr {$x + 0.315}] [expr {$yp - 2.11}]
        if {$kind eq "p"} {
            set yg [expr {$yp - 5.25}]
            set yd [expr {$yp + 4.3}]
        } else {
            set yg [expr {$yp - 4.25}]
            set yd [expr {$yp + 3.0}]
        }
        rect metal1 [expr {$x - 0.385}] $yg [expr {$x - 0.095}] [expr {$yp - 2.16}]
        rect via1 [expr {$x - 0.385}] $yg [expr {$x - 0.095}] [expr {$yg + 0.5}]
        rect metal1 [expr {$x - 0.18}] [expr {$yp - 0.55}] [expr {$x + 0.18}] [expr {$yp + 0.55}]
        rect via1 [expr {$x - 0.15}] [expr {$yp - 0.45}] [expr {$x + 0.15}] [expr {$yp + 0.45}]
        rect metal2 [expr {$x - 0.18}] [expr {$yp - 0.45}] [expr {$x + 0.18}] $yd
        foreach s {-0.48 0.48} {
            set xs [expr {$x + $s}]
            rect metal1 [expr {$xs - 0.15}] [expr {$yp - 1.45}] [expr {$xs + 0.15}] [expr {$yp - 0.65}]
            rect via1 [expr {$xs - 0.13}] [expr {$yp - 1.35}] [expr {$xs + 0.13}] [expr {$yp - 0.75}]
            rect metal2 [expr {$xs - 0.15}] [expr {$yp - 1.45}] [expr {$xs + 0.15}] [expr {$yp - 0.65}]
            rect via2 [expr {$xs - 0.15}] [expr {$yp - 1.35}] [expr {$xs + 0.15}] [expr {$yp - 0.75}]
        }
    }
    rect metal3 -3.45 [expr {$yp - 1.6}] 3.45 [expr {$yp - 0.6}]

    # drain straps to the fold nodes: xmp (outer pieces) on met3 to fn, xmn (inner
    # pieces) joined on met2 below it, one crossing, to fp
    foreach x {-2.7 2.7} {
        rect via2 [expr {$x - 0.15}] [expr {$yp + 3.9}] [expr {$x + 0.15}] [expr {$yp + 4.2}]
    }
    rect metal3 -2.9 [expr {$yp + 3.8}] 2.9 [expr {$yp + 4.3}]
    rect metal3 0.6 [expr {$yp + 3.8}] 1.2 $ytop
    rect metal2 -1.08 [expr {$yp + 2.6}] 1.08 [expr {$yp + 3.0}]
    rect metal2 -1.08 [expr {$yp + 2.6}] -0.72 $ytop

    # gate straps from the caps' top plates and the bias resistors' heads
    rect metal2 -12.95 [expr {$yp - 5.25}] 2.7 [expr {$yp - 4.75}]
    rect metal2 -1.3 [expr {$yp - 4.25}] 12.95 [expr {$yp - 3.75}]
    foreach {s y} [list -1 [expr {$yp - 5.0}] 1 [expr {$yp - 4.0}]] {
        rect metal4 [expr {$s * 15.0}] [expr {$y - 0.3}] [expr {$s * 12.35}] [expr {$y + 0.3}]
        rect metal3 [expr {$s * 12.95}] [expr {$y - 0.3}] [expr {$s * 12.35}] [expr {$y + 0.3}]
        rect via3 [expr {$s * 12.9}] [expr {$y - 0.25}] [expr {$s * 12.4}] [expr {$y + 0.25}]
        rect via2 [expr {$s * 12.9}] [expr {$y - 0.2}] [expr {$s * 12.4}] [expr {$y + 0.2}]
        rect via1 [expr {$s * 11.65}] [expr {$y - 0.25}] [expr {$s * 11.35}] [expr {$y + 0.25}]
    }

    # tail: sources of the sink to the ring, sink drains and cascode sources on vs,
    # cascode drains on vt
    foreach {y dev} [list $yt sink $yc cascode] {
        for {set k 0} {$k <= 20} {incr k} {
            set x [expr {-7.9 + 0.79 * $k}]
            if {$dev eq "sink" && $k % 2 == 0} {
                rect metal1 [expr {$x - 0.115}] [expr {$y - 5.76}] [expr {$x + 0.115}] [expr {$y - 5.0}]
                continue
            }
            if {$dev eq "sink"} {
                set v1 [expr {$y + 0.5}]; set v2 [expr {$y + 4.5}]
            } elseif {$k % 2 == 1} {
                set v1 [expr {$y + 0.3}]; set v2 [expr {$y + 1.6}]
            } else {
                set v1 [expr {$y - 1.3}]; set v2 [expr {$y}]
            }
            rect metal1 [expr {$x - 0.16}] $v1 [expr {$x + 0.16}] $v2
            rect via1 [expr {$x - 0.13}] [expr {$v1 + 0.05}] [expr {$x + 0.13}] [expr {$v2 - 0.05}]
            if {$dev eq "sink"} {
                rect metal2 [expr {$x - 0.16}] $v1 [expr {$x + 0.16}] [expr {$yt + 6.6}]
            } elseif {$k % 2 == 0} {
                rect metal2 [expr {$x - 0.16}] [expr {$yt + 5.6}] [expr {$x + 0.16}] $v2
            } else {
                rect metal2 [expr {$x - 0.16}] $v1 [expr {$x + 0.16}] [expr {$yc + 6.6}]
            }
        }
    }
    rect metal1 -8.2 [expr {$yt + 5.005}] 8.2 [expr {$yt + 5.235}]
    rect metal1 -8.2 [expr {$yc - 5.235}] 8.2 [expr {$yc - 5.005}]
    rect mcon -8.0 [expr {$yt - 5.715}] 8.0 [expr {$yt - 5.545}]
    rect metal1 -8.1 [expr {$yt - 6.0}] 8.1 [expr {$yt - 5.5}]
    rect metal2 -7.9 [expr {$yt + 5.6}] 7.9 [expr {$yt + 6.6}]
    rect metal2 -7.9 [expr {$yc + 5.6}] 7.9 [expr {$yc + 6.6}]
    rect via2 -0.6 [expr {$yc + 5.7}] 0.6 [expr {$yc + 6.5}]
    rect metal3 -0.75 [expr {$yc + 5.6}] 0.75 [expr {$yp - 0.6}]

    # tail gates out to the bias pins
    rect metal1 -9.85 [expr {$yt + 5.005}] -8.2 [expr {$yt + 5.235}]
    rect metal1 -9.85 [expr {$yt + 4.85}] -9.0 [expr {$yt + 5.4}]
    rect via1 -9.8 [expr {$yt + 4.9}] -9.2 [expr {$yt + 5.35}]
    rect metal2 -9.8 0 -9.2 [expr {$yt + 5.4}]
    rect metal1 8.2 [expr {$yc - 5.235}] 9.85 [expr {$yc - 5.005}]
    rect metal1 9.0 [expr {$yc - 5.4}] 9.85 [expr {$yc - 4.85}]
    rect via1 9.2 [expr {$yc - 5.35}] 9.8 [expr {$yc - 4.9}]
    rect metal2 9.2 0 9.8 [expr {$yc - 4.85}]

    # vss from the sink's ring, vcm to the resistors' feet
    foreach s {-1 1} {
        rect metal2 [expr {$s * 3.0}] 0 [expr {$s * 4.0}] [expr {$yt - 5.5}]
        rect via1 [expr {$s * 3.05}] [expr {$yt - 5.95}] [expr {$s * 3.95}] [expr {$yt - 5.55}]
        rect metal1 [expr {$s * 11.205}] 2.4 [expr {$s * 11.795}] [expr {$yr - 16.0}]
        rect via1 [expr {$s * 11.205}] 2.5 [expr {$s * 11.795}] 3.5
        rect via2 [expr {$s * 11.3}] 2.6 [expr {$s * 11.7}] 3.4
    }
    rect metal3 -12.0 2.5 12.0 3.5

    # pins
    set yb [expr {$ycap - 23.6}]
    pin jolmix_gm rfp metal3 [expr {-$xcap}] [expr {$yb / 2.0}] 2.0 $yb
    pin jolmix_gm rfn metal3 $xcap [expr {$yb / 2.0}] 2.0 $yb
    pin jolmix_gm fp metal2 -0.9 [expr {$ytop - 0.5}]
    pin jolmix_gm fn metal3 0.9 [expr {$ytop - 0.5}]
    pin jolmix_gm vcm metal3 0.0 1.25 1.0 2.5
    pin jolmix_gm vbt metal2 -9.5 0.5
    pin jolmix_gm vbc metal2 9.5 0.5
    pin jolmix_gm vss metal2 -3.5 0.5
    rect metal2 3.0 0 4.0 1.0
    label vss c metal2
    port make 8
    select top cell
}

::jolmix_gm::draw
