# paint a rectangle, corners in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# place a generated device with its origin at (x, y) in um
proc place {cell x y} {
    box values 0 0 1 1
    getcell $cell child 0 0 parent ${x}um ${y}um
}
