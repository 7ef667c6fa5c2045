* swaytrack biasup: bias start-up from a 10 us supply ramp, no operating point
.include spice/swaytrack.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
rload vout 0 180

* unit nmos leg on nb
vleg vin legd 0
xleg legd xdut.xcore.nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.3 as=2.3 pd=17 ps=17

.control
save i(vleg)
tran 0.2u 200u uic
let ileg = i(vleg)
meas tran ileg_end find ileg at=200u
let ibias_ua = ileg_end*1e6
print ibias_ua
.endc
.end
