* swaytrack model: pass device at each load, y-parameters against vin
vvin vin 0 3.3
vpg pg 0 dc 2.3 ac 0
vvout vout 0 dc 1.8 ac 0
xpass vin pg vout vin 0 swaytrack_pass

.control
set wr_singlescale
set wr_vecnames
save i(vpg) i(vvout) v(pg)

dc vpg 3.3 0.5 -1m
let ipass = i(vvout)
setplot dc1

* for each load
meas dc pg_at find v(pg) when ipass=@current@ cross=1
echo "pass @n@ pg_v = $&pg_at"
alter vpg dc = $&pg_at

alter vpg ac = 1
alter vvout ac = 0
ac dec 10 1 10meg
let y11 = -i(vpg)
let y21 = -i(vvout)
wrdata pass_gate_@n@.dat y11 y21

alter vpg ac = 0
alter vvout ac = 1
ac dec 10 1 10meg
let y12 = -i(vpg)
let y22 = -i(vvout)
wrdata pass_drain_@n@.dat y12 y22
setplot dc1
* end
.endc
.end
