.subckt swaytrack_buf vin vss eao pg
* diode of two pass fingers, pass mirrors it 165:1
XMD pg pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=41 ps=82
* sinks the 300 uA diode current at 50 mA with vgs near 1.35 V
XMN pg eao vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
* r_n, 150 kOhm: keeps pg low-impedance at light load
XRN1 vin rn1 vss sky130_fd_pr__res_high_po w=0.35 l=75
XRN2 rn1 pg vss sky130_fd_pr__res_high_po w=0.35 l=75
.ends swaytrack_buf
