* swaytrack step: load step 100 uA to 50 mA in 1 us and back 100 us later
.include spice/swaytrack.spice
.param esr=10m

vsup sup 0 {vdd}
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 {esr}
iload vout 0 pwl(0 100u 20u 100u 21u 50m 120u 50m 121u 100u)

.control
set wr_singlescale
set wr_vecnames
save v(vout) @iload[current]
tran 20n 200u
let iload = @iload[current]
wrdata step.dat v(vout) iload
.endc
.end
