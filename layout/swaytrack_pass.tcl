source layout/draw.tcl
cd build/layout/swaytrack_pass

# 330 fingers of 20 um in three rows of 110
# Each row is a cell of its own with its n-tap ring, the rings of neighbouring rows laid on one
# another, so that no p-diffusion is more than 15 um from an n-tap (LU.3). One cell of three rows
# has taps only around the outside.
set fingers 110
set rows 3
set row [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 20 l 0.5 nf $fingers m 1]

# offsets from here on are the generated cell's own, measured from its centre
set pitch 0.79
set row_pitch 22.02
set channel 10.32
set ring 11.01
set well 44.595
set well_top [expr {($rows - 1) / 2.0 * $row_pitch + 11.485}]

proc stripe_x {k} {
    global fingers pitch
    expr {($k - $fingers / 2.0) * $pitch}
}

proc row_y {r} {
    global rows row_pitch
    expr {($r - ($rows - 1) / 2.0) * $row_pitch}
}

for {set r 0} {$r < $rows} {incr r} {
    place $row 0 [row_y $r]
}

# even diffusion stripes are the source (vin), odd ones the drain (vout)
proc stripe_net {k} {
    expr {$k % 2 == 0 ? "vin" : "vout"}
}

# electromigration limits from the SKY130 high-density standard-cell library, technology LEF,
# routing and cut layer definitions (average DC current at Tj = 90 C): metal1 and metal2 2.8 mA/um,
# metal3 and metal4 6.8 mA/um, via1 0.29 mA, via2 and via3 0.48 mA a cut
# Each bus carries the whole 50 mA on its metal4 alone (8 um, 54 mA). A metal3 and metal4 stripe
# carries 4.2 mA (3 um, 20 mA a layer), a metal2 stripe under 1 mA beyond its last metal3 stripe,
# and a source stripe 0.3 mA through 24 via1 cuts.

# metal2 stripes across each row, vin and vout alternating
set m2_offsets {-7.5 -2.5 2.5 7.5}
set m2_nets {vin vout vin vout}
set m2_half 2.2
set m2_end 43.75
for {set r 0} {$r < $rows} {incr r} {
    foreach offset $m2_offsets net $m2_nets {
        set y [expr {[row_y $r] + $offset}]
        rect metal2 -$m2_end [expr {$y - $m2_half}] $m2_end [expr {$y + $m2_half}]
        for {set k 0} {$k <= $fingers} {incr k} {
            if {[stripe_net $k] ne $net} continue
            set x [stripe_x $k]
            rect metal1 [expr {$x - 0.16}] [expr {$y - 2.0}] [expr {$x + 0.16}] [expr {$y + 2.0}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 1.9}] [expr {$x + 0.13}] [expr {$y + 1.9}]
        }
    }
}

# metal3 and metal4 stripes over the array, twelve pairs, vin running up to its bus and vout down
set pairs 12
set pair_pitch 7.25
set stripe_half 1.5
set m2_edge [expr {[row_y [expr {$rows - 1}]] + [lindex $m2_offsets end] + $m2_half}]
set stripe_end [expr {$m2_edge + 0.2}]
set bus_inner [expr {$m2_edge + 1.2}]
set bus_outer [expr {$bus_inner + 8.0}]
set bus_end 43.6
set stripes {}
for {set i 0} {$i < $pairs} {incr i} {
    set centre [expr {-43.5 + ($i + 0.5) * $pair_pitch}]
    lappend stripes vin [expr {$centre - 1.8125}] vout [expr {$centre + 1.8125}]
}
foreach {net x} $stripes {
    if {$net eq "vin"} {
        set y1 -$stripe_end
        set y2 $bus_inner
    } else {
        set y1 -$bus_inner
        set y2 $stripe_end
    }
    set x1 [expr {$x - $stripe_half}]
    set x2 [expr {$x + $stripe_half}]
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# via2 where a metal2 stripe crosses a metal3 stripe of its own net
for {set r 0} {$r < $rows} {incr r} {
    foreach offset $m2_offsets m2_net $m2_nets {
        set y [expr {[row_y $r] + $offset}]
        foreach {net x} $stripes {
            if {$net ne $m2_net} continue
            rect via2 [expr {$x - $stripe_half + 0.2}] [expr {$y - $m2_half + 0.2}] \
                [expr {$x + $stripe_half - 0.2}] [expr {$y + $m2_half - 0.2}]
        }
    }
}

# buses, vin above the array and vout below, metal3 and metal4 stacked
foreach sign {1 -1} {
    set y1 [expr {$sign * $bus_inner}]
    set y2 [expr {$sign * $bus_outer}]
    rect metal3 -$bus_end $y1 $bus_end $y2
    rect metal4 -$bus_end $y1 $bus_end $y2
    rect via3 [expr {-$bus_end + 0.2}] [expr {min($y1, $y2) + 0.2}] \
        [expr {$bus_end - 0.2}] [expr {max($y1, $y2) - 0.2}]
}

# gate bars along both gate channels of every row, out over the n-tap rings' sides to a metal2
# bus on either side, the two buses joined below
set gate_x 44.85
for {set r 0} {$r < $rows} {incr r} {
    foreach sign {-1 1} {
        set y [expr {[row_y $r] + $sign * $channel}]
        rect metal1 [expr {-$gate_x - 0.16}] [expr {$y - 0.115}] [expr {$gate_x + 0.16}] [expr {$y + 0.115}]
        via via1 -$gate_x $y
        via via1 $gate_x $y
    }
}
set gate_top [expr {[row_y [expr {$rows - 1}]] + $channel + 0.24}]
set gate_bottom [expr {[row_y 0] - $ring - 0.25}]
foreach sign {-1 1} {
    set x [expr {$sign * $gate_x}]
    rect metal2 [expr {$x - 0.25}] $gate_bottom [expr {$x + 0.25}] $gate_top
}
rect metal2 [expr {-$gate_x - 0.25}] $gate_bottom [expr {$gate_x + 0.25}] [expr {$gate_bottom + 0.5}]

# vw: every horizontal band of the n-tap rings strapped in metal1, the sides left to the gate bars
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {[row_y 0] - $ring + $r * $row_pitch}]
    rect viali -43.5 [expr {$y - 0.085}] 43.5 [expr {$y + 0.085}]
    rect metal1 -43.56 [expr {$y - 0.115}] 43.56 [expr {$y + 0.115}]
}
set ring_top [expr {[row_y [expr {$rows - 1}]] + $ring}]

# vss: p-tap ring outside the n-well
# The contacts stop short of the corners, so that the tap and li overlap their ends (licon.7, li.5).
set tap_gap 0.9
set tap_x [expr {$well + $tap_gap + 0.145}]
set tap_y [expr {$well_top + $tap_gap + 0.145}]
proc ring_band {layer x y half {short 0}} {
    set xs [expr {$x - $short}]
    set ys [expr {$y - $short}]
    rect $layer [expr {-$xs - $half}] [expr {$y - $half}] [expr {$xs + $half}] [expr {$y + $half}]
    rect $layer [expr {-$xs - $half}] [expr {-$y - $half}] [expr {$xs + $half}] [expr {-$y + $half}]
    rect $layer [expr {-$x - $half}] [expr {-$ys - $half}] [expr {-$x + $half}] [expr {$ys + $half}]
    rect $layer [expr {$x - $half}] [expr {-$ys - $half}] [expr {$x + $half}] [expr {$ys + $half}]
}
ring_band mvpsubdiff $tap_x $tap_y 0.145
ring_band locali $tap_x $tap_y 0.085
ring_band mvpsubdiffcont $tap_x $tap_y 0.085 0.4
ring_band viali $tap_x $tap_y 0.085
ring_band metal1 $tap_x $tap_y 0.145

# ports
pin vin metal4 -$bus_end $bus_inner $bus_end $bus_outer 1
pin pg metal2 -2.0 $gate_bottom 2.0 [expr {$gate_bottom + 0.5}] 2
pin vout metal4 -$bus_end -$bus_outer $bus_end -$bus_inner 3
pin vw metal1 -2.0 [expr {$ring_top - 0.115}] 2.0 [expr {$ring_top + 0.115}] 4
pin vss metal1 -2.0 [expr {-$tap_y - 0.145}] 2.0 [expr {-$tap_y + 0.145}] 5

save swaytrack_pass
writeall force
gds write ../swaytrack_pass.gds
quit -noprompt
