.subckt swaytrack_trk vin vss pg eao eax vout fb

* mz, triode with its gate at pg, so its resistance follows the pass device's current
* it returns to vinf, the filtered supply below, with no dc current
* w/l 250 holds the phase margin at 100 uA at ff, -40 C, 5.5 V, where the pass device's vsg is lowest
XMZ zm pg vinf vinf sky130_fd_pr__pfet_g5v0d10v5 w=250 l=1 nf=20 ad=72.5 as=72.5 pd=11.6 ps=34.6

* r_s, 400 kOhm in series with mz
* floors r_z near 0.35 MOhm at heavy load, where mz alone would fall 500:1. Above that,
* the bottom plates of cc put a pole near the crossover at 50 mA once drawn.
XRS1 zm rs1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRS2 rs1 z vss sky130_fd_pr__res_high_po w=0.35 l=200

* r_fix, 3 MOhm, sets r_z at light load
* above 2 MOhm, because mz already conducts at 10 uA at 2.7 V
XRF1 vinf rf1 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRF4 rf3 z vss sky130_fd_pr__res_high_po w=0.35 l=750

* cc, 30 pF
* holds the zero under the crossover at 10 uA, 2.7 V and 85 C, where r_z is lowest
XCC1 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC2 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC3 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC4 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC5 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCC6 eao z sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* replica into the mirror input, cancels the supply ripple that cc brings to eao
XMZR zmr pg vinf vinf sky130_fd_pr__pfet_g5v0d10v5 w=250 l=1 nf=20 ad=72.5 as=72.5 pd=11.6 ps=34.6
XRSR1 zmr rsr1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRSR2 rsr1 zr vss sky130_fd_pr__res_high_po w=0.35 l=200
XRFR1 vinf rfr1 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRFR2 rfr1 rfr2 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRFR3 rfr2 rfr3 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRFR4 rfr3 zr vss sky130_fd_pr__res_high_po w=0.35 l=750
XCCR1 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR2 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR3 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR4 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR5 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCCR6 eax zr sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cf across r1, 8 pF, zero near 100 kHz
XCF1 vout fb sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XCF2 vout fb sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* supply filter for both branches, 2 MOhm and 10 pF, 20 us
* A falling vin draws dv/r_z out of cc and its replica at once, and above the mirror's 4 uA the
* mirror cuts off and the pass device lets go of the load. Filtered, the return falls slowly
* enough that cc can follow. It carries no dc current, and above 8 kHz it is an ac ground.
XRV1 vin rv1 vss sky130_fd_pr__res_high_po w=0.35 l=1000
XRV2 rv1 vinf vss sky130_fd_pr__res_high_po w=0.35 l=1000
XCV1 vinf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCV2 vinf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends swaytrack_trk
