source layout/draw.tcl
cd build/layout/swaytrack_trk

# metal1 riser from a point up or down to a level, with a via1 pad there
proc riser {x y0 level width} {
    set half [expr {$width / 2.0}]
    if {$level > $y0} {
        rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $level
    } else {
        rect metal1 [expr {$x - $half}] $level [expr {$x + $half}] $y0
    }
    via via1 $x $level
}

# metal2 bar along a level
proc bar {x1 x2 level} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$level - 0.16}] [expr {$x2 + 0.16}] [expr {$level + 0.16}]
}

# resistor array, 120 segments of 100 um, centred on the origin
set pitch 0.83
set segments 120
set head 52.05
proc segment_x {k} {
    global pitch segments
    expr {($k - ($segments - 1) / 2.0) * $pitch}
}

# jumper levels next to the heads, net levels beyond them
set top_a 52.6
set top_b 53.3
set bottom_a -52.6
set bottom_b -53.3
set level_z 54.0
set level_zr 54.7
set level_vinf 55.4
set level_pg 56.1
set level_vout 71.5
set level_gz -54.0
set level_vinf_low -54.7
set level_zm -55.4
set level_zmr -56.1
set level_inner {-58.2 -57.5 -56.8}

# one chain of segments in series, starting at the top or at the bottom
proc chain {positions top bottom {start top}} {
    global head
    set flip [expr {$start eq "top" ? 0 : 1}]
    set count [llength $positions]
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [segment_x [lindex $positions $i]]
        set xb [segment_x [lindex $positions [expr {$i + 1}]]]
        if {($i + $flip) % 2 == 0} {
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

# gate divider on 0 to 49, rg1 on 25 in the middle of rg2's 49 segments
# supply filter, 4 segments on 50 to 53
# r_fix and its copy, 30 segments each, interleaved on 54 to 113
# r_s and its copy, 3 segments each, interleaved on 114 to 119, from the mos below to the top
set resistors [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 nx $segments guard 1]
place $resistors 0 0

chain [positions 24 25 -1] $top_a $bottom_a bottom
chain [positions 26 24 1] $top_a $bottom_a
riser [segment_x 0] $head $top_b 0.25
riser [segment_x 26] $head $top_b 0.25
bar [segment_x 0] [segment_x 26] $top_b
chain [positions 50 4 1] $top_a $bottom_a
chain [positions 54 30] $top_a $bottom_a
chain [positions 55 30] $top_b $bottom_b
chain [positions 114 3] $top_a $bottom_a bottom
chain [positions 115 3] $top_b $bottom_b bottom

# chain ends to their nets
riser [segment_x 24] -$head $level_gz 0.25
riser [segment_x 25] -$head $level_gz 0.25
riser [segment_x 25] $head $level_pg 0.25
riser [segment_x 49] $head $level_vout 0.25
riser [segment_x 50] $head $top_b 0.25
foreach k {53 54 55} {
    riser [segment_x $k] $head $level_vinf 0.25
}
riser [segment_x 112] $head $level_z 0.25
riser [segment_x 118] $head $level_z 0.25
riser [segment_x 113] $head $level_zr 0.25
riser [segment_x 119] $head $level_zr 0.25
riser [segment_x 114] -$head $level_zm 0.25
riser [segment_x 115] -$head $level_zmr 0.25

# substrate ring of the array is vss
set ring_left [expr {[segment_x 0] - 0.74}]
set ring_right [expr {[segment_x [expr {$segments - 1}]] + 0.74}]
foreach x [list $ring_left $ring_right] {
    rect metal1 [expr {$x - 0.115}] -50.06 [expr {$x + 0.115}] 50.06
    rect viali [expr {$x - 0.085}] -50.0 [expr {$x + 0.085}] 50.0
}

# mz and its replica below the array, eight cells of 4 fingers in one row with their wells abutted
# stages alternate main and replica, in the same orientation, so that each stage pair matches
set mos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 10 l 0.5 nf 4 topc 0 botc 1 guard 1]
set mos_pitch 5.45
set x_mos 0.925
set y_mos -65.2
set drains {zm zmr zm1 zmr1 zm2 zmr2 zm3 zmr3}
set sources {zm1 zmr1 zm2 zmr2 zm3 zmr3 vinf vinf}
set levels [dict create zm $level_zm zmr $level_zmr vinf $level_vinf_low \
    zm1 [lindex $level_inner 0] zmr2 [lindex $level_inner 0] \
    zmr1 [lindex $level_inner 1] zm3 [lindex $level_inner 1] \
    zm2 [lindex $level_inner 2] zmr3 [lindex $level_inner 2]]
set strip_top [expr {$y_mos + 5.18}]
set gate_pad [expr {$y_mos - 5.14}]
set level_gate [expr {$y_mos - 6.8}]
set span [dict create]
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$x_mos + $k * $mos_pitch}]
    place $mos $x $y_mos

    # sources on the outer and middle strips, drains between
    for {set j 0} {$j < 5} {incr j} {
        set xs [expr {$x + ($j - 2) * 0.79}]
        set net [lindex [expr {$j % 2 ? $drains : $sources}] $k]
        riser $xs $strip_top [dict get $levels $net] 0.23
        dict lappend span $net $xs
    }

    # body ring to vinf
    rect viali [expr {$x - 2.335}] [expr {$y_mos + 3.915}] [expr {$x - 2.165}] [expr {$y_mos + 4.085}]
    riser [expr {$x - 2.25}] [expr {$y_mos + 3.85}] $level_vinf_low 0.23
    dict lappend span vinf [expr {$x - 2.25}]

    # gate contacts joined and led down over the ring
    rect metal1 [expr {$x - 1.415}] [expr {$gate_pad - 0.115}] [expr {$x + 1.415}] [expr {$gate_pad + 0.115}]
    rect metal1 [expr {$x - 0.125}] [expr {$level_gate - 0.115}] [expr {$x + 0.125}] $gate_pad
}
dict for {net xs} $span {
    set xs [lsort -real $xs]
    bar [lindex $xs 0] [lindex $xs end] [dict get $levels $net]
}

# gz from the divider down past the row to the gate bar
set x_gz [expr {$x_mos - 3.725}]
tag gz metal2 [expr {[segment_x 24] - 0.16}] [expr {$level_gz - 0.16}] \
    [expr {$x_gz + 0.16}] [expr {$level_gz + 0.16}]
riser $x_gz $level_gate $level_gz 0.25
rect metal1 [expr {$x_gz - 0.125}] [expr {$level_gate - 0.115}] \
    [expr {$x_mos + 7 * $mos_pitch + 0.125}] [expr {$level_gate + 0.115}]

# drains of the first stage to r_s
bar [expr {$x_mos - 0.79}] [segment_x 114] $level_zm
bar [expr {$x_mos + $mos_pitch - 0.79}] [segment_x 115] $level_zmr

# mim column, five m3_1 units under five m3_2 units in parallel
# The m3_2 units are 0.8 um narrower and 0.4 um shorter, so that both arrays share a pitch, the
# m3_1 contact lies wholly inside capm2 (Magic's cap2m.8) and the middle metal4 plate keeps 1.34 um
# from the outer plates' strip (cap2m.2b). The m3_2 contact is placed on the far side of the column.
# sign 1 puts the strip right of the column, end 1 joins the metal5 plate to it at the top.
set unit_l 25
set half_height 66.5
proc mim_column {xc w sign end} {
    global unit_l half_height
    set cover [expr {int(100.0 * ($w - 1.0) / ($w - 0.4))}]
    set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $w l $unit_l nx 1 ny 5 ccov +$cover]
    set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 \
        w [expr {$w - 0.8}] l [expr {$unit_l - 0.4}] nx 1 ny 5]
    place $lower [expr {$xc + $sign * 0.73}] 0
    if {$sign < 0} {
        sideways
    }
    # sideways flips about the bounding box, which the m3_2 contact's metal5 widens by 0.11 um
    if {$sign > 0} {
        place $upper [expr {$xc - 1.655}] 0
        sideways
    } else {
        place $upper [expr {$xc + 1.545}] 0
    }

    # outer plates' strip to the metal5 plate
    set xs [expr {$xc + $sign * ($w / 2.0 + 1.4)}]
    set xv [expr {$xs + $sign * 0.33}]
    set yv [expr {$end * ($half_height + 0.39)}]
    via via4 $xv $yv

    # the bar covers the end of the last top plate, so that metal5 leaves no notch there
    set xp [expr {$xc - $sign * ($w / 2.0 - 0.28)}]
    set yp [expr {$end * ($half_height - 1.5)}]
    rect metal5 [expr {min($xp, $xv + $sign * 0.8)}] [expr {min($yp, $yv - 0.8)}] \
        [expr {max($xp, $xv + $sign * 0.8)}] [expr {max($yp, $yv + 0.8)}]
    return $xs
}

# cv left of the array, plates vss, vinf, vss from below
set x_filter [expr {$ring_left - 1.0}]
set w_cv 20.6
set x_cv [expr {$x_filter - 2.56 - $w_cv / 2.0}]
set xs_cv [mim_column $x_cv $w_cv 1 1]

# vinf plate over the top to the riser beside the array, which runs down to the mos row
rect metal4 [expr {$x_cv - 0.26}] $half_height [expr {$x_cv + 0.26}] 70.5
rect metal4 [expr {$x_cv - 0.26}] 69.5 [expr {$x_filter + 0.3}] 70.5
via via3 $x_filter 70.0
rect metal3 [expr {$x_filter - 0.3}] [expr {$level_vinf_low - 0.3}] [expr {$x_filter + 0.3}] 70.3
via via2 $x_filter $level_vinf
via via2 $x_filter $level_vinf_low
bar $x_filter [segment_x 55] $level_vinf
bar $x_filter [lindex [lsort -real [dict get $span vinf]] end] $level_vinf_low
tag vinf metal2 [expr {[segment_x 53] - 0.16}] [expr {$level_vinf - 0.16}] \
    [expr {[segment_x 55] + 0.16}] [expr {$level_vinf + 0.16}]

# vss plates to the ring at mid height, under the vinf riser
via via2 $xs_cv 0
bar $xs_cv $ring_left 0
via via1 $ring_left 0

# cc and its copy, two columns each of 30.6 x 25 um units, interleaved a b a b
# the copy's columns are mirrored, so that neighbouring columns face strip to strip
# and contact to contact, and neither capacitor couples more to the other's plates
# cf, 16.7 x 25 um units in a column of its own
set w_cc 30.6
set w_cf 16.7
set x_zr [expr {$ring_right + 1.0}]
set x_z [expr {$x_zr + 1.2}]
set columns [list [expr {$x_z + 3.8 + $w_cc / 2.0}]]
lappend columns [expr {[lindex $columns 0] + $w_cc + 4.52}]
lappend columns [expr {[lindex $columns 1] + $w_cc + 7.6}]
lappend columns [expr {[lindex $columns 2] + $w_cc + 4.52}]
set x_cf [expr {[lindex $columns 3] + $w_cc / 2.0 + 4.6 + $w_cf / 2.0 + 3.0}]
set strips {}
foreach x $columns sign {1 -1 1 -1} {
    lappend strips [mim_column $x $w_cc $sign $sign]
}
set xs_cf [mim_column $x_cf $w_cf 1 1]

# z and zr leave the array on metal3, z up to cc, zr down to its copy
# zr takes the inner riser, so that z and not zr runs beside the first column's middle plate
bar [segment_x 112] $x_z $level_z
bar [segment_x 113] $x_zr $level_zr
via via2 $x_z $level_z
via via2 $x_zr $level_zr
rect metal3 [expr {$x_z - 0.3}] [expr {$level_z - 0.3}] [expr {$x_z + 0.3}] 68.2
rect metal3 [expr {$x_zr - 0.3}] -68.2 [expr {$x_zr + 0.3}] [expr {$level_zr + 0.3}]

# plate strips joined above the array for cc, below for its copy, with bars of equal length
# the middle plate's bar keeps 1.2 um from the strips' ends, as every m4 that touches capm2 must
foreach side {1 -1} first {0 1} plate_net {eao eax} bottom_net {z zr} x_wire [list $x_z $x_zr] {
    foreach i [list $first [expr {$first + 2}]] {
        set x [lindex $columns $i]
        set xs [lindex $strips $i]
        rect metal4 [expr {$xs - 0.26}] [expr {$side * $half_height}] [expr {$xs + 0.26}] [expr {$side * 68.2}]
        via via3 $xs [expr {$side * 67.7}]
        rect metal4 [expr {$x - 0.26}] [expr {$side * $half_height}] [expr {$x + 0.26}] [expr {$side * 70.5}]
    }
    set x_far [lindex $strips [expr {$first + 2}]]
    set x_a [lindex $columns $first]
    set x_b [lindex $columns [expr {$first + 2}]]
    tag $bottom_net metal3 [expr {min($x_wire, $x_far) - 0.3}] [expr {$side * 67.2}] \
        [expr {max($x_wire, $x_far) + 0.3}] [expr {$side * 68.2}]
    pin $plate_net metal4 [expr {$x_a - 0.26}] [expr {$side * 69.5}] [expr {$x_b + 0.26}] [expr {$side * 70.5}]
}

# vout from the divider over the top to cf
bar [segment_x 49] $x_cf $level_vout
via via2 $x_cf $level_vout
via via3 $x_cf $level_vout
rect metal4 [expr {$x_cf - 0.26}] $half_height [expr {$x_cf + 0.26}] 72.5

# ports
pin vout metal4 [expr {$x_cf - 0.26}] 71.0 [expr {$x_cf + 0.26}] 72.5
rect metal4 [expr {$xs_cf - 0.26}] $half_height [expr {$xs_cf + 0.26}] 71.0
pin fb metal4 [expr {$xs_cf - 0.26}] 71.0 [expr {$xs_cf + 0.26}] 72.5
pin vin metal2 [expr {[segment_x 50] - 0.16}] [expr {$top_b - 0.16}] \
    [expr {[segment_x 52] + 0.16}] [expr {$top_b + 0.16}]
pin pg metal2 [expr {[segment_x 25] - 0.16}] [expr {$level_pg - 0.16}] \
    [expr {[segment_x 27] + 0.16}] [expr {$level_pg + 0.16}]
pin vss metal1 [expr {$ring_left - 0.115}] -10.0 [expr {$ring_left + 0.115}] 10.0

save swaytrack_trk
writeall force
gds write ../swaytrack_trk.gds
quit -noprompt
