* swaytrack line: input stepped from 2.7 to 5.5 V and back, reference held
.include spice/swaytrack.spice
.param edge=100n iload=10u

vsup sup 0 pwl(0 2.7 20u 2.7 {20u+edge} 5.5 220u 5.5 {220u+edge} 2.7)
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
iload vout 0 {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.xcore.xea.ssn) v(xdut.xcore.xea.rst) v(vin)
tran 20n 420u
wrdata line.dat v(vin) v(vout)
meas tran vout_before find v(vout) at=20u
meas tran vout_high max v(vout) from=20u to=420u
meas tran vout_low min v(vout) from=20u to=420u
meas tran ssn_before find v(xdut.xcore.xea.ssn) at=20u
meas tran ssn_low min v(xdut.xcore.xea.ssn) from=20u to=420u
meas tran rst_peak_v max v(xdut.xcore.xea.rst) from=20u to=420u
let vout_dev_mv = 1e3*max(vout_high - vout_before, vout_before - vout_low)
let ss_drop_mv = 1e3*(ssn_before - ssn_low)
print vout_dev_mv ss_drop_mv
.endc
.end
