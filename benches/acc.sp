* swaytrack acc: output over 2.7 to 5.5 V at 10 uA, 1 mA, 10 mA and 50 mA
.include spice/swaytrack.spice

vsup sup 0 {vdd}
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
iload vout 0 10u

.control
save v(vout)
let lo = 10
let hi = 0
foreach load 10u 1m 10m 50m
  alter iload dc = $load
  dc vsup 2.7 5.5 0.2
  let vmin = vecmin(v(vout))
  let vmax = vecmax(v(vout))
  echo "load $load vmin $&vmin vmax $&vmax"
  if vmin < lo
    let lo = vmin
  end
  if vmax > hi
    let hi = vmax
  end
end
let vout_min_v = lo
let vout_max_v = hi
print vout_min_v vout_max_v
.endc
.end
