* swaytrack func: output at 10 mA after a 10 us supply ramp
.include spice/swaytrack.spice

vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
rload vout 0 180

.control
tran 0.1u 300u
meas tran vout_v avg v(vout) from=280u to=300u
.endc
.end
