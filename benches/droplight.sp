* swaytrack droplight: 10 uA load, the input ramped from 2.7 V down through dropout to 1.5 V and back
.include spice/swaytrack.spice

* ramp is the time of each 1.2 V ramp. At 2 ms the output cannot follow the input down at 10 uA,
* the pass device carries the difference backwards and the trip fires and holds. At 120 ms the
* load carries the output down with the input, so the comparator sees almost no vout - vin.
.param ramp=2m
.param tstop={1m + 2*ramp}
.param tstep={ramp/20000}
vtstop tstop 0 {tstop}
vtstep tstep 0 {tstep}

vsup sup 0 dc 2.7 pwl(0 2.7 0.2m 2.7 {0.2m + ramp} 1.5 {0.4m + ramp} 1.5 {0.4m + 2*ramp} 2.7 {tstop} 2.7)
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
iload vout 0 10u

.control
save v(vout) v(vin) v(xdut.xcore.xrev.trip) v(tstop) v(tstep)
op
let stop_time = v(tstop)
let step_time = v(tstep)
tran $&step_time $&stop_time

* trip edges, against 0.7 V, under half the comparator's lowest supply
let trip = v(xdut.xcore.xrev.trip)
let above = trip gt 0.7
let count = length(above)
let steps = abs(above[1,count-1] - above[0,count-2])
let trip_edges = mean(steps)*length(steps)
meas tran vout_low_v min v(vout)
print trip_edges vout_low_v

* vout - vin where the comparator first trips, to tell the mismatch samples apart
if trip_edges > 0
  let vrev = v(vout) - v(vin)
  meas tran t_first when trip=0.7 rise=1
  meas tran vrev_first find vrev at=$&t_first
  let trip_mv = 1e3*vrev_first
  print trip_mv
end
.endc
.end
