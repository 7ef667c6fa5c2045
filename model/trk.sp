* swaytrack model: tracking network at the gate voltage of each load
vvin vin 0 dc 3.3 ac 0
vpg pg 0 dc 2.2 ac 0
veao eao 0 dc 1 ac 0
veax eax 0 dc @eax@ ac 0
vvout vout 0 dc 1.8 ac 0
vfb fb 0 dc 1.2 ac 0
iz 0 xtrk.z dc 0 ac 0
izr 0 xtrk.zr dc 0 ac 0
iinf 0 xtrk.vinf dc 0 ac 0
xtrk vin 0 pg eao eax vout fb swaytrack_trk

.control
set wr_singlescale
set wr_vecnames
save i(vpg) i(veao) i(veax) i(vvout) i(vfb) v(xtrk.z) v(xtrk.zr) v(xtrk.vinf)

* capacitors, the same at every load
alter vvout ac = 1
ac dec 10 1 10meg
let yfb = -i(vfb)
wrdata trk_vout.dat yfb
alter vvout ac = 0
alter vfb ac = 1
ac dec 10 1 10meg
let yfb = -i(vfb)
wrdata trk_fb.dat yfb
alter vfb ac = 0

* for each load
alter vpg dc = @pg@
alter veao dc = @eao@

alter iz ac = 1
ac dec 10 1 10meg
let vz = v(xtrk.z)
let vinf = v(xtrk.vinf)
wrdata trk_z_@n@.dat vz vinf
alter iz ac = 0

alter izr ac = 1
ac dec 10 1 10meg
let vzr = v(xtrk.zr)
let vinf = v(xtrk.vinf)
wrdata trk_zr_@n@.dat vzr vinf
alter izr ac = 0

alter iinf ac = 1
ac dec 10 1 10meg
let vinf = v(xtrk.vinf)
wrdata trk_inf_@n@.dat vinf
alter iinf ac = 0

alter veao ac = 1
ac dec 10 1 10meg
let vz = v(xtrk.z)
wrdata trk_eao_@n@.dat vz
alter veao ac = 0

alter veax ac = 1
ac dec 10 1 10meg
let vzr = v(xtrk.zr)
wrdata trk_eax_@n@.dat vzr
alter veax ac = 0

alter vpg ac = 1
ac dec 10 1 10meg
let ypg = -i(vpg)
wrdata trk_pg_@n@.dat ypg
alter vpg ac = 0
* end
.endc
.end
