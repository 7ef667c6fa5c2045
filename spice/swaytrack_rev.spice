.subckt swaytrack_rev vin vout vss pg vw eao
* bias, about 0.8 uA from vout
* Fed from the regulated output, so the current stays put over the whole input range and at the
* crossing, where vout is 1.75 to 1.8 V. No stack of an nmos and a pmos diode runs there at ss, -40 C.
XRB1 vout rb1 vss sky130_fd_pr__res_high_po w=0.35 l=540
XRB2 rb1 nr vss sky130_fd_pr__res_high_po w=0.35 l=540
XNB nr nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=21 ps=21 ; ten unit sinks

* start-up leak from the well, a fraction of the bias
* It keeps the comparator biased while the output is still low or, in an operating-point search,
* negative. Without it the searches at ss, -40 C failed at random in the stability, supply
* rejection, line and start-up benches and fell back to a transient that left the output at -4 V.
XLK1 lk1 lk1 vw vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; diode drop, less leak at 5.5 V
XLK2 lk2 vss lk1 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLK3 lk3 vss lk2 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLK4 lk4 vss lk3 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLK5 lk5 vss lk4 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLK6 lk6 vss lk5 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLK7 lk7 vss lk6 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4
XLK8 nr vss lk7 vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.4 ps=1.4

* common-gate comparator of vout against vin
* The sinks are in strong inversion so their mismatch stays small, and 24 against 15.5 units leave
* mb carrying more than its sink until vout is 9 to 16 mV above vin. Their 3.2 uA in all sets the
* speed, because mb's channel charge must leave x before it saturates.
XMA g g vout vw sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161
XRA g ga vss sky130_fd_pr__res_high_po w=0.35 l=54 ; 55 kOhm, drops the cascode's gate 0.1 V
XN1 ga nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 ad=7 as=7 pd=49 ps=49
XMB x g vin vw sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161
XMC d ga x vw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=21 ps=21 ; holds x under vout, mb saturated at the trip
XN2 d nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15.5 l=20 ad=4.5 as=4.5 pd=32 ps=32

* release while vin is a threshold above vout
* Without the bias, while vout is still low at start-up or in an operating-point search, nothing
* else drives d: it fell while g floated up, and false trips tied the well to vout.
XMR d vout vin vw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* hysteresis, two more units on d while tripped
XN3 h nr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.6 ps=4.6
XN4 d trip h vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* inverters on vw, no static current
XP5 trip d vw vw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XN5 trip d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XP6 tripb trip vw vw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XN6 tripb trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XP7 wsel tripb vw vw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=17 ps=17
XN7 wsel tripb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6

* pass gate pulled to vout and eao to ground while tripped
* The pull-up takes its charge from vout, where the output capacitor supplies it, because vw
* holds only a few picofarads of well.
XPU pg tripb vout vw sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=14.5 as=17.4 pd=122 ps=145
XNE eao trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* well switches
* from vin, under 80 ohm at 2.05 V, ss, 85 C, for the buffer's diode current in dropout
XSI vw wsel vin vw sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=458 ps=458
XSO vw tripb vout vw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=41 ps=41
.ends swaytrack_rev
