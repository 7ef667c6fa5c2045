.subckt swaytrack_trk vin vss pg eao eax vout fb

* mz, triode with its gate at pg, so its resistance follows the pass device's current
* w/l 35 puts the knee near 100 uA, where mz falls to about r_fix
XMZ zm pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=35 l=1 ad=10.2 as=10.2 pd=70.6 ps=70.6

* r_s, 600 kOhm in series with mz
* floors r_z near 0.45 MOhm at heavy load, where mz alone would fall 500:1
XRS1 zm rs1 vss sky130_fd_pr__res_high_po w=0.35 l=300
XRS2 rs1 z vss sky130_fd_pr__res_high_po w=0.35 l=300

* r_fix, 2 MOhm, sets r_z at light load
XRF1 vin rf1 vss sky130_fd_pr__res_high_po w=0.35 l=667
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=667
XRF3 rf2 z vss sky130_fd_pr__res_high_po w=0.35 l=667

* cc, 15 pF
XCC1 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC2 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC3 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* replica into the mirror input, cancels the supply ripple that cc brings to eao
XMZR zmr pg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=35 l=1 ad=10.2 as=10.2 pd=70.6 ps=70.6
XRSR1 zmr rsr1 vss sky130_fd_pr__res_high_po w=0.35 l=300
XRSR2 rsr1 zr vss sky130_fd_pr__res_high_po w=0.35 l=300
XRFR1 vin rfr1 vss sky130_fd_pr__res_high_po w=0.35 l=667
XRFR2 rfr1 rfr2 vss sky130_fd_pr__res_high_po w=0.35 l=667
XRFR3 rfr2 zr vss sky130_fd_pr__res_high_po w=0.35 l=667
XCCR1 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR2 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR3 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cf across r1, 8 pF, zero near 100 kHz
XCF1 vout fb sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF2 vout fb sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends swaytrack_trk
