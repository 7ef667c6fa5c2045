* swaytrack model: noise of the error amplifier, its bias, the soft start and the divider
vvin vin 0 dc 3.3 ac 0
vref vref 0 1.2
vfb fb 0 dc @fb_balance@ ac 1
veao eaohold 0 dc @eao@
leao eaohold eao 1e12
* stands in for cc, so the open output does not ring and stir the soft-start node
cload eao 0 30p
xbias vin 0 nb pb pc nc swaytrack_bias
xea vin 0 vref fb eao eax nb pb pc nc swaytrack_ea

* wire loads between bias and ea, as in the top level
cnb nb 0 20f
cpb pb vin 20f
cpc pc vin 20f
cnc nc 0 20f

* bypasses that silence the bias lines and the soft-start node when set to 1 F
cquietnb nb 0 1
cquietpb pb vin 1
cquietpc pc vin 1
cquietnc nc 0 1
cquietss xea.ssn 0 1

* divider on its own, output held
vvout vout 0 dc 1.8 ac 1
xdiv vout divfb 0 swaytrack_div

.control
set wr_singlescale
set wr_vecnames

* divider ratio and resistance
op
let beta = v(divfb)/1.8
let rtotal = -1.8/i(vvout)
echo "divider beta = $&beta"
echo "divider rtotal_ohm = $&rtotal"

* amplifier alone
noise v(eao) vfb dec 10 1 1meg
setplot noise1
let ea = inoise_spectrum
wrdata noise_ea.dat ea

* amplifier with its bias
alter cquietnb = 1e-21
alter cquietpb = 1e-21
alter cquietpc = 1e-21
alter cquietnc = 1e-21
noise v(eao) vfb dec 10 1 1meg
setplot noise3
let eabias = inoise_spectrum
wrdata noise_ea_bias.dat eabias

* soft-start node
alter cquietss = 1e-21
noise v(xea.ssn) vfb dec 10 1 1meg
setplot noise5
let softstart = onoise_spectrum
wrdata noise_softstart.dat softstart

* divider tap, open
noise v(divfb) vvout dec 10 1 1meg
setplot noise7
let divider = onoise_spectrum
wrdata noise_divider.dat divider
.endc
.end
