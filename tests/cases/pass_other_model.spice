* swaytrack_pass, extracted by Magic
.subckt swaytrack_pass vin pg vout vw vss
X0 vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 ad=2 pd=10 as=3 ps=11 w=20 l=0.5
X1 vout pg vin vss sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=10 as=3 ps=11 w=20 l=0.5
.ends swaytrack_pass
