* swaytrack ea_gain: error amplifier dc gain from fb to eao into the buffer, 10 mA
.include spice/swaytrack_bias.spice
.include spice/swaytrack_buf.spice
.include spice/swaytrack_pass.spice
.include spice/swaytrack_div.spice

vsup sup 0 {vdd}
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k

xbias vin 0 nb pb pc nc swaytrack_bias
xdut vin 0 vref fb eao eax nb pb pc nc swaytrack_ea
xbuf vin 0 eao pg swaytrack_buf
xpass vin pg vout vin 0 swaytrack_pass
xdiv vout fbdiv 0 swaytrack_div
cout vout cesr 1u
resr cesr 0 10m
rload vout 0 180

* the divider holds fb at the regulated point through a low-pass far below the test frequency,
* so the ac source alone drives fb
rlp fbdiv fbhold 1g
clp fbhold 0 1
vfb fb fbhold dc 0 ac 1

.control
save v(fb) v(eao)
ac lin 1 0.1 0.1
let gain_db = db(v(eao)/v(fb))
print gain_db
.endc
.end
