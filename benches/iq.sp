* swaytrack iq: supply current with no external load
.include spice/swaytrack.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m

.control
save v(vout) i(vsup)
tran 0.2u 400u
meas tran isup avg i(vsup) from=380u to=400u
let iq_ua = -isup*1e6
print iq_ua
meas tran vout_iq_v avg v(vout) from=380u to=400u
.endc
.end
