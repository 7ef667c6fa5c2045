* swaytrack buf_pole: pg pole of the buffer loaded by the pass device at 10 uA
.include spice/swaytrack_pass.spice

vsup sup 0 {vdd}
rsup sup vin 10m
xbuf vin 0 eao pg swaytrack_buf
xpass vin pg vout vin 0 swaytrack_pass
cout vout cesr 1u
resr cesr 0 10m
iload vout 0 10u

* servo: holds vout near 1.8 V at dc, open above a few uHz
* Its output is bounded to 0 to 2 V, because an unbounded one let the operating point settle at
* ff, 85 C and 5.5 V with eao at -3.7 kV and vout at 5.5 V, held there by the model's gate leakage.
bservo servo 0 v = 1 + tanh(1000*(1.8 - v(vout)))
rservo servo hold 1g
chold hold 0 1
vstim drive hold dc 0 ac 1
rdrive drive eao 100k

.control
save v(pg) v(eao) v(vout)
op
print v(vout) v(eao) v(pg)
ac dec 50 100 100meg
let gain_db = db(v(pg)/v(eao))
let rel_db = gain_db - gain_db[0]
let pole_hz = 0
meas ac pole_hz when rel_db=-3 fall=1
let pg_pole_khz = pole_hz/1e3
print pg_pole_khz
.endc
.end
