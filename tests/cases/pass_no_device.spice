* swaytrack_pass, extracted by Magic
.subckt swaytrack_pass vin pg vout vw vss
R0 vin vin__n1 1
C0 vin vout 1f
.ends swaytrack_pass
