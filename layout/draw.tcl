# drawing helpers that the block scripts share: um, on the kit's 5 nm grid, from an origin

namespace eval ::draw {
    namespace export *
    # origin of the cell being drawn, in its own um
    variable ox 0.0
    variable oy 0.0
    # while set, via cuts wait in a list for paint_cuts: metal painted later over a cut replaces it
    variable defer 0
    variable cuts {}
}

proc ::draw::q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc ::draw::origin {x y} {
    set ::draw::ox $x
    set ::draw::oy $y
}

# a new, empty cell to draw into
proc ::draw::cell {name} {
    units microns
    snap internal
    drc off
    load $name
    select top cell
    delete
    origin 0.0 0.0
}

proc ::draw::rect {layer xa ya xb yb} {
    variable ox; variable oy
    box [q [expr {min($xa, $xb) + $ox}]]um [q [expr {min($ya, $yb) + $oy}]]um \
        [q [expr {max($xa, $xb) + $ox}]]um [q [expr {max($ya, $yb) + $oy}]]um
    paint $layer
}

# wires centred on a line
proc ::draw::hw {layer y xa xb {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($xa, $xb) - $h}] [expr {$y - $h}] [expr {max($xa, $xb) + $h}] [expr {$y + $h}]
}
proc ::draw::vw {layer x ya yb {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($ya, $yb) - $h}] [expr {$x + $h}] [expr {max($ya, $yb) + $h}]
}

# a via with its pads (half sides px, py): 0 li-m1, 1 m1-m2, 2 m2-m3, 3 m3-m4
proc ::draw::via {n x y {px ""} {py ""}} {
    set lo [lindex {locali metal1 metal2 metal3} $n]
    set hi [lindex {metal1 metal2 metal3 metal4} $n]
    set c [lindex {mcon via1 via2 via3} $n]
    if {$px eq ""} { set px [lindex {0.17 0.2 0.2 0.26} $n] }
    if {$py eq ""} { set py $px }
    set v [lindex {0.085 0.13 0.14 0.16} $n]
    rect $lo [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    rect $hi [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    if {$::draw::defer} {
        lappend ::draw::cuts $c [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    } else {
        rect $c [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
}

proc ::draw::paint_cuts {} {
    foreach {layer xa ya xb yb} $::draw::cuts { rect $layer $xa $ya $xb $yb }
    set ::draw::cuts {}
}

# a stack of vias from metal a up to metal b (0 = li), at one point
proc ::draw::stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y }
}

# a kit device from its generator, its box's lower-left corner at (x, y); returns its box
proc ::draw::place {name gen x y args} {
    variable ox; variable oy
    set old [lindex [units] 0]
    units microns
    box 0 0 0 0
    eval [list magic::gencell sky130::$gen $name] $args
    select cell $name
    move to [q [expr {$x + $ox}]]um [q [expr {$y + $oy}]]um
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    units $old
    return [list [expr {$x0 - $ox}] [expr {$y0 - $oy}] [expr {$x1 - $ox}] [expr {$y1 - $oy}]]
}

# a kit device from its generator, centred on (cx, cy); returns its box: x0 y0 x1 y1
proc ::draw::dev {name gen cx cy args} {
    variable ox; variable oy
    lassign [place $name $gen $cx $cy {*}$args] x0 y0 x1 y1
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    set llx [q [expr {$cx + $ox - $w / 2.0}]]
    set lly [q [expr {$cy + $oy - $h / 2.0}]]
    select cell $name
    move to ${llx}um ${lly}um
    select clear
    return [list [expr {$llx - $ox}] [expr {$lly - $oy}] [expr {$llx - $ox + $w}] [expr {$lly - $oy + $h}]]
}

# a drawn block placed in parent with its own origin at (dx, dy); returns its box in parent's um
proc ::draw::put {cell inst parent dx dy} {
    load $cell
    select top cell
    units microns
    set cb [box values]
    load $parent
    box 0um 0um 0um 0um
    getcell $cell
    identify $inst
    select cell $inst
    move to [q [expr {$dx + [lindex $cb 0]}]]um [q [expr {$dy + [lindex $cb 1]}]]um
    select clear
    set ::draw::org($cell) [list $dx $dy]
    return [list [expr {$dx + [lindex $cb 0]}] [expr {$dy + [lindex $cb 1]}] \
        [expr {$dx + [lindex $cb 2]}] [expr {$dy + [lindex $cb 3]}]]
}

# a placed block's pin in the parent's um: x y layer
proc ::draw::at {cell port} {
    lassign $::pin($cell,$port) x y layer
    lassign $::draw::org($cell) dx dy
    set layer [string map {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $layer]
    return [list [expr {$x + $dx}] [expr {$y + $dy}] $layer]
}

# a port of cell on metal: a rectangle of sides sx, sy centred on (x, y), labelled, recorded in ::pin
proc ::draw::pin {cell name layer x y {sx 1.0} {sy ""}} {
    variable ox; variable oy
    if {$sy eq ""} { set sy $sx }
    rect $layer [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
    label $name c $layer
    port make
    set ::pin($cell,$name) [list [q [expr {$x + $ox}]] [q [expr {$y + $oy}]] $layer]
}
