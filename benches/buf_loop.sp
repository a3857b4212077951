outbuf loop phase margin with its 1 pF load
* ============================================================================
* buf_loop.sp    outbuf loop phase margin and step overshoot
* ============================================================================

.include cells/bias.spice
.include cells/outbuf.spice

.option method=gear reltol=1e-4
.param vlow=0.29 vhigh={min(0.91, vdd-0.29)} vmid={(vlow+vhigh)/2}

* bias with diode loads on the unused outputs
vdda     vdda     0        {vdd}
ven      en       0        {vdd}
xbias    en vcmi vocm vclamp ib1 ib2 ib3 ib4 ib_buf ib6 vdda 0 bias
xload1   ib1 ib1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2   ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload3   ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload4   ib4 ib4 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload6   ib6 ib6 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* buffer under test with the ADC sampling capacitor
vin      inp      step     dc {vmid} ac 1
vstep    step     0        pulse(0 10m 50n 0.2n 0.2n 200n 400n)
xbuf     inp out out ib_buf en vdda 0 outbuf
xload    out      0        cap_cmim w=25.7u l=25.7u

* fb is tied to out, and the loop gain is taken from the closed-loop response,
* T = H/(1 - H), which holds for a unity-gain follower driven from an ideal
* source. Driven from the OTA, a second path through the source impedance
* enters the loop; buf_ota_loop breaks the loop at fb for that case.

.control
set num_threads=1

* levels (vectors stay in their plot, so carry them in variables)
op
let level_low  = 0.29
let level_high = 0.91
if v(vdda) - 0.29 < 0.91
  let level_high = v(vdda) - 0.29
end
let level_mid = (level_low + level_high)/2
set levellow  = "$&level_low"
set levelmid  = "$&level_mid"
set levelhigh = "$&level_high"

* The integrator output swings 0.3 V either side of VOCM, past the fixed
* levels at 1.08 V, so both ends of that swing are checked as well.
let level_swing_low  = v(vdda)/2 - 0.3
let level_swing_high = v(vdda)/2 + 0.3
set levelswinglow  = "$&level_swing_low"
set levelswinghigh = "$&level_swing_high"
set failed = 0

alter vin dc=$levellow
ac dec 50 10k 2g
* continuous phase, so a margin past -180 degrees cannot wrap into a pass
let loop = v(out)/(1 - v(out))
let loop_phase = cph(loop)
let pm_point = -1000
meas ac pm_point find loop_phase when vm(loop)=1 fall=1
if pm_point < -999
  set failed = 1
end
let pm_point = 180 + pm_point*180/pi
if (pm_point <= 0) | (pm_point >= 180)
  set failed = 1
end
set pmlow = "$&pm_point"

alter vin dc=$levelmid
ac dec 50 10k 2g
let loop = v(out)/(1 - v(out))
let loop_phase = cph(loop)
let pm_point = -1000
meas ac pm_point find loop_phase when vm(loop)=1 fall=1
if pm_point < -999
  set failed = 1
end
let pm_point = 180 + pm_point*180/pi
if (pm_point <= 0) | (pm_point >= 180)
  set failed = 1
end
set pmmid = "$&pm_point"

alter vin dc=$levelhigh
ac dec 50 10k 2g
let loop = v(out)/(1 - v(out))
let loop_phase = cph(loop)
let pm_point = -1000
meas ac pm_point find loop_phase when vm(loop)=1 fall=1
if pm_point < -999
  set failed = 1
end
let pm_point = 180 + pm_point*180/pi
if (pm_point <= 0) | (pm_point >= 180)
  set failed = 1
end
set pmhigh = "$&pm_point"

alter vin dc=$levelswinglow
ac dec 50 10k 2g
let loop = v(out)/(1 - v(out))
let loop_phase = cph(loop)
let pm_point = -1000
meas ac pm_point find loop_phase when vm(loop)=1 fall=1
if pm_point < -999
  set failed = 1
end
let pm_point = 180 + pm_point*180/pi
if (pm_point <= 0) | (pm_point >= 180)
  set failed = 1
end
set pmswinglow = "$&pm_point"

alter vin dc=$levelswinghigh
ac dec 50 10k 2g
let loop = v(out)/(1 - v(out))
let loop_phase = cph(loop)
let pm_point = -1000
meas ac pm_point find loop_phase when vm(loop)=1 fall=1
if pm_point < -999
  set failed = 1
end
let pm_point = 180 + pm_point*180/pi
if (pm_point <= 0) | (pm_point >= 180)
  set failed = 1
end
set pmswinghigh = "$&pm_point"

* small-step cross-check at the middle level
alter vin dc=$levelmid
tran 0.05n 300n
let peak  = -1
let base  = -1
let final = -1
meas tran base  avg v(out) from=40n to=50n
meas tran peak  max v(out) from=50n to=250n
meas tran final avg v(out) from=230n to=250n
let step = final - base
if step < 0.005
  set failed = 1
end

if $failed eq 0
  let pm_low_deg  = $pmlow
  let pm_mid_deg  = $pmmid
  let pm_high_deg = $pmhigh
  let pm_swing_low_deg  = $pmswinglow
  let pm_swing_high_deg = $pmswinghigh
  let pm_deg = pm_low_deg
  if pm_mid_deg < pm_deg
    let pm_deg = pm_mid_deg
  end
  if pm_high_deg < pm_deg
    let pm_deg = pm_high_deg
  end
  if pm_swing_low_deg < pm_deg
    let pm_deg = pm_swing_low_deg
  end
  if pm_swing_high_deg < pm_deg
    let pm_deg = pm_swing_high_deg
  end
  let overshoot_pct = 100*(peak - final)/step
  echo "pm_low_deg = $&pm_low_deg"
  echo "pm_mid_deg = $&pm_mid_deg"
  echo "pm_high_deg = $&pm_high_deg"
  echo "pm_swing_low_deg = $&pm_swing_low_deg"
  echo "pm_swing_high_deg = $&pm_swing_high_deg"
  echo "pm_deg = $&pm_deg"
  echo "overshoot_pct = $&overshoot_pct"
else
  echo "buf_loop: measurement failed"
end
rusage time
.endc
.end
