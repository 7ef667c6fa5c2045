* swaytrack drop: dropout at 50 mA, input swept down from 2.7 V
* The sweep stops at 1.8 V, below any trip point a 50 mA pass device can reach (a trip under
* 1.8 V would mean a dropout under 21 mV); at 1.75 V and ss, -40 C the bias start-up no longer
* converges, which would abort the run after the trip was found.
.include spice/swaytrack.spice

vsup sup 0 {vdd}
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
save v(vin) v(vout)
dc vsup 2.7 1.8 -20m
wrdata drop.dat v(vin) v(vout)
let vref27 = v(vout)[0]
let vtrip = 0.99*vref27
set trip = "$&vtrip"
meas dc vin_coarse find v(vin) when v(vout)=vtrip cross=1

* the trip again in 1 mV steps within 40 mV of the coarse one, because each point of the
* sweep costs a gmin-stepped operating point
let vstart = vin_coarse + 0.04
let vstop = vin_coarse - 0.04
dc vsup $&vstart $&vstop -1m
meas dc vin_trip find v(vin) when v(vout)=$trip cross=1
let dropout_mv = (vin_trip - $trip)*1e3
print dropout_mv
.endc
.end
