* swaytrack model: buffer at the gate voltage of each load
vvin vin 0 dc 3.3 ac 0
veao eao 0 dc 1 ac 0
ipg 0 pg dc 0 ac 0
xbuf vin 0 eao pg swaytrack_buf

.control
set wr_singlescale
set wr_vecnames
save v(pg) v(eao) i(veao)

dc veao 0.3 2.5 0.5m
setplot dc1

* for each load
meas dc eao_at find v(eao) when v(pg)=@pg@ cross=1
echo "buf @n@ eao_v = $&eao_at"
alter veao dc = $&eao_at

alter veao ac = 1
ac dec 10 1 10meg
let gain = v(pg)
let yin = -i(veao)
wrdata buf_eao_@n@.dat gain yin

alter veao ac = 0
alter vvin ac = 1
ac dec 10 1 10meg
let track = v(pg)
wrdata buf_vin_@n@.dat track

alter vvin ac = 0
alter ipg ac = 1
ac dec 10 1 10meg
let zpg = v(pg)
wrdata buf_pg_@n@.dat zpg
alter ipg ac = 0
setplot dc1
* end
.endc
.end
