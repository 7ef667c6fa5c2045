* swaytrack rev_trip: trip and release of the reverse comparator, vout ramped through vin
* The input is held at 1.8 V, where the trip acts when the supply collapses under a regulated
* output, so the corner's supply does not enter.
vsup sup 0 1.8
rsup sup vin 10m
vramp ramp 0 pwl(0 1.78 100u 1.84 200u 1.78)
rout ramp vout 10m
veao eaosrc 0 1
reao eaosrc eao 100k
xbuf vw 0 eao pg swaytrack_buf
xpass vin pg vout vw 0 swaytrack_pass
xrev vin vout 0 pg vw eao swaytrack_rev

.control
save v(vin) v(vout) v(xrev.trip)
tran 20n 200u
let vrev = v(vout) - v(vin)
let trip = v(xrev.trip)
let t_trip = -1
let t_release = -1
meas tran t_trip when trip=0.9 rise=1
meas tran t_release when trip=0.9 fall=1 from=100u
if (t_trip < 0) | (t_release < 0)
  echo error: the comparator did not trip and release
end
meas tran vtrip find vrev at=$&t_trip
meas tran vrelease find vrev at=$&t_release
let trip_mv = 1e3*vtrip
let release_mv = 1e3*vrelease
let hysteresis_mv = trip_mv - release_mv
print trip_mv release_mv hysteresis_mv
.endc
.end
