* swaytrack psrr: supply rejection at 10 mA
.include spice/swaytrack.spice
.param esr=10m

vsup sup 0 dc {vdd} ac 1
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 {esr}
iload vout 0 10m

.control
save v(vin) v(vout)
ac dec 20 10 10meg
let psrr_db = db(v(vin)/v(vout))
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_10k_db find psrr_db at=10k
meas ac psrr_100k_db find psrr_db at=100k
.endc
.end
