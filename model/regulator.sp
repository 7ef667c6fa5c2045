* swaytrack model: the whole regulator at 10 mA, supply rejection and output noise
.include @root@/spice/swaytrack.spice

vsup sup 0 dc 3.3 ac 1
rsup sup vin 10m
vref vref 0 1.2
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 10m
iload vout 0 10m

.control
set wr_singlescale
set wr_vecnames

* noise first, because a save list leaves the noise analysis nothing to keep
noise v(vout) vsup dec 10 10 100k
setplot noise1
let circuit = onoise_spectrum
wrdata regulator_noise.dat circuit

save v(vin) v(vout)
ac dec 10 10 10meg
let psrr_db = db(v(vin)/v(vout))
meas ac circuit_psrr_10k_db find psrr_db at=10k
wrdata regulator_psrr.dat psrr_db
.endc
.end
