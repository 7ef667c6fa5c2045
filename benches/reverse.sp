* swaytrack reverse: the input pulled to 0 V in 10 us with the reference and the load held
.include spice/swaytrack.spice
.param iload=10u esr=10m

* a resistor load, so the output discharges towards 0 V rather than being driven below it
.param rload={1.8/iload}

* dc value for the operating point, pwl for the transient: powered for 50 us, a 10 us fall, then 0 V
vsup sup 0 dc {vdd} pwl(0 {vdd} 50u {vdd} 60u 0)
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 {esr}
rl vout 0 {rload}

.control
save v(vout) v(vin) i(vsup)

* the figures stand only for a fall from regulation, so an output off 1.8 V at the operating point
* or at the start of the transient fails the run
op
let vout_op = v(vout)
if (vout_op < 1.7) | (vout_op > 1.9)
  echo error: the operating point is not regulated
end

tran 20n 160u
let vout_start = v(vout)[0]
if (vout_start < 1.7) | (vout_start > 1.9)
  echo error: the transient does not start regulated
end

* reverse current is positive into the supply's plus terminal
let irev_peak_ma = 1e3*vecmax(i(vsup))
let vrev_peak_v = vecmax(v(vout) - v(vin))
print irev_peak_ma vrev_peak_v
.endc
.end
