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

# mim columns, one m3_1 unit under one m3_2 unit
# The m3_2 unit is 0.8 um narrower and 0.4 um shorter, so that the m3_1 contact lies wholly inside
# capm2 (Magic's cap2m.8) and the middle metal4 plate keeps 1.34 um from the outer plates' strip
# (cap2m.2b). The m3_2 contact is placed on the far side of the column.
# sign 1 puts the strip right of the column, end 1 joins the metal5 plate to it at the top.
set plate_l 125.0
set half_height [expr {$plate_l / 2.0 + 0.8}]
set plate_edge [expr {$plate_l / 2.0}]
proc mim_column {xc w sign end} {
    global plate_l half_height plate_edge
    set cover [expr {int(100.0 * ($w - 1.0) / ($w - 0.4))}]
    set lower [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w $w l $plate_l nx 1 ny 1 ccov +$cover]
    set upper [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_2 \
        w [expr {$w - 0.8}] l [expr {$plate_l - 0.4}] nx 1 ny 1]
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
    rect metal4 [expr {$xs - $sign * 0.26}] [expr {$end * ($plate_edge - 0.2)}] \
        [expr {$xv + $sign * 0.65}] [expr {$yv + $end * 0.65}]

    # the bar covers the end of the top plate, so that metal5 leaves no notch there
    set xp [expr {$xc - $sign * ($w / 2.0 - 0.28)}]
    set yp [expr {$end * ($half_height - 1.5)}]
    rect metal5 [expr {min($xp, $xv + $sign * 0.8)}] [expr {min($yp, $yv - 0.8)}] \
        [expr {max($xp, $xv + $sign * 0.8)}] [expr {max($yp, $yv + 0.8)}]
    return $xs
}

# one unit a column, each width chosen so that m3_1 and m3_2 together keep the capacitor's value
# cv and cf side by side over the divider and mz, with vss and vout on their outer plates
# cc and its copy in two columns each, interleaved a b a b, the copy's columns mirrored, so that
# neighbouring columns face strip to strip and contact to contact
set w_cv 20.47
set w_cf 16.6
set w_cc 30.41
set x_cv 0.0
set x_cf [expr {$x_cv + ($w_cv + $w_cf) / 2.0 + 4.52}]
set columns [list [expr {$x_cf + ($w_cf + $w_cc) / 2.0 + 7.6}]]
lappend columns [expr {[lindex $columns 0] + $w_cc + 4.52}]
lappend columns [expr {[lindex $columns 1] + $w_cc + 7.6}]
lappend columns [expr {[lindex $columns 2] + $w_cc + 4.52}]
set xs_cv [mim_column $x_cv $w_cv 1 1]
set xs_cf [mim_column $x_cf $w_cf -1 -1]
set strips {}
foreach x $columns sign {1 -1 1 -1} {
    lappend strips [mim_column $x $w_cc $sign $sign]
}
set axis [expr {([lindex $columns 0] + [lindex $columns 1]) / 2.0}]
set quiet [expr {($x_cv - $w_cv / 2.0 + $x_cf + $w_cf / 2.0) / 2.0}]

# resistor arrays of 100 um segments at 0.83 um pitch, the divider under cv and cf, the branch
# resistors under the first cc column and the first copy column
set pitch 0.83
set y0 7.5
set head [expr {$y0 + 52.05}]
set foot [expr {$y0 - 52.05}]
set arrays [dict create divider [list $quiet 50] branch [list $axis 70]]
proc segment_x {array k} {
    global pitch arrays
    lassign [dict get $arrays $array] centre count
    expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}
}

# jumper levels next to the heads, net levels beyond them
proc level {offset} {
    global y0
    expr {$y0 + $offset}
}
set top_a [level 52.6]
set top_b [level 53.3]
set top_c [level 54.0]
set top_d [level 54.7]
set top_e [level 55.4]
set top_f [level 56.1]
set bottom_a [level -52.6]
set bottom_b [level -53.3]
set bottom_c [level -54.0]
set bottom_d [level -54.7]
set level_vinf [level -55.4]
set level_zm [level -56.1]
set level_zmr [level -56.8]
set level_inner [list [level -57.5] [level -58.2] [level -58.9]]
set level_rv [level -57.5]
set level_z [level -58.2]
set level_zr [level -58.9]

# one chain of segments in series, starting at the top or at the bottom
proc chain {array positions top bottom {start top}} {
    global head foot
    set flip [expr {$start eq "top" ? 0 : 1}]
    set count [llength $positions]
    for {set i 0} {$i < $count - 1} {incr i} {
        set xa [segment_x $array [lindex $positions $i]]
        set xb [segment_x $array [lindex $positions [expr {$i + 1}]]]
        if {($i + $flip) % 2 == 0} {
            riser $xa $foot $bottom 0.25
            riser $xb $foot $bottom 0.25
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

# substrate ring of an array is vss, returns its two sides
proc array_ring {array} {
    global y0
    lassign [dict get $::arrays $array] centre count
    set left [expr {[segment_x $array 0] - 0.74}]
    set right [expr {[segment_x $array [expr {$count - 1}]] + 0.74}]
    foreach x [list $left $right] {
        rect metal1 [expr {$x - 0.115}] [expr {$y0 - 50.06}] [expr {$x + 0.115}] [expr {$y0 + 50.06}]
        rect viali [expr {$x - 0.085}] [expr {$y0 - 50.0}] [expr {$x + 0.085}] [expr {$y0 + 50.0}]
    }
    return [list $left $right]
}

# gate divider on 0 to 49, rg1 on 25 in the middle of rg2's 49 segments
set divider [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 nx 50 guard 1]
place $divider $quiet $y0
lassign [array_ring divider] divider_left divider_right
set level_gz $bottom_b
set level_pg $top_c
set level_vout $top_d

chain divider [positions 24 25 -1] $top_a $bottom_a bottom
chain divider [positions 26 24 1] $top_a $bottom_a
riser [segment_x divider 0] $head $top_b 0.25
riser [segment_x divider 26] $head $top_b 0.25
bar [segment_x divider 0] [segment_x divider 26] $top_b
riser [segment_x divider 24] $foot $level_gz 0.25
riser [segment_x divider 25] $foot $level_gz 0.25
riser [segment_x divider 25] $head $level_pg 0.25
riser [segment_x divider 49] $head $level_vout 0.25

# branch resistors centred on the axis between the first cc column and the first copy column,
# so that each column covers the same mix
# supply filter on 0, 1, 68 and 69, r_fix and its copy interleaved on 2 to 31 and 38 to 67,
# r_s and its copy interleaved on 32 to 37, two of them under each column and two under the strips
set branch [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 nx 70 guard 1]
place $branch $axis $y0
lassign [array_ring branch] branch_left branch_right

chain branch {0 1 68 69} $top_a $level_rv bottom
chain branch [concat [positions 2 15] [positions 38 15]] $top_a $bottom_a bottom
chain branch [concat [positions 3 15] [positions 39 15]] $top_b $bottom_b bottom
chain branch {36 34 32} $top_e $bottom_c bottom
chain branch {37 35 33} $top_f $bottom_d bottom

# chain ends to their nets
foreach k {0 2 3} {
    riser [segment_x branch $k] $foot $level_vinf 0.25
}
riser [segment_x branch 69] $foot $level_rv 0.25
riser [segment_x branch 66] $foot $level_z 0.25
riser [segment_x branch 67] $foot $level_zr 0.25
riser [segment_x branch 36] $foot $level_zm 0.25
riser [segment_x branch 37] $foot $level_zmr 0.25
riser [segment_x branch 32] $head $top_c 0.25
riser [segment_x branch 33] $head $top_d 0.25

# z and zr onto the outer plates' strips of the first columns
set xs_z [lindex $strips 0]
set xs_zr [lindex $strips 1]
bar [segment_x branch 32] $xs_z $top_c
bar $xs_zr [segment_x branch 33] $top_d
bar $xs_z [segment_x branch 66] $level_z
bar $xs_zr [segment_x branch 67] $level_zr
foreach x [list $xs_z $xs_z $xs_zr $xs_zr] y [list $top_c $level_z $top_d $level_zr] {
    via via2 $x $y
}

# mz and its replica under cv and cf, eight cells of 4 fingers in one row with their wells abutted
# stages alternate main and replica, in the same orientation, so that each stage pair matches
set mos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 10 l 0.5 nf 4 topc 0 botc 1 guard 1]
set mos_pitch 5.45
set x_mos [expr {$quiet - 3.5 * $mos_pitch}]
set y_mos [level -65.9]
set drains {zm zmr zm1 zmr1 zm2 zmr2 zm3 zmr3}
set sources {zm1 zmr1 zm2 zmr2 zm3 zmr3 vinf vinf}
set levels [dict create zm $level_zm zmr $level_zmr vinf $level_vinf \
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
    riser [expr {$x - 2.25}] [expr {$y_mos + 3.85}] $level_vinf 0.23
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
set x_gz [expr {$x_mos + 7 * $mos_pitch + 3.725}]
tag gz metal2 [expr {[segment_x divider 24] - 0.16}] [expr {$level_gz - 0.16}] \
    [expr {$x_gz + 0.16}] [expr {$level_gz + 0.16}]
riser $x_gz $level_gate $level_gz 0.25
rect metal1 [expr {$x_mos - 0.125}] [expr {$level_gate - 0.115}] \
    [expr {$x_gz + 0.125}] [expr {$level_gate + 0.115}]

# drains of the first stage to r_s
bar [expr {$x_mos - 0.79}] [segment_x branch 36] $level_zm
bar [expr {$x_mos + $mos_pitch - 0.79}] [segment_x branch 37] $level_zmr

# vinf from the middle plate of cv, under the plate's foot and up beside the row
set x_vinf [expr {$x_mos - 3.3}]
set y_vinf [expr {-$half_height - 1.2}]
rect metal4 [expr {$x_cv - 0.26}] [expr {$y_vinf - 0.3}] [expr {$x_cv + 0.26}] [expr {-$plate_edge}]
via via3 $x_cv $y_vinf
rect metal3 [expr {$x_vinf - 0.3}] [expr {$y_vinf - 0.3}] [expr {$x_cv + 0.3}] [expr {$y_vinf + 0.3}]
via via2 $x_vinf $y_vinf
rect metal2 [expr {$x_vinf - 0.23}] [expr {$y_vinf - 0.23}] [expr {$x_vinf + 0.23}] [expr {$level_vinf + 0.16}]
bar $x_vinf [segment_x branch 3] $level_vinf
tag vinf metal2 [expr {$x_vinf - 0.23}] [expr {$level_vinf - 0.16}] \
    [expr {$x_vinf + 0.23}] [expr {$level_vinf + 0.16}]

# vss plates of cv to the divider's ring, and the branch ring to it
via via2 $xs_cv $y0
bar $xs_cv $divider_right $y0
via via1 $divider_right $y0
rect metal1 $divider_right [expr {$y0 - 0.115}] $branch_left [expr {$y0 + 0.115}]

# vout from the divider to the outer plates of cf
bar $xs_cf [segment_x divider 49] $level_vout
via via2 $xs_cf $level_vout

# shields under cc and its copy, each on the capacitor's own middle plate, so that the
# resistors couple to eao or eax and z keeps its capacitance to ground low
set shield_top [expr {$y0 + 51.2}]
set shield_bottom [expr {$y0 - 51.2}]
set shield_split [expr {([segment_x branch 33] + [segment_x branch 34]) / 2.0}]
set x_eao [expr {$branch_left - 0.45}]
set x_eax [expr {$branch_right + 0.45}]
rect metal2 [expr {$x_eao - 0.25}] $shield_bottom [expr {$shield_split - 0.4}] $shield_top
rect metal2 [expr {2 * $axis - $shield_split + 0.4}] $shield_bottom [expr {$x_eax + 0.25}] $shield_top

# plate strips joined above the array for cc, below for its copy, with bars of equal length
# the middle plate's bar keeps 1.2 um from the strips' ends, as every m4 that touches capm2 must
foreach side {1 -1} first {0 1} plate_net {eao eax} bottom_net {z zr} x_shield [list $x_eao $x_eax] {
    set edge [expr {$side * $plate_edge}]
    foreach i [list $first [expr {$first + 2}]] {
        set x [lindex $columns $i]
        set xs [lindex $strips $i]
        rect metal4 [expr {$xs - 0.26}] $edge [expr {$xs + 0.26}] [expr {$side * ($half_height + 1.7)}]
        via via3 $xs [expr {$side * ($half_height + 1.2)}]
        rect metal4 [expr {$x - 0.26}] $edge [expr {$x + 0.26}] [expr {$side * ($half_height + 4.0)}]
    }
    set x_near [lindex $strips $first]
    set x_far [lindex $strips [expr {$first + 2}]]
    tag $bottom_net metal3 [expr {min($x_near, $x_far) - 0.3}] [expr {$side * ($half_height + 0.7)}] \
        [expr {max($x_near, $x_far) + 0.3}] [expr {$side * ($half_height + 1.7)}]

    # shield riser up or down to the plate's bar
    set y_bar [expr {$side * ($half_height + 3.5)}]
    set y_shield [expr {$side > 0 ? $shield_top : $shield_bottom}]
    rect metal2 [expr {$x_shield - 0.25}] [expr {min($y_shield, $y_bar)}] \
        [expr {$x_shield + 0.25}] [expr {max($y_shield, $y_bar)}]
    via via2 $x_shield $y_bar
    via via3 $x_shield $y_bar
    set x_a [expr {min([lindex $columns $first], $x_shield) - 0.26}]
    set x_b [expr {max([lindex $columns [expr {$first + 2}]], $x_shield) + 0.26}]
    pin $plate_net metal4 $x_a [expr {$y_bar - 0.5}] $x_b [expr {$y_bar + 0.5}]
}

# cf's middle plate leaves at the top
rect metal4 [expr {$x_cf - 0.26}] $plate_edge [expr {$x_cf + 0.26}] [expr {$half_height + 3.0}]

# ports
pin fb metal4 [expr {$x_cf - 0.26}] [expr {$half_height + 2.0}] [expr {$x_cf + 0.26}] [expr {$half_height + 3.0}]
pin vout metal2 [expr {$xs_cf - 0.16}] [expr {$level_vout - 0.16}] \
    [expr {$xs_cf + 2.0}] [expr {$level_vout + 0.16}]
pin vin metal2 [expr {[segment_x branch 69] - 0.16}] [expr {$level_rv - 0.16}] \
    [expr {[segment_x branch 69] + 0.16}] [expr {$level_rv + 0.16}]
pin pg metal2 [expr {[segment_x divider 25] - 0.16}] [expr {$level_pg - 0.16}] \
    [expr {[segment_x divider 27] + 0.16}] [expr {$level_pg + 0.16}]
pin vss metal1 [expr {$divider_left - 0.115}] [expr {$y0 - 10.0}] [expr {$divider_left + 0.115}] [expr {$y0 + 10.0}]

save swaytrack_trk
writeall force
gds write ../swaytrack_trk.gds
quit -noprompt
