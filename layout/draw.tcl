# layout helpers shared by the block scripts, coordinates in um

# internal units, 200 to the micron
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

# paint a rectangle, corners in either order
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# place a generated device with its origin at (x, y)
proc place {cell x y} {
    box values 0 0 1 1
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# a labelled rectangle, made a port when an index or "port" is given
proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2 {index ""}} {
    tag $name $layer $x1 $y1 $x2 $y2
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}

# via stacks: lower metal, upper metal, cut layer, and the half widths of the lower pad,
# the upper pad and the cut (a pad of 0 is not painted)
array set via_kind {
    mcon {locali metal1 viali 0 0 0.085}
    via1 {metal1 metal2 via1 0.16 0.16 0.13}
    via2 {metal2 metal3 via2 0.23 0.3 0.14}
    via3 {metal3 metal4 via3 0 0 0.2}
    via4 {metal4 metal5 via4 0 0.8 0.59}
}

# the pads of one via, with half widths other than the kind's own where given
proc via_pads {kind x y {lower ""} {upper ""}} {
    lassign $::via_kind($kind) layer_low layer_high cut half_low half_high
    if {$lower ne ""} { set half_low $lower }
    if {$upper ne ""} { set half_high $upper }
    if {$half_low > 0} { square $layer_low $x $y $half_low }
    if {$half_high > 0} { square $layer_high $x $y $half_high }
}

proc via_cut {kind x y {half ""}} {
    lassign $::via_kind($kind) layer_low layer_high cut half_low half_high half_cut
    if {$half ne ""} { set half_cut $half }
    square $cut $x $y $half_cut
}

proc via {kind x y {lower ""} {upper ""} {half ""}} {
    via_pads $kind $x $y $lower $upper
    via_cut $kind $x $y $half
}
