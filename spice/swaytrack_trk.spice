.subckt swaytrack_trk vin vss pg eao eax vout fb

* mz, four triode pmos in series, so that r_z follows the pass device's current
* l = 0.5 um as in the pass device, so mz shares its threshold and its temperature behaviour
* and grows stronger in the cold, where the loop gain is highest. W/L = 20 for the stack puts
* r_z near 1.3 MOhm at 10 uA. Four in series give the replica 80 um2 of gate to match.
* mz returns to vinf, the filtered supply below, with no dc current
XMZ1 zm gz zm1 vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMZ2 zm1 gz zm2 vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMZ3 zm2 gz zm3 vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMZ4 zm3 gz vinf vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* gate divider, 2 % of pg to vout
* The pass device's drain voltage lowers its source-gate voltage at a given current by about
* 16 mV/V, which left mz three to five times weaker at 5.5 V than at 2.7 V. Raising mz's
* source-gate voltage by 2 % of pg - vout cancels that. It draws at most 0.7 uA from pg.
XRG1 pg gz vss sky130_fd_pr__res_high_po w=0.35 l=100
XRG2 gz vout vss sky130_fd_pr__res_high_po w=0.35 l=4900

* r_s, 300 kOhm in series with mz
* floors r_z near 0.28 MOhm at heavy load. Above that, the parasitic capacitance of z and eao
* puts a pole near the 0.5 MHz crossover at 50 mA, 5.5 V and -40 C.
XRS1 zm rs1 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRS2 rs1 z vss sky130_fd_pr__res_high_po w=0.35 l=150

* r_fix, 3 MOhm, bounds r_z at light load and with no load
XRF1 vinf rf1 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRF4 rf3 z vss sky130_fd_pr__res_high_po w=0.35 l=750

* cc, 30 pF
* holds the zero under the crossover at 10 uA, 2.7 V and 85 C, where r_z is lowest
* stacked, z on the m3_1 bottom plate and on the m3_2 top plate, eao on the metal4 between
XCC1 eao z sky130_fd_pr__cap_mim_m3_1 w=60.82 l=125
XCC2 z eao sky130_fd_pr__cap_mim_m3_2 w=59.22 l=124.6

* replica into the mirror input, cancels the supply ripple that cc brings to eao
XMZR1 zmr gz zmr1 vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMZR2 zmr1 gz zmr2 vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMZR3 zmr2 gz zmr3 vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMZR4 zmr3 gz vinf vinf sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSR1 zmr rsr1 vss sky130_fd_pr__res_high_po w=0.35 l=150
XRSR2 rsr1 zr vss sky130_fd_pr__res_high_po w=0.35 l=150
XRFR1 vinf rfr1 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRFR2 rfr1 rfr2 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRFR3 rfr2 rfr3 vss sky130_fd_pr__res_high_po w=0.35 l=750
XRFR4 rfr3 zr vss sky130_fd_pr__res_high_po w=0.35 l=750
XCCR1 eax zr sky130_fd_pr__cap_mim_m3_1 w=60.82 l=125
XCCR2 zr eax sky130_fd_pr__cap_mim_m3_2 w=59.22 l=124.6

* cf across r1, 8 pF, zero near 100 kHz
* vout on the outer plates, so that the divider below them faces a quiet node
XCF1 fb vout sky130_fd_pr__cap_mim_m3_1 w=16.6 l=125
XCF2 vout fb sky130_fd_pr__cap_mim_m3_2 w=15.8 l=124.6

* supply filter for both branches, 400 kOhm and 10 pF
* A falling vin draws dv/r_z out of cc and its replica at once, and above the mirror's 4 uA the
* mirror cuts off and the pass device lets go of the load. Filtered, the return falls slowly
* enough that cc can follow. It carries no dc current. Every supply change also recharges cc
* and its replica through it, and mz's drive is off by vin - vinf until it has. 2 MOhm left
* 1.2 V of lag 200 us after a ramp to 5.5 V and rang the loop at 50 mA. 400 kOhm leaves under
* 0.4 V at 200 us and 12 mV at 400 us, and keeps the line step within 20 mV.
XRV1 vin rv1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRV2 rv1 vinf vss sky130_fd_pr__res_high_po w=0.35 l=200
XCV1 vinf vss sky130_fd_pr__cap_mim_m3_1 w=20.47 l=125
XCV2 vss vinf sky130_fd_pr__cap_mim_m3_2 w=19.67 l=124.6

.ends swaytrack_trk
