* swaytrack stab: loop gain by double injection at the error amplifier's fb input
.include spice/swaytrack.spice
.param iload=10m esr=10m

vsup vin 0 {vdd}
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 fbe fbd swaytrack_core
cout vout cesr 1u
resr cesr 0 {esr}
iload vout 0 {iload}

* probes: 0 V in series from the divider to the ea input, 0 A into the divider side
vinj fbe fbd dc 0 ac 1
iinj 0 fbd dc 0 ac 0
iz 0 xdut.xtrk.z dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(fbe) v(fbd) i(vinj) v(xdut.xtrk.z) v(xdut.xtrk.vinf)

ac dec 20 1 100meg
let tv = -v(fbd)/v(fbe)

alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 100meg
let ti = -(1 + i(vinj))/i(vinj)
let tv = ac1.tv
wrdata stab.dat tv ti

* r_z from the impedance at the string's node at 1 Hz, where cc is open, taken against the
* filtered supply that the string returns to
alter iinj ac = 0
alter iz ac = 1
ac lin 1 1 1
let rz_ohm = mag(v(xdut.xtrk.z) - v(xdut.xtrk.vinf))
print rz_ohm
.endc
.end
