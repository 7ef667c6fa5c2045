source layout/draw.tcl
set out build/layout/swaytrack_ea
file mkdir $out
cd $out
snap internal

# vias are painted after all wires, so that no later wire paints over a cut
set cuts {}
proc via1 {x y} { lappend ::cuts [list via1 $x $y] }
proc via2 {x y} { lappend ::cuts [list via2 $x $y] }
proc via3 {x y} { lappend ::cuts [list via3 $x $y] }
proc via4 {x y} { lappend ::cuts [list via4 $x $y] }
proc mcon {x y} { lappend ::cuts [list mcon $x $y] }

# pads and cut half widths of this block's vias
array set pads {mcon {0 0.2} via1 {0.22 0.22} via2 {0.25 0.25} via3 {0.3 0.3} via4 {0.6 0.8}}
array set cut_half {mcon 0.085 via1 0.13 via2 0.16 via3 0.2 via4 0.6}

proc paint_cuts {} {
    foreach cut $::cuts {
        lassign $cut kind x y
        via_pads $kind $x $y {*}$::pads($kind)
    }
    foreach cut $::cuts {
        lassign $cut kind x y
        via_cut $kind $x $y $::cut_half($kind)
    }
}

# m2 runs are kept per net, so that a short between nets is reported before extraction
set runs {}
proc m2 {net x1 y1 x2 y2} {
    if {$x1 == $x2} {
        rect metal2 [expr {$x1 - 0.15}] $y1 [expr {$x2 + 0.15}] $y2
    } else {
        rect metal2 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    }
    lappend ::runs [list $net [expr {min($x1, $x2) - 0.22}] [expr {min($y1, $y2) - 0.22}] \
        [expr {max($x1, $x2) + 0.22}] [expr {max($y1, $y2) + 0.22}]]
}

proc check_runs {} {
    set count [llength $::runs]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::runs $i] na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::runs $j] nb bx1 by1 bx2 by2
            if {$na eq $nb} continue
            if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
                puts "metal2 conflict: $na \[$ax1 $ay1 $ax2 $ay2\] $nb \[$bx1 $by1 $bx2 $by2\]"
            }
        }
    }
}

# each hook drops a metal2 run from a pin to its net's metal3 channel track, once every
# track has its height
set hooks {}
proc hook {channel net x y} { lappend ::hooks [list $channel $net $x $y] }

proc run_hooks {} {
    foreach item $::hooks {
        lassign $item channel net x y
        set track $::track($channel,$net)
        m2 $net $x $y $x $track
        via2 $x $track
        lappend ::reach($channel,$net) $x
    }
}

# via2 pads of one net closer than a run's width are joined on metal2
proc draw_tracks {} {
    foreach key [array names ::reach] {
        set xs [lsort -real $::reach($key)]
        set y $::track($key)
        rect metal3 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.25}]
        set net [lindex [split $key ,] 1]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a > 0.0 && $b - $a < 0.9} {
                rect metal2 $a [expr {$y - 0.25}] $b [expr {$y + 0.25}]
                lappend ::runs [list $net [expr {$a - 0.25}] [expr {$y - 0.25}] [expr {$b + 0.25}] [expr {$y + 0.25}]]
            }
        }
    }
}

# device cells

proc makecell {device args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load $cell
    select top cell
    set ::bbox($cell) [box values]
    load swaytrack_ea
    return $cell
}


# one-finger mos centred at (x, y), source on the left strip unless flipped
proc mos {kind w l x y {flip 0}} {
    set key $kind,$w,$l
    if {![info exists ::mos($key)]} {
        set ::mos($key) [makecell ${kind}fet_g5v0d10v5 w $w l $l nf 1]
    }
    place $::mos($key) $x $y
    set strip [expr {$l / 2.0 + 0.145}]
    set bar [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    set ring [expr {$w / 2.0 + ($kind eq "n" ? 0.965 : 1.01)}]
    set left [expr {$x - $strip}]
    set right [expr {$x + $strip}]
    if {$flip} { lassign [list $right $left] left right }
    return [dict create x $x y $y s $left d $right top [expr {$y + $w / 2.0}] bot [expr {$y - $w / 2.0}] \
        gtop [expr {$y + $bar}] gbot [expr {$y - $bar}] rtop [expr {$y + $ring}] rbot [expr {$y - $ring}] \
        edge [expr {$x + $l / 2.0 + 0.815}]]
}

# strip pin, its via near the end that the run leaves from
proc strip_pin {dev side dir} {
    set w [expr {[dict get $dev top] - [dict get $dev bot]}]
    if {$w < 1.5} {
        set y [dict get $dev y]
    } elseif {$dir eq "up"} {
        set y [expr {[dict get $dev top] - 0.6}]
    } else {
        set y [expr {[dict get $dev bot] + 0.6}]
    }
    via1 [dict get $dev $side] $y
    return [list [dict get $dev $side] $y]
}

proc gate_pin {dev dir} {
    set y [dict get $dev [expr {$dir eq "up" ? "gtop" : "gbot"}]]
    via1 [dict get $dev x] $y
    return [list [dict get $dev x] $y]
}


load swaytrack_ea
cellname delete (UNNAMED)

# nmos cells keep their own guard rings 0.6 um apart, because shared rings leave the
# tip implants of neighbouring devices under their 0.7 um spacing
proc pitch {l1 l2} { return [expr {$l1 / 2.0 + 2.4 + $l2 / 2.0}] }
# pmos cells share their guard rings
proc ppitch {l1 l2} { return [expr {$l1 / 2.0 + 1.63 + $l2 / 2.0}] }
# pmos cells in wells of different nets keep their n-wells 2 um apart (nwell.8)
proc wpitch {l1 l2} { return [expr {$l1 / 2.0 + 4.58 + $l2 / 2.0}] }

# row a: nmos sinks, mirror and clamps
# tail 3 x 8/4, reset sink 48/4 as six 8/4 units, bleed 0.8/4 under 0.8/1, mirror 16/4 and
# cascode 16/1 as halves of 8 in abba order, clamps 2/1
set ya 5.29
set xa 3.14
set rowa {}
foreach {name w l} {
    mt1 8 4  mt2 8 4  mt3 8 4
    mr4a 8 4  mr4b 8 4  mr4c 8 4  mr4d 8 4  mr4e 8 4  mr4f 8 4
    mb2 0.8 4  mb1 0.8 1
    mm1a 8 4  mm2a 8 4  mm2b 8 4  mm1b 8 4
    mk1a 8 1  mk2a 8 1  mk2b 8 1  mk1b 8 1
    mr5 2 1  mr6 2 1
} {
    if {[info exists lprev]} { set xa [expr {$xa + [pitch $lprev $l]}] }
    set dev($name) [mos n $w $l $xa $ya]
    set lprev $l
    lappend rowa $name
}
unset lprev

# tracks of the lower channel, row a's drains below the band's pins
set y [expr {$ya + 6.5}]
foreach net {m1 m2 nc rst eax eao tail ssn vss fb pc vref} {
    set track(low,$net) $y
    set y [expr {$y + 1.0}]
}
set yband [expr {$y + 0.7}]

# vss rail over the bottom ring of the 8 um devices
set rail [dict get $dev(mt1) rbot]
rect metal1 [expr {[dict get $dev(mt1) x] - 2.815}] [expr {$rail - 0.2}] \
    [expr {[dict get $dev(mr6) edge]}] [expr {$rail + 0.2}]
foreach name $rowa {
    if {$name in {mb2 mb1 mr5 mr6}} continue
    mcon [dict get $dev($name) x] $rail
}

# nb on one metal1 gate line along the bottom bars of the tail, reset sink and bleed
set gate [dict get $dev(mt1) gbot]
rect metal1 [expr {[dict get $dev(mt1) x] - 1.98}] [expr {$gate - 0.115}] \
    [expr {[dict get $dev(mb2) x] + 0.15}] [expr {$gate + 0.115}]
rect metal1 [expr {[dict get $dev(mb2) x] - 0.15}] [expr {$gate - 0.115}] \
    [expr {[dict get $dev(mb2) x] + 0.15}] [dict get $dev(mb2) gbot]
pin nb metal1 [dict get $dev(mt2) x] $gate [dict get $dev(mt2) x] $gate

foreach {name drain} {
    mt1 tail mt2 tail mt3 tail
    mr4a rst mr4b rst mr4c rst mr4d rst mr4e rst mr4f rst
    mm1a m1 mm2a m2 mm2b m2 mm1b m1
} {
    lassign [strip_pin $dev($name) s down] x y
    m2 vss $x $y $x $rail
    via1 $x $rail
    lassign [strip_pin $dev($name) d up] x y
    hook low $drain $x $y
}

# bleed pair, mb joined on metal2
lassign [strip_pin $dev(mb2) s down] x y
m2 vss $x $y $x $rail
via1 $x $rail
lassign [strip_pin $dev(mb2) d up] x1 y
lassign [strip_pin $dev(mb1) s up] x2 y
m2 mb $x1 $y $x2 $y
lassign [gate_pin $dev(mb1) up] x y
hook low nc $x $y
lassign [strip_pin $dev(mb1) d up] x y
hook low eao $x $y

# mirror gates on eax, cascode gates on nc, both from the top bars
foreach name {mm1a mm2a mm2b mm1b} {
    lassign [gate_pin $dev($name) up] x y
    hook low eax $x $y
}
foreach {name source drain} {
    mk1a m1 eax  mk2a m2 eao  mk2b m2 eao  mk1b m1 eax
} {
    lassign [gate_pin $dev($name) up] x y
    hook low nc $x $y
    lassign [strip_pin $dev($name) s up] x y
    hook low $source $x $y
    lassign [strip_pin $dev($name) d up] x y
    hook low $drain $x $y
}

# soft-start and output clamps, gates on rst
foreach {name drain} {mr5 ssn mr6 eao} {
    lassign [strip_pin $dev($name) s down] x y
    m2 vss $x $y $x $rail
    via1 $x $rail
    lassign [gate_pin $dev($name) up] x y
    hook low rst $x $y
    lassign [strip_pin $dev($name) d up] x y
    hook low $drain $x $y
}

# rail to the vss track along the first ring
set x [expr {[dict get $dev(mt1) x] - 2.815}]
via1 $x $rail
hook low vss $x $rail

# corridor left of the input pair for the soft-start resistor's ends, the vss link between the
# channels and the ssn drop from the capacitor
set xcorridor 3.4

# input pair, 60/2 each as halves of 30/2, common centroid abba between two dummies
set x [expr {$xcorridor + 1.5 + 2.14}]
set yb [expr {$yband + 16.29}]
foreach {name gnet dnet flip} {
    md1 vss vss 0  m1a ssn f1 0  m2a fb f2 0  m2b fb f2 1  m1b ssn f1 1  md2 vss vss 1
} {
    set dev($name) [mos n 30 2 $x $yb $flip]
    set x [expr {$x + [pitch 2 2]}]
    lassign [gate_pin $dev($name) down] gx gy
    hook low $gnet $gx $gy
    lassign [strip_pin $dev($name) s down] sx sy
    if {$dnet eq "vss"} {
        hook low vss $sx $sy
        lassign [strip_pin $dev($name) d down] dx dy
        hook low vss $dx $dy
        # ring tap on the dummy's source run
        mcon $sx [dict get $dev($name) rbot]
        via1 $sx [dict get $dev($name) rbot]
    } else {
        hook low tail $sx $sy
        lassign [strip_pin $dev($name) d up] dx dy
        hook high $dnet $dx $dy
    }
}
set xb_end [expr {$x - [pitch 2 2] + 2.14}]

# folding sources 28/4 and pmos cascodes 28/1, each as halves of 14 in abba order
# the cascodes sit in wells of their own on f1, f2 and f1 again, the sources in one well on vin
# the gap is 1 um over the minimum, so that the drain run of mc1b clears the clamps of row a
set yc [expr {$yband + 8.485}]
set x [expr {$xb_end + 4.0 + 3.29}]
set wells {}
set wprev ""
foreach {name l flip well} {
    mf1a 4 0 vin  mf2a 4 0 vin  mf2b 4 1 vin  mf1b 4 1 vin
    mc1a 1 0 f1  mc2a 1 0 f2  mc2b 1 1 f2  mc1b 1 1 f1
} {
    if {$well eq $wprev} {
        set x [expr {$x + [ppitch $lprev $l]}]
        lset wells end [concat [lindex $wells end] $name]
    } else {
        if {$wprev ne ""} { set x [expr {$x + [wpitch $lprev $l]}] }
        lappend wells [list $name]
    }
    set dev($name) [mos p 14 $l $x $yc $flip]
    set lprev $l
    set wprev $well
}
unset lprev

# metal1 over the top ring of every well, tapped at each device
set vrail [dict get $dev(mf1a) rtop]
foreach group $wells {
    set first $dev([lindex $group 0])
    set last $dev([lindex $group end])
    set left [expr {[dict get $first x] - ([dict get $first edge] - [dict get $first x])}]
    rect metal1 $left [expr {$vrail - 0.2}] [dict get $last edge] [expr {$vrail + 0.2}]
    foreach name $group {
        mcon [expr {[dict get $dev($name) x] + 0.6}] $vrail
    }
}

foreach {name fold} {mf1a f1 mf2a f2 mf2b f2 mf1b f1} {
    lassign [strip_pin $dev($name) s up] x y
    via1 $x $vrail
    hook high vin $x $y
    lassign [gate_pin $dev($name) up] x y
    hook high pb $x $y
    lassign [strip_pin $dev($name) d up] x y
    hook high $fold $x $y
}
# each cascode's source run also takes its well ring
foreach {name fold out} {
    mc1a f1 eax  mc2a f2 eao  mc2b f2 eao  mc1b f1 eax
} {
    lassign [strip_pin $dev($name) s up] x y
    via1 $x $vrail
    hook high $fold $x $y
    lassign [gate_pin $dev($name) down] x y
    hook low pc $x $y
    lassign [strip_pin $dev($name) d down] x y
    hook low $out $x $y
}
set xc_end [expr {[dict get $dev(mc1b) x] + 0.5 + 1.29}]

# reset pull-up string, eight 0.42/20 pmos stacked on shared rings, mr1 on top
set xr [expr {$xc_end + 3.0 + 11.29}]
set y [expr {$yband + 1.695}]
set chain {mr11 1 mr10 0 mr9 1 mr8 0 mr7 1 mr3 0 mr2 1 mr1 0}
foreach {name flip} $chain {
    set dev($name) [mos p 0.42 20 $xr $y $flip]
    set y [expr {$y + 2.44}]
}

# series links alternate sides, each drain to the next source
set order {mr1 mr2 mr3 mr7 mr8 mr9 mr10 mr11}
for {set i 0} {$i < 7} {incr i} {
    set upper $dev([lindex $order $i])
    set lower $dev([lindex $order [expr {$i + 1}]])
    set x [dict get $upper d]
    via1 $x [dict get $upper y]
    via1 $x [dict get $lower y]
    m2 rs$i $x [dict get $upper y] $x [dict get $lower y]
}
lassign [strip_pin $dev(mr11) d down] x y
hook low rst $x $y

# diode mr1, top gate bar to its drain
set x [dict get $dev(mr1) d]
set y [dict get $dev(mr1) gtop]
via1 $xr $y
m2 rs0 $xr $y $x $y
m2 rs0 $x $y $x [dict get $dev(mr1) y]

# the other gates on vss, from the bottom bars
foreach name {mr2 mr3 mr7 mr8 mr9 mr10 mr11} {
    via1 $xr [dict get $dev($name) gbot]
}
hook low vss $xr [dict get $dev(mr2) gbot]

# vin rail on the left ring, with mr1's source bridged to it on metal1
set xring [expr {$xr - 10.815}]
set ring_bot [dict get $dev(mr11) rbot]
set ring_top [dict get $dev(mr1) rtop]
rect metal1 [expr {$xring - 0.2}] $ring_bot [expr {$xring + 0.2}] $ring_top
foreach {name flip} $chain {
    mcon $xring [dict get $dev($name) y]
}
set y [dict get $dev(mr1) y]
rect metal1 [expr {$xring - 0.2}] [expr {$y - 0.21}] [expr {[dict get $dev(mr1) s] + 0.115}] [expr {$y + 0.21}]
via1 $xring $ring_top
hook high vin $xring $ring_top

# reset coupling capacitor, 10 x 10 um mim, top plate rst
set xcr [makecell cap_mim_m3_1 w 10 l 10 nx 1 ny 1]
lassign $bbox($xcr) bx1 by1 bx2 by2
set ycr [expr {$ring_top + 2.5 + $by2 / 200.0}]
place $xcr $xr $ycr
rect metal4 [expr {$xr - 3.0}] [expr {$track(low,rst) - 0.5}] [expr {$xr - 2.0}] $ycr
via3 [expr {$xr - 2.5}] $track(low,rst)
lappend reach(low,rst) [expr {$xr - 2.5}]
set ycr_top [expr {$ycr + $by2 / 200.0}]

# upper channel
set band_top [expr {max($yb + 16.29, $yc + 8.485, $ycr_top)}]
set y [expr {$band_top + 1.5}]
foreach net {vin f1 f2 pb} {
    set track(high,$net) $y
    set y [expr {$y + 1.0}]
}
set track(high,vss) [expr {$y + 0.5}]

# xcr bottom plate straight up to the vin track
rect metal3 [expr {$xr - 1.0}] [expr {$ycr + 4.0}] [expr {$xr + 1.0}] $track(high,vin)
lappend reach(high,vin) $xr

# vss between the channels
hook high vss $xcorridor $track(low,vss)
via2 $xcorridor $track(low,vss)
lappend reach(low,vss) $xcorridor

# soft-start capacitor, 15 pF as three columns of m3_1 under m3_2, with vss on metal3 and metal5
# and ssn on the metal4 between them
# the upper plate is 2.4 um narrower, so that its metal4 plate and contact keep 0.4 um (met4.5b)
# from the metal4 tap of the lower plate, and the lower top-plate contact is cut back to lie
# inside the upper plate (cap2m.8)
set width_low 34.9
set width_high [expr {$width_low - 2.4}]
set length 36.7
set pitch_cap [expr {$width_low + 3.06}]
set cs_low [makecell cap_mim_m3_1 w $width_low l $length nx 1 ny 1 ccov +90]
set cs_high [makecell cap_mim_m3_2 w $width_high l $length nx 1 ny 1]
set low_left [expr {[lindex $bbox($cs_low) 0] / 200.0 + 0.2}]
set high_left [expr {[lindex $bbox($cs_high) 0] / 200.0 + 0.4}]
set plate_bot [expr {$track(high,vss) + 1.5}]
set cap_bot [expr {$plate_bot + 0.2}]
set cap_top [expr {$cap_bot + $length}]
set ym [expr {$cap_bot + $length / 2.0}]
set columns {}
for {set i 0} {$i < 3} {incr i} {
    set left [expr {0.25 + $i * $pitch_cap}]
    place $cs_low [expr {$left - $low_left}] $ym
    place $cs_high [expr {$left - $high_left}] $ym
    lappend columns $left
}
set first [lindex $columns 0]
set last [lindex $columns end]
set cap_roof [expr {$cap_top + 3.7}]

# lower plates joined on metal3 down to the vss track
rect metal3 [expr {$first - 0.2}] [expr {$track(high,vss) - 0.25}] [expr {$last + $width_low + 1.66}] $cap_roof

# middle plates joined below the array, clear of the metal4 taps of the lower plates, then down
# to the ssn track
rect metal4 [expr {$first - 0.4}] [expr {$plate_bot - 0.9}] [expr {$last + $width_high + 3.09}] [expr {$plate_bot - 0.3}]
foreach left $columns {
    rect metal4 [expr {$left - 0.4}] [expr {$plate_bot - 0.9}] [expr {$left + $width_high + 3.09}] [expr {$cap_bot - 0.3}]
}
set x [expr {$xcorridor + 1.5}]
rect metal4 [expr {$x - 0.5}] [expr {$track(low,ssn) - 0.5}] [expr {$x + 0.5}] [expr {$plate_bot - 0.3}]
via3 $x $track(low,ssn)
lappend reach(low,ssn) $x

# upper plates joined on metal5 above the array and dropped to the lower plates at each column
set bar [expr {$cap_top + 2.9}]
rect metal5 [expr {$first + 0.08}] [expr {$bar - 0.8}] [expr {$last + $width_high - 0.08}] $cap_roof
foreach left $columns {
    rect metal5 [expr {$left + 0.08}] [expr {$cap_top - 1.0}] [expr {$left + $width_high - 0.08}] $cap_roof
    set x [expr {$left + $width_high / 2.0}]
    rect metal4 [expr {$x - 0.6}] [expr {$bar - 0.6}] [expr {$x + 1.6}] [expr {$bar + 0.6}]
    via4 $x $bar
    via3 [expr {$x + 1.3}] $bar
}

# soft-start resistor, 0.35 x 2000 um high-po as one snake of 56 segments under the metal3 plate
# The vref end leaves below the snake, so that no other net runs over the resistor body.
set segments 56
set segment_length 35.66
set snake [makecell res_high_po_0p35 w 0.35 l $segment_length nx $segments snake 1]
lassign $bbox($snake) bx1 by1 bx2 by2
set half_w [expr {$bx2 / 200.0}]
set half_h [expr {$by2 / 200.0}]
set yroute [expr {$track(high,vss) + 0.9}]
set xs [expr {$first + $half_w}]
set ys [expr {$yroute + 0.5 + $half_h}]
place $snake $xs $ys
set end [expr {($segments / 2 - 0.5) * 0.83}]
set yend [expr {$ys - $segment_length / 2.0 + 1.08}]
foreach side {-1 1} {
    set x [expr {$xs + $side * $end}]
    mcon $x $yend
    via1 $x $yend
}
set x [expr {$xs - $end}]
hook low ssn $x $yend
set xvref [expr {$x + 1.15}]
set x [expr {$xs + $end}]
m2 vref $x $yend $x $yroute
m2 vref $x $yroute $xvref $yroute
hook low vref $xvref $yroute

# wiring
run_hooks
draw_tracks
check_runs

# labels just inside each track's left end, clear of its vias
foreach {net channel} {vin high pb high vss low vref low fb low eao low eax low pc low nc low} {
    set x [expr {[lindex [lsort -real $reach($channel,$net)] 0] - 0.4}]
    pin $net metal3 $x $track($channel,$net) $x $track($channel,$net)
}
foreach net {ssn rst} {
    set x [expr {[lindex [lsort -real $reach(low,$net)] 0] - 0.4}]
    tag $net metal3 $x $track(low,$net) $x $track(low,$net)
}

paint_cuts

select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "swaytrack_ea: %.2f x %.2f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]

save swaytrack_ea
writeall force
gds write ../swaytrack_ea.gds
quit -noprompt
