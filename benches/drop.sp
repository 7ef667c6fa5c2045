* swaytrack drop: dropout at 50 mA, input ramped down from 2.7 V
* A slow transient ramp rather than a dc sweep. Point by point, the dc sweep's operating points
* could land on a second solution with the soft-start reset asserted and the output at -4 V,
* at tt and -40 C from 2.05 V down, and gave a false dropout. At 0.1 V/ms the output capacitor
* takes 0.1 mA, 0.2 % of the load.
.include spice/swaytrack.spice

vsup sup 0 dc 2.7 pwl(0 2.7 0.3m 2.7 9.3m 1.8)
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
iload vout 0 50m

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xcore.vw)
op
tran 2u 9.3m
wrdata drop.dat v(vin) v(vout)
meas tran vref27 avg v(vout) from=0.2m to=0.3m
let vtrip = 0.99*vref27
let t_trip = -1
meas tran t_trip when v(vout)=$&vtrip fall=1 from=0.3m
if t_trip < 0
  echo error: the output never fell 1 % below its value at 2.7 V
end
meas tran vin_trip find v(vin) at=$&t_trip
let dropout_mv = (vin_trip - vtrip)*1e3

* the well switch's drop from the input up to the dropout point
let well_drop = v(vin) - v(xdut.xcore.vw)
meas tran well_drop_max max well_drop from=0.3m to=$&t_trip
let well_drop_mv = well_drop_max*1e3
print dropout_mv well_drop_mv
.endc
.end
