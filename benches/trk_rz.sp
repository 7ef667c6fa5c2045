* swaytrack trk: r_z of the tracking network at light load
.include spice/swaytrack.spice
.include spice/swaytrack_bias.spice
.include spice/swaytrack_ea.spice
.include spice/swaytrack_buf.spice
.include spice/swaytrack_pass.spice
.include spice/swaytrack_div.spice
.include spice/swaytrack_rev.spice
.param iload=10u esr=10m

vsup vsrc 0 {vdd}
rsup vsrc vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 {esr}
iload vout 0 {iload}

* 1 A ac probe into the string's node, no dc current
iz 0 xdut.xcore.xtrk.z dc 0 ac 1

.control
save v(xdut.xcore.xtrk.z) v(xdut.xcore.xtrk.vinf)

* cc is open at 1 Hz, so the node sees r_fix beside mz and r_s, which return to vinf
ac lin 1 1 1
let rz_mohm = mag(v(xdut.xcore.xtrk.z) - v(xdut.xcore.xtrk.vinf)) / 1e6
print rz_mohm
.endc
.end
