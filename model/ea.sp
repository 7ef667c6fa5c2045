* swaytrack model: error amplifier with its bias, output held at each load's level
vvin vin 0 dc 3.3 ac 0
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
vfb fb 0 dc 1.2 ac 0
veao eaohold 0 dc 1
leao eaohold eao 1e12
ieao 0 eao dc 0 ac 0
ieax 0 eax dc 0 ac 0
xbias vin 0 nb pb pc nc swaytrack_bias
xea vin 0 vref fb eao eax nb pb pc nc swaytrack_ea

* wire loads between bias and ea, as in the top level
cnb nb 0 20f
cpb pb vin 20f
cpc pc vin 20f
cnc nc 0 20f

* bias line holds, open until the folding-source run
cquietnb nb 0 1e-21
cquietpc pc vin 1e-21
cquietnc nc 0 1e-21
ipb 0 pb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(eao) v(eax) v(fb) i(veao) i(vfb) v(pb)

* balance at the 10 mA level: the input where the output draws no current
* the sweep stays within the pair's linear range, so 2 mV steps interpolate well
alter veao dc = @eao_balance@
dc vfb 1.17 1.23 2m
meas dc fb_balance find v(fb) when i(veao)=0 cross=1
let offset_v = fb_balance - 1.2
echo "ea offset_v = $&offset_v"
alter vfb dc = $&fb_balance
echo "ea fb_balance_v = $&fb_balance"
op
let eax_v = v(eax)
echo "ea eax_v = $&eax_v"

* for each load
alter veao dc = @eao@

alter vfb ac = 1
ac dec 10 1 10meg
let gain = v(eao)
let gainx = v(eax)
let yfb = -i(vfb)
wrdata ea_fb_@n@.dat gain gainx yfb

alter vfb ac = 0
alter ieao ac = 1
ac dec 10 1 10meg
let zout = v(eao)
let zxo = v(eax)
wrdata ea_out_@n@.dat zout zxo

alter ieao ac = 0
alter vvin ac = 1
ac dec 10 1 10meg
let supply = v(eao)
let supplyx = v(eax)
wrdata ea_vin_@n@.dat supply supplyx

alter vvin ac = 0
alter ieax ac = 1
ac dec 10 1 10meg
let mirror = v(eao)
let zx = v(eax)
wrdata ea_eax_@n@.dat mirror zx
alter ieax ac = 0
* end

* folding source transconductance, for the offset: pb driven, the other bias lines held
alter veao dc = @eao_balance@
alter cquietnb = 1
alter cquietpc = 1
alter cquietnc = 1
alter ipb ac = 1
ac dec 10 1 10meg
let folding = v(eax)/v(pb)
wrdata ea_pb.dat folding
.endc
.end
