source layout/draw.tcl
cd build/layout/swaytrack_trk

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# metal1 riser from a point up or down to a level, with a via1 pad there
proc riser {x y0 level width} {
    set half [expr {$width / 2.0}]
    if {$level > $y0} {
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $level
    } else {
        rect metal1 [expr {$x - $half}] $level [expr {$x + $half}] $y0
    }
    via1 $x $level
}

# metal2 bar along a level
proc bar {x1 x2 level} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$level - 0.16}] [expr {$x2 + 0.16}] [expr {$level + 0.16}]
}

# resistor array, 88 segments of 100 um, centred 10 pitches left of the origin
set pitch 0.83
set segments 88
set head 52.05
set x_array [expr {-10 * $pitch}]
proc segment_x {k} {
    global pitch segments x_array
    expr {$x_array + ($k - ($segments - 1) / 2.0) * $pitch}
}

# jumper levels above and below the heads
set top_a 52.6
set top_b 53.3
set bottom_a -52.6
set bottom_b -53.3
set level_z 54.0
set level_zr 54.7
set level_vinf 55.4
set level_zmr 56.1
set level_zm 56.8

# one chain of segments in series, first and last end on top
proc chain {positions top bottom} {
    global head
    set count [llength $positions]
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [segment_x [lindex $positions $i]]
        set xb [segment_x [lindex $positions [expr {$i + 1}]]]
        if {$i % 2 == 0} {
            riser $xa -$head $bottom 0.25
            riser $xb -$head $bottom 0.25
            bar $xa $xb $bottom
        } else {
            riser $xa $head $top 0.25
            riser $xb $head $top 0.25
            bar $xa $xb $top
        }
    }
}

proc positions {first count {step 2}} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list [expr {$first + $step * $i}]
    }
    return $list
}

# supply filter, 20 segments or 2000 um on 0 to 19
# r_fix and its copy, 30 segments or 3000 um each, interleaved on 20 to 79
# r_s and its copy, 4 segments or 400 um each, interleaved on 80 to 87
set resistors [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 nx $segments guard 1]
place $resistors $x_array 0

set filter [positions 0 20 1]
set fix [positions 20 30]
set fix_copy [positions 21 30]
set series [positions 80 4]
set series_copy [positions 81 4]
chain $filter $top_a $bottom_a
chain $fix $top_a $bottom_a
chain $series $top_a $bottom_a
chain $fix_copy $top_b $bottom_b
chain $series_copy $top_b $bottom_b

# chain ends to their nets, vin on top_b where no copy chain runs
riser [segment_x 0] $head $top_b 0.25
riser [segment_x 19] $head $level_vinf 0.25
riser [segment_x 20] $head $level_vinf 0.25
riser [segment_x 21] $head $level_vinf 0.25
riser [segment_x 78] $head $level_z 0.25
riser [segment_x 86] $head $level_z 0.25
riser [segment_x 79] $head $level_zr 0.25
riser [segment_x 87] $head $level_zr 0.25
riser [segment_x 80] $head $level_zm 0.25
riser [segment_x 81] $head $level_zmr 0.25

# substrate ring of the array is vss
set ring_left [expr {[segment_x 0] - 0.74}]
set ring_right [expr {[segment_x [expr {$segments - 1}]] + 0.74}]
foreach x [list $ring_left $ring_right] {
    rect metal1 [expr {$x - 0.115}] -50.06 [expr {$x + 0.115}] 50.06
    rect viali [expr {$x - 0.085}] -50.0 [expr {$x + 0.085}] 50.0
}

# mz and its copy, 20 fingers of 12.5 um each, mirrored copies side by side with their wells abutted
# the wells meet between segments 80 and 81, because their risers climb past vinf to zm and zmr
# and would cross the source risers anywhere else
set mos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 12.5 l 1 nf 20 topc 1 botc 0 guard 1]
set x_well [expr {([segment_x 80] + [segment_x 81]) / 2.0}]
set x_mz [expr {$x_well - 14.045}]
set x_mzr [expr {$x_well + 14.045}]
set y_mos 64.2
place $mos $x_mz $y_mos
place $mos $x_mzr $y_mos
sideways

set strip_bottom [expr {$y_mos - 6.43}]
foreach x [list $x_mz $x_mzr] drain_level [list $level_zm $level_zmr] {
    # sources to vinf, drains to their own level
    for {set k -10} {$k <= 10} {incr k} {
        if {$k % 2} {
            riser [expr {$x + $k * 1.29}] $strip_bottom $drain_level 0.23
        } else {
            riser [expr {$x + $k * 1.29}] $strip_bottom $level_vinf 0.23
        }
    }

    # ring tied to the outer sources in local interconnect
    foreach dy {-6.0 -3.0 0.0 3.0} {
        set y [expr {$y_mos + $dy}]
        rect locali [expr {$x - 13.655}] $y [expr {$x - 12.815}] [expr {$y + 0.5}]
        rect locali [expr {$x + 12.815}] $y [expr {$x + 13.655}] [expr {$y + 0.5}]
    }

    # gate contacts joined and led up over the ring
    rect metal1 [expr {$x - 12.735}] [expr {$y_mos + 6.275}] [expr {$x + 12.735}] [expr {$y_mos + 6.505}]
    rect metal1 [expr {$x - 0.25}] [expr {$y_mos + 6.275}] [expr {$x + 0.25}] [expr {$y_mos + 8.3}]
}
set x_zm_end [expr {$x_mz - 11.61}]
set x_zmr_end [expr {$x_mzr + 11.61}]

# cc and its copy, 20 units of 30 x 25 um each in columns of five, interleaved a b a b
# the copy's columns are mirrored, so that neighbouring columns face top plate to top plate
# and bottom plate to bottom plate, and neither capacitor couples more to the other's plates
# cf, 5 units of 30 x 27 um in a column of its own
set cc [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 30 l 25 nx 1 ny 5]
set cf [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 30 l 27 nx 1 ny 5]
set column_pitch 33.06
set x_cap 70.21
set columns {}
for {set i 0} {$i < 9} {incr i} {
    lappend columns [expr {$x_cap + $i * $column_pitch}]
}
foreach x [lrange $columns 0 7] mirror {0 1 0 1 0 1 0 1} {
    place $cc $x 0
    if {$mirror} {
        sideways
    }
}
place $cf [lindex $columns 8] 0

# plate strips, top plate at -0.73 and bottom plate at 15.67 from a column's centre
set top_plate -0.73
set bottom_plate 15.67
set strip_end 66.5

# z and zr leave the array on metal3, z up to cc, zr down to its copy
set x_z 51.28
set x_zr 52.48
bar [segment_x 78] $x_z $level_z
bar [segment_x 79] $x_zr $level_zr
via2 $x_z $level_z
via2 $x_zr $level_zr
rect metal3 [expr {$x_z - 0.3}] [expr {$level_z - 0.3}] [expr {$x_z + 0.3}] 68.2
rect metal3 [expr {$x_zr - 0.3}] -68.2 [expr {$x_zr + 0.3}] [expr {$level_zr + 0.3}]

# cc plates joined above the array, its copy's below, with bars of equal length
set x_far [expr {[lindex $columns 7] - $bottom_plate + 0.3}]
foreach side {1 -1} first {0 1} plate_net {eao eax} bottom_net {z zr} x_wire [list $x_z $x_zr] {
    set a [lindex $columns $first]
    set b [lindex $columns [expr {$first + 6}]]
    for {set i $first} {$i < 8} {incr i 2} {
        set x [lindex $columns $i]
        set xs [expr {$x + $side * $bottom_plate}]
        set xt [expr {$x + $side * $top_plate}]
        set y1 [expr {$side * $strip_end}]
        rect metal4 [expr {$xs - 0.26}] $y1 [expr {$xs + 0.26}] [expr {$side * 68.2}]
        rect metal4 [expr {$xt - 0.26}] $y1 [expr {$xt + 0.26}] [expr {$side * 70.0}]
        via3 $xs [expr {$side * 67.7}]
    }
    set xt_a [expr {$a + $side * $top_plate}]
    set xt_b [expr {$b + $side * $top_plate}]
    tag $bottom_net metal3 [expr {$x_wire - 0.3}] [expr {$side * 67.2}] $x_far [expr {$side * 68.2}]
    pin $plate_net metal4 [expr {$xt_a - 0.26}] [expr {$side * 69.0}] [expr {$xt_b + 0.26}] [expr {$side * 70.0}]
}

# cv, 10 units of 20 x 25 um in two columns left of the array
# top plates to vinf over the top, bottom plates joined and led to the ring at mid height
set cv [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 20 l 25 nx 2 ny 5]
set x_filter [expr {$ring_left - 1.0}]
set x_cv [expr {$x_filter - 23.2}]
place $cv $x_cv 0

set cv_columns [list [expr {$x_cv - 11.53}] [expr {$x_cv + 11.53}]]
foreach x $cv_columns {
    set xt [expr {$x + $top_plate}]
    rect metal4 [expr {$xt - 0.26}] $strip_end [expr {$xt + 0.26}] 70.0
}
set xt_a [expr {[lindex $cv_columns 0] + $top_plate}]
rect metal4 [expr {$xt_a - 0.26}] 69.0 [expr {$x_filter + 0.3}] 70.0
via3 $x_filter 69.5
rect metal3 [expr {$x_filter - 0.3}] [expr {$level_vinf - 0.3}] [expr {$x_filter + 0.3}] 69.8
via2 $x_filter $level_vinf

rect metal3 [expr {$x_cv - 2.0}] -0.3 $x_filter 0.3
via2 $x_filter 0
bar $x_filter $ring_left 0
via1 $ring_left 0

# nets between the array and the transistors
bar $x_filter [expr {$x_mzr + 12.9}] $level_vinf
bar [segment_x 81] $x_zmr_end $level_zmr
bar $x_zm_end [segment_x 80] $level_zm
tag vinf metal2 [expr {[segment_x 19] - 0.16}] [expr {$level_vinf - 0.16}] \
    [expr {[segment_x 21] + 0.16}] [expr {$level_vinf + 0.16}]

# ports
set x_cf [lindex $columns 8]
pin vout metal4 [expr {$x_cf + $top_plate - 0.26}] 71.0 [expr {$x_cf + $top_plate + 0.26}] 72.5
pin fb metal4 [expr {$x_cf + $bottom_plate - 0.26}] 71.0 [expr {$x_cf + $bottom_plate + 0.26}] 72.5
pin vin metal2 [expr {$ring_left - 0.16}] [expr {$top_b - 0.16}] \
    [expr {[segment_x 0] + 0.16}] [expr {$top_b + 0.16}]
pin pg metal1 [expr {$x_mz - 0.25}] [expr {$y_mos + 7.9}] [expr {$x_mzr + 0.25}] [expr {$y_mos + 8.3}]
pin vss metal1 [expr {$ring_left - 0.115}] -10.0 [expr {$ring_left + 0.115}] 10.0

save swaytrack_trk
writeall force
gds write ../swaytrack_trk.gds
quit -noprompt
