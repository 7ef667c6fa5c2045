* swaytrack pass: on-resistance of the pass device at the dropout point
.include spice/swaytrack_pass.spice

vsup sup 0 {vdd}
rsup sup vin 10m
vpg pg 0 0.3
xdut vin pg vout vin 0 swaytrack_pass
iload vout 0 50m

.control
set num_threads=1
save v(vin) v(vout)
op
let ron_ohm = (v(vin) - v(vout)) / 50m
print ron_ohm
.endc
.end
