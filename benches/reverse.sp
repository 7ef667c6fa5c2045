* swaytrack reverse: the input pulled to 0 V in 10 us with the reference and the load held
.include spice/swaytrack.spice
.param iload=10u esr=10m

* a resistor load, so the output discharges towards 0 V rather than being driven below it
.param rload={1.8/iload}

* the rest current is read at 10 uA only, 1 ms after the fall, and the fall at 50 mA needs the
* finer step; both are passed to the control section through dummy sources
.param tstop={iload < 1m ? 1.1m : 160u}
.param tmax={iload < 1m ? 20n : 5n}
vtstop tstop 0 {tstop}
vtmax tmax 0 {tmax}

* dc value for the operating point, pwl for the transient: powered for 50 us, a 10 us fall, then 0 V
vsup sup 0 dc {vdd} pwl(0 {vdd} 50u {vdd} 60u 0)
rsup sup vin 10m
vrefsrc refsrc 0 1.2
rref refsrc vref 10k
xdut vin vref vout 0 swaytrack
cout vout cesr 1u
resr cesr 0 {esr}
rl vout 0 {rload}

.control
save v(vout) v(vin) i(vsup) v(xdut.xcore.vw) v(xdut.xcore.pg) v(tstop) v(tmax)

* the figures stand only for a fall from regulation, so an output off 1.8 V at the operating point
* or at the start of the transient fails the run
op
let vout_op = v(vout)
let stop_time = v(tstop)
let max_step = v(tmax)
if (vout_op < 1.7) | (vout_op > 1.9)
  echo error: the operating point is not regulated
end

tran $&max_step $&stop_time 0 $&max_step
let vout_start = v(vout)[0]
if (vout_start < 1.7) | (vout_start > 1.9)
  echo error: the transient does not start regulated
end

* reverse current is positive into the supply's plus terminal
let irev = i(vsup)
let irev_peak_ma = 1e3*vecmax(irev)
let vrev_peak_v = vecmax(v(vout) - v(vin))

* forward bias of the pass device's and the buffer's junctions: drain, source and diode to the
* well, and pg and the well to the substrate
let vw = v(xdut.xcore.vw)
let pg = v(xdut.xcore.pg)
let vfwd_peak_v = -1
foreach junction v(vout)-vw v(vin)-vw pg-vw -pg -vw
  let vfwd = vecmax($junction)
  if vfwd > vfwd_peak_v
    let vfwd_peak_v = vfwd
  end
end

* turn-off: from vout crossing vin to the pass device's drive from vout staying under 0.7 V,
* zero where the drive is under 0.7 V from the crossing on
let vrev = v(vout) - v(vin)
let drive = v(vout) - pg
let t_cross = -1
let drive_after = -1
let t_off = -1
let toff_ns = 1e6
meas tran t_cross when vrev=0 rise=1 from=50u
if t_cross > 0
  meas tran drive_after max drive from=$&t_cross
  if drive_after < 0.7
    let toff_ns = 0
  else
    meas tran t_off when drive=0.7 fall=last
    if t_off > t_cross
      let toff_ns = 1e9*(t_off - t_cross)
    end
  end
end

* current into vin after the fall, while the stored charge returns and once it has
meas tran irev_60u find irev at=60u
meas tran irev_160u find irev at=160u
let irev_60u_ua = 1e6*irev_60u
let irev_160u_ua = 1e6*irev_160u
print irev_peak_ma vrev_peak_v vfwd_peak_v toff_ns irev_60u_ua irev_160u_ua
if op1.stop_time > 1m
  meas tran irev_1060u find irev at=1.06m
  let irev_rest_ua = 1e6*irev_1060u
  meas tran qrev integ irev from=60u to=1.06m
  let qrev_nc = 1e9*qrev
  print irev_rest_ua qrev_nc
end
.endc
.end
