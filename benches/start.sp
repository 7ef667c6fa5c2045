* swaytrack start: 10 us supply ramp with the reference already up
.include spice/swaytrack.spice
.param rload=1e9

* dc value for the separate operating point, pwl for the transient
vsup sup 0 dc {vdd} pwl(0 0 5u 0 15u {vdd})
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
rl vout 0 {rload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(vsup) v(xdut.xcore.vw) v(xdut.xcore.xrev.trip)

* final value: regulated output at the same supply, load and corner
op
let vfinal_v = v(vout)
print vfinal_v

tran 0.1u 400u
let vfinal = 0*time + op1.vfinal_v
wrdata start.dat v(vout) vfinal v(vin)
wrdata start_supply.dat i(vsup)

* peak input current, for the datasheet's inrush figure
meas tran isup_low min i(vsup) from=0 to=400u
let iin_peak_ma = -isup_low*1e3
print iin_peak_ma

* the reverse comparator must stay released, and the well at the input, once the ramp is over
let above = v(xdut.xcore.xrev.trip) gt 0.7
let count = length(above)
let steps = abs(above[1,count-1] - above[0,count-2])
let trip_edges = mean(steps)*length(steps)
let well_drop = v(vin) - v(xdut.xcore.vw)
meas tran well_drop_max max well_drop from=15u to=400u
print trip_edges well_drop_max
.endc
.end
