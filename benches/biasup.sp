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

* the reverse block's bias, a copy of its ten-unit diode
vlegr vin legrd 0
xlegr legrd xdut.xcore.xrev.nr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=21 ps=21

.control
save i(vleg) i(vlegr)
tran 0.2u 200u uic
let ileg = i(vleg)
meas tran ileg_end find ileg at=200u
let ibias_ua = ileg_end*1e6
print ibias_ua
* averaged, because the step-to-step ringing of the integrator on nr swings this probe by 0.5 uA
meas tran ilegr_end avg i(vlegr) from=190u to=200u
let irev_bias_ua = ilegr_end*1e6
print irev_bias_ua
.endc
.end
