.subckt swaytrack_div vout fb vss
* six equal 100 kOhm units, r1 = 2 units and r2 = 4 units, interleaved in layout
XR1A vout r1 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR1B r1 fb vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2A fb r2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2B r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2C r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XR2D r4 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends swaytrack_div
