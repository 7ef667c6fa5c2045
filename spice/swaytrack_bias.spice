.subckt swaytrack_bias vin vss nb pb pc nc

* pmos mirror
XMp2 pb pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit source as diode, defines pb
XMp1 pcascode pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit source
XMp6 nb pc pcascode vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the pmos cascode

* nmos pair
XMn1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit sink as diode, defines nb
XMn6 pb nc ncascode vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the nmos cascode
XMn2a ncascode nb degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; K = 4 from four unit sinks
XMn2b ncascode nb degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2c ncascode nb degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2d ncascode nb degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 degeneration vss vss sky130_fd_pr__res_high_po w=0.35 l=30.5 ; 2 uA per branch at tt
* Cascode XMp1 and the K side so their drains stay put over the supply; without XMp6 and XMn6
* the current rises 19 % from 2.7 to 5.5 V. The 4 % left is mostly impact ionization in XMn6 above 4.5 V.

* nc generator
XMp3 nc pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit source
XMn3 nc nc nreplica vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the nmos cascode
XMn4 nreplica nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.1 l=4 ad=0.32 as=0.32 pd=2.78 ps=2.78 ; triode, sink at vdsat + 0.13 to 0.24 V

* pc generator
XMn5 pc nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit sink
XMp5 pc pc preplica vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the pmos cascode
XMp4 preplica pc vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4 ad=0.41 as=0.41 pd=3.38 ps=3.38 ; triode, source at vdsat + 0.12 to 0.26 V

* start-up kick
* Pull pc down together with pb: the pmos cascode XMp6 is the only path into nb.
XMs1 pb startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kick under 20 uA
XMs3 pc startup vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 startup nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit sink, outruns the leak
* start-up leak
* Tie the leak gates to vss, not to a bias line, so their gate capacitance does not couple vin onto nb.
XMl1 leak1 leak1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; diode drop, less leak at 5.5 V
XMl2 leak2 vss leak1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; leak under 0.3 uA at 5.5 V
XMl3 leak3 vss leak2 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl4 leak4 vss leak3 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl5 leak5 vss leak4 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl6 leak6 vss leak5 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl7 leak7 vss leak6 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl8 startup vss leak7 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
