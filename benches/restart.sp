* swaytrack restart: the supply drops out for 100 us and returns in 10 us, the reference staying up
.include spice/swaytrack.spice
.param rload=1e9

* dc value for the separate operating point, pwl for the transient: powered, a 10 us fall at
* 50 us, 100 us at 0 V, a 10 us ramp back at 160 us
vsup sup 0 dc {vdd} pwl(0 {vdd} 50u {vdd} 60u 0 160u 0 170u {vdd})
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
save v(vout) v(vin) v(xdut.xcore.vw) v(xdut.xcore.xrev.trip)

* final value: regulated output at the same supply, load and corner
op
let vfinal_v = v(vout)
print vfinal_v

tran 0.1u 560u
let vfinal = 0*time + op1.vfinal_v
wrdata restart.dat v(vout) vfinal v(vin)

* one trip while the input is away and one release on its return at most, and the well at the
* input before the drop-out and once the input is back
let above = v(xdut.xcore.xrev.trip) gt 0.7
let count = length(above)
let steps = abs(above[1,count-1] - above[0,count-2])
let trip_edges = mean(steps)*length(steps)
let well_drop = v(vin) - v(xdut.xcore.vw)
meas tran well_before max well_drop from=0 to=50u
meas tran well_after max well_drop from=170u to=560u
let well_drop_max = well_before
if well_after > well_drop_max
  let well_drop_max = well_after
end
print trip_edges well_drop_max
.endc
.end
