.subckt swaytrack_pass vin pg vout vw vss
* 330 fingers of 20 um, r_on under 4 ohm at ss, 85 C, vsg 2.4 V
* the n-well is its own port, so that the reverse block can hold it at the higher of vin and vout
XMP vout pg vin vw sky130_fd_pr__pfet_g5v0d10v5 w=6600 l=0.5 nf=330 ad=957 as=974.4 pd=6695.7 ps=6817.44
.ends swaytrack_pass
