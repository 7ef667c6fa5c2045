source layout/draw.tcl
cd build/layout/swaytrack_buf

# diode: two 20 um fingers, drain in the middle, gate contacts on top only
set diode [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
    w 20 l 0.5 nf 2 topc 1 botc 0]

# sink: two 10 um fingers of l = 1, drain in the middle, gate contacts below only
set sink [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w 10 l 1 nf 2 topc 0 botc 1]

# r_n: nine 16.67 um segments joined in series by jumpers
set segments 9
set rn [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 16.67 nx $segments hv_guard 1]

# offsets from here on are the generated cells' own, measured from their centres

# sink below, diode above on the same axis, so the drains meet in one straight pg strip
set yn 0
set yp 17.695
place $sink 0 $yn
place $diode 0 $yp

# r_n beside the diode, its first segment's lower end level with the pg bar
set xr 6.65
set yr 15.5
place $rn $xr $yr

# pg: drain to drain, then across to r_n
rect metal1 -0.115 [expr {$yn + 5.155}] 0.115 [expr {$yp - 10.18}]
set x0 [expr {$xr - 0.415 * ($segments - 1)}]
rect metal1 -0.115 6.0 [expr {$x0 + 0.125}] 6.4

# diode connection: both gate contacts to the drain
rect metal1 -0.625 [expr {$yp + 10.025}] 0.625 [expr {$yp + 10.255}]
rect metal1 -0.115 [expr {$yp + 9.82}] 0.115 [expr {$yp + 10.025}]

# sink gates joined and led out to the left
rect metal1 -2.6 [expr {$yn - 5.235}] 1.125 [expr {$yn - 5.005}]

# sources tied to their guard rings in local interconnect
foreach dy {-8 -3 2 7} {
    set y [expr {$yp + $dy}]
    rect locali -1.545 $y -0.705 [expr {$y + 0.5}]
    rect locali 0.705 $y 1.545 [expr {$y + 0.5}]
}
foreach dy {-4 0 3.5} {
    set y [expr {$yn + $dy}]
    rect locali -2.045 $y -1.205 [expr {$y + 0.5}]
    rect locali 1.205 $y 2.045 [expr {$y + 0.5}]
}

# r_n jumpers, alternately on top and below
for {set i 0} {$i < $segments - 1} {incr i} {
    set xa [expr {$x0 + 0.83 * $i - 0.125}]
    set xb [expr {$xa + 1.08}]
    if {$i % 2 == 0} {
        rect metal1 $xa [expr {$yr + 8.28}] $xb [expr {$yr + 10.385}]
    } else {
        rect metal1 $xa [expr {$yr - 10.385}] $xb [expr {$yr - 8.28}]
    }
}

# vin strap on the diode's ring, down to the last segment
set x8 [expr {$x0 + 0.83 * ($segments - 1)}]
rect mcon -1.2 [expr {$yp + 10.75}] 1.2 [expr {$yp + 10.92}]
rect metal1 -1.6 [expr {$yp + 10.72}] [expr {$x8 + 0.125}] [expr {$yp + 11.12}]
rect metal1 [expr {$x8 - 0.125}] [expr {$yr + 8.28}] [expr {$x8 + 0.125}] [expr {$yp + 11.12}]

# vss strap on the sink's ring, up to the ring of r_n
rect mcon -1.7 [expr {$yn - 5.895}] 1.7 [expr {$yn - 5.725}]
rect mcon [expr {$xr - 0.6}] [expr {$yr - 11.125}] [expr {$xr + 0.6}] [expr {$yr - 10.955}]
rect metal1 -2.1 [expr {$yn - 6.125}] [expr {$xr + 0.7}] [expr {$yn - 5.695}]
rect metal1 [expr {$xr - 0.7}] [expr {$yn - 6.125}] [expr {$xr + 0.7}] [expr {$yr - 10.925}]

# ports
pin vin metal1 -1.6 [expr {$yp + 10.72}] -1.0 [expr {$yp + 11.12}] 1
pin vss metal1 -2.1 [expr {$yn - 6.125}] -1.5 [expr {$yn - 5.695}] 2
pin eao metal1 -2.6 [expr {$yn - 5.235}] -2.2 [expr {$yn - 5.005}] 3
pin pg metal1 -0.115 6.0 0.115 6.4 4

save swaytrack_buf
writeall force
gds write ../swaytrack_buf.gds
quit -noprompt
