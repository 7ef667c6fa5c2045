* swaytrack_pass, extracted by Magic
.subckt swaytrack_pass vin pg vout vw vss
X0 vout__m pg vin__n1 vw__b sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=20 l=0.5
X1 vin__n2 pg vout__m vw__b sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=20 l=0.5
X2 vout__m pg vin__n3 vw__b sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=20 l=0.5
R0 vin vin__n1 1
R1 vin__n1 vin__n2 4
R2 vin__n2 vin__n1 4
R3 vin__n2 vin__n3 4
R4 vout vout__m 0.5
R5 vw__b vw 3
C0 vin__n2 vout__m 1f
C1 vin__n3 vss 2f
C2 pg vout__m 4f
.ends swaytrack_pass
