.subckt swaytrack_core vin vref vout vss fbe fbd
xbias vin vss nb pb pc nc swaytrack_bias
xea vin vss vref fbe eao eax nb pb pc nc swaytrack_ea
* the buffer's diode and r_n hang from the switched well, so that neither feeds pg into a
* collapsed input
xbuf vw vss eao pg swaytrack_buf
xpass vin pg vout vw vss swaytrack_pass
xrev vin vout vss pg vw eao swaytrack_rev
xtrk vin vss pg eao eax vout fbd swaytrack_trk
xdiv vout fbd vss swaytrack_div

* wire loads between blocks
* extraction covers only the inside of the drawn blocks, so these stay while the top level is not drawn
cnb nb vss 20f
cpb pb vin 20f
cpc pc vin 20f
cnc nc vss 20f
ceao eao vss 20f
ceax eax vss 20f
cfbe fbe vss 20f
cfbd fbd vss 20f
cpg pg vin 100f
cvw vw vss 20f
.ends swaytrack_core

.subckt swaytrack vin vref vout vss
xcore vin vref vout vss fb fb swaytrack_core
.ends swaytrack
