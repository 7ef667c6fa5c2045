.subckt swaytrack_ea vin vss vref fb eao eax nb pb pc nc

* soft start, 2 MOhm and 15 pF, tau 30 us
* A quarter less capacitance for the area budget. The larger resistor keeps the line-step kick
* through the pair's overlap capacitance near 4 mV, where 3 MOhm with 10 pF would double it.
XRS1 vref ss1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRS2 ss1 ss2 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRS3 ss2 ss3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRS4 ss3 ssn vss sky130_fd_pr__res_high_po w=0.35 l=500
* m3_1 under m3_2 with vss on the outer plates (metal3 and metal5), so ssn on the metal4
* between them faces no substrate, and the resistor lies under the metal3 plate
XCS1 ssn vss sky130_fd_pr__cap_mim_m3_1 w=34.9 l=36.7
XCS2 ssn vss sky130_fd_pr__cap_mim_m3_1 w=34.9 l=36.7
XCS3 ssn vss sky130_fd_pr__cap_mim_m3_1 w=34.9 l=36.7
XCS4 vss ssn sky130_fd_pr__cap_mim_m3_2 w=32.5 l=36.7
XCS5 vss ssn sky130_fd_pr__cap_mim_m3_2 w=32.5 l=36.7
XCS6 vss ssn sky130_fd_pr__cap_mim_m3_2 w=32.5 l=36.7

* soft-start reset
* rst follows a vin rise through XCR and is held up by a weak always-on pmos string until a unit
* sink pulls it low once nb is up, so the soft-start capacitor is emptied at every supply rise
* even with vref already present. The string has a diode drop and eight long devices so that
* its current stays well under the unit sink at 5.5 V; three devices without the diode gave
* 1.9 uA at ss, -40 C, 5.5 V, beat the 1.3 uA sink there and held the regulator off.
XCR rst vin sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, lifts rst with a fast vin edge
XMR1 rs1 rs1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; diode drop, pull-up 0.22 uA at 5.5 V
XMR2 rs2 vss rs1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR3 rs3 vss rs2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR7 rs4 vss rs3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR8 rs5 vss rs4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR9 rs6 vss rs5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR10 rs7 vss rs6 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR11 rst vss rs7 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMR4 rst nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=4 ad=14 as=14 pd=97 ps=97
XMR5 ssn rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=5.2 ps=5.2
XMR6 eao rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=5.2 ps=5.2

* tail, three unit sinks, 6 uA
XMT1 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
XMT2 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17
XMT3 tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17

* input pair, 120 um2 each, weak inversion for gm near 90 uS
XM1 f1 ssn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=121 ps=121
XM2 f2 fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=2 ad=17.4 as=17.4 pd=121 ps=121

* folding sources, 3.5 units, 7 uA each
XMF1 f1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 ad=8.1 as=8.1 pd=57 ps=57
XMF2 f2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=28 l=4 ad=8.1 as=8.1 pd=57 ps=57

* pmos cascodes, each in its own n-well on its source
* Near 4 V across a cascode its impact ionization current rises steeply with the drain voltage.
* With the well on vin that current reached eao from vin past the cascode, and cut the gain to
* 67.5 dB at sf, high passives, 5.5 V, 85 C. With the well on the source it is drawn through the
* folding node, where the cascode holds it like its own channel current.
XMC1 eax pc f1 f1 sky130_fd_pr__pfet_g5v0d10v5 w=28 l=1 ad=8.1 as=8.1 pd=57 ps=57 ; pc replica density, the body tie adds 0.1 V to the source's vds
XMC2 eao pc f2 f2 sky130_fd_pr__pfet_g5v0d10v5 w=28 l=1 ad=8.1 as=8.1 pd=57 ps=57

* wide-swing nmos cascode mirror, 4 uA a side at unit density
XMK1 eax nc m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.6 as=4.6 pd=33 ps=33
XMK2 eao nc m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.6 as=4.6 pd=33 ps=33
XMM1 m1 eax vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.6 as=4.6 pd=33 ps=33
XMM2 m2 eax vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.6 as=4.6 pd=33 ps=33

* bleed on eao, about 0.2 uA
* holds the output low while the pair is cut off below its common-mode range, so the pass
* device stays off during soft start. The cascode keeps its output resistance off eao, because
* a plain sink took 2.1 dB of gain at ff, 85 C and left it under 70 dB.
XMB1 eao nc mb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=1 ad=0.23 as=0.23 pd=3.2 ps=3.2
XMB2 mb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.23 as=0.23 pd=3.2 ps=3.2

.ends swaytrack_ea
