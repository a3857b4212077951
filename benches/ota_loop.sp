ota_loop: integrator OTA differential and common-mode loop margins
* ============================================================================
* ota_loop.sp    integrator loop margins in the transfer phase
* ============================================================================
* The integrator sits in phase 2 with every bit of the code on the OTA inputs.
* Both arrays, both CF, the CMFB and the two output buffers load the OTA as in
* the core. The CMFB is held in its share phase (cmf2), so its hold and sense
* capacitors form the continuous model of the CM loop. The loop gain is read
* again with op and on held 0.25 V either side of VOCM (vfs), the full-scale
* levels at which the output branches have the least headroom.
*
* Loops are broken by Middlebrook double injection at the OTA gates (DM) and
* at cmc (CM). Inductors of 1 GH hold the operating point at DC only. The
* step test lowers them to 20 mH, because 1 GH stalls its first time step.
* Which values stall is a matter of the netlist: on the schematic 10 mH ran
* and larger values stalled at fast_hot, while with the extracted core 10 mH
* stalled at typ and 20 mH ran at every corner. At 1 mH they ring with CF
* within the 30 ns run.

.include cells/ota.spice
.include cells/cmfb.spice
.include cells/caparray.spice
.include cells/bias.spice
.include cells/outbuf.spice

.param code_a0=1 code_a1=1 code_a2=1 code_a3=1 code_a4=1 code_a5=1
.param dmv=0 dmi=0 cmv=0 cmi=0 stp=0 lh=1g vfs=0
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda   vdda  0  {vdd}
vddd   vddd  0  {vddd}
ven    en    0  {vdd}
xbias  en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda 0 bias
vcsa   ib_csa 0 0.4
vsda   ib_sda 0 0.4
vsdb   ib_sdb 0 0.4
vout   out   vclamp  -0.1

* ----------------------------------------------------------------------------
* integrator in phase 2
* ----------------------------------------------------------------------------
xota   gp gn op on gcm vbp ib_ota en vdda 0 ota
xcmfb  op on vocm vbp cmx low vddd vddd low vdda 0 cmfb
xarr   out vclamp vcmi fp fn op on vddd low
+      cm0 cm1 cm2 cm3 cm4 cm5 a0 a1 a2 a3 a4 a5 low low low low low low low vddd vdda 0 caparray
xbufp  op bufp bufp ib_bfp en vdda 0 outbuf
xbufn  on bufn bufn ib_bfn en vdda 0 outbuf
cadcp  bufp 0 1p
cadcn  bufn 0 1p
vlow   low 0 0

* selection, one level per bit
va0    a0  0 {vddd*code_a0}
va1    a1  0 {vddd*code_a1}
va2    a2  0 {vddd*code_a2}
va3    a3  0 {vddd*code_a3}
va4    a4  0 {vddd*code_a4}
va5    a5  0 {vddd*code_a5}
vc0    cm0 0 {vddd*(1-code_a0)}
vc1    cm1 0 {vddd*(1-code_a1)}
vc2    cm2 0 {vddd*(1-code_a2)}
vc3    cm3 0 {vddd*(1-code_a3)}
vc4    cm4 0 {vddd*(1-code_a4)}
vc5    cm5 0 {vddd*(1-code_a5)}

* ----------------------------------------------------------------------------
* DC-only paths
* ----------------------------------------------------------------------------
* The OTA inputs follow their outputs shifted by VCMI - VOCM, as after reset,
* and by vfs, which sets op - on.
eholdp hp 0 value={v(op) + v(vcmi) - v(vocm) - vfs/2}
eholdn hn 0 value={v(on) + v(vcmi) - v(vocm) + vfs/2}
lholdp hp fp {lh}
lholdn hn fn {lh}
* The CMFB node takes the level that the refresh would leave on it.
ehold  hc 0 value={v(vbp) + (v(op) + v(on))/2 - v(vocm)}
lhold  hc cmx {lh}
* The shorted top plates and the gate of their switch float in phase 2, and
* with leakage alone the operating point fails to converge at slow_cold. They
* are held through the flattened subcircuit node names at the levels that
* phase 1 leaves (boost cap five times the gate load).
etop   htop 0 value={(v(out) + v(vclamp))/2}
ltop   htop xarr.tp {lh}
eboost hboost 0 value={(v(out) + v(vclamp))/2 + v(vdda)*5/6}
lboost hboost xarr.g_short {lh}

* The full-scale operating points need a first guess at the held levels with
* the extracted core, or gmin and source stepping both fail (at fast_hot with
* the outputs alone, at slow_cold with the outputs but not the gates, and at
* slow_cold again with the wider folding cascodes unless the folding nodes
* are guessed too). A fixed guess of 0.2 V on them, or one on the source
* nodes, stalls the step test at the fast corner at -20 C.
.nodeset v(op)={vdd/2 + vfs/2} v(on)={vdd/2 - vfs/2} v(fp)={vdd/4} v(fn)={vdd/4}
+        v(xota.f1)={vdd/5.4} v(xota.f2)={vdd/5.4}

* ----------------------------------------------------------------------------
* probes
* ----------------------------------------------------------------------------
vprp   gp fp dc 0 ac {dmv} pulse(0 {stp} 1n 20p 20p 1 2)
vprn   gn fn dc 0 ac {-dmv} pulse(0 {-stp} 1n 20p 20p 1 2)
iprp   0  gp dc 0 ac {dmi}
iprn   0  gn dc 0 ac {-dmi}
vprc   gcm cmx dc 0 ac {cmv}
iprc   0  gcm dc 0 ac {cmi}

.control
set num_threads=1
* differential mode at code 63 (plots ac1, ac2) and code 1 (ac3, ac4)
alterparam dmv=1
reset
ac dec 40 1e3 1e10
let tv = -(v(fp)-v(fn))/(v(gp)-v(gn))
alterparam dmv=0
alterparam dmi=1
reset
ac dec 40 1e3 1e10
let ti = ((i(vprp)-i(vprn))/2)/(1-(i(vprp)-i(vprn))/2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac ugf63 when mag=0
meas ac ph63 find ph when mag=0
meas ac gain63 find mag at=1e3

alterparam code_a1=0
alterparam code_a2=0
alterparam code_a3=0
alterparam code_a4=0
alterparam code_a5=0
alterparam dmi=0
alterparam dmv=1
reset
ac dec 40 1e3 1e10
let tv = -(v(fp)-v(fn))/(v(gp)-v(gn))
alterparam dmv=0
alterparam dmi=1
reset
ac dec 40 1e3 1e10
let ti = ((i(vprp)-i(vprn))/2)/(1-(i(vprp)-i(vprn))/2)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let mag = db(t)
let ph = 180/pi*cph(t)
meas ac ugf1 when mag=0
meas ac ph1 find ph when mag=0

let ugf63 = ac2.ugf63
let ph63 = ac2.ph63
let gain63 = ac2.gain63
if (ugf63 > 0) & (ugf1 > 0)
  let pm63 = 180 + ph63
  let pm1 = 180 + ph1
  echo "pm_code63 = $&pm63"
  echo "pm_code1 = $&pm1"
  echo "ugf_code63_hz = $&ugf63"
  echo "ugf_code1_hz = $&ugf1"
  echo "loop_gain_code63_db = $&gain63"
  let pm = pm63
  if pm1 < pm
    let pm = pm1
  end
  echo "pm_deg = $&pm"
else
  echo "ota_loop: DM crossover not found"
  quit 1
end

* common mode at code 63
alterparam code_a1=1
alterparam code_a2=1
alterparam code_a3=1
alterparam code_a4=1
alterparam code_a5=1
alterparam dmi=0
alterparam cmv=1
reset
ac dec 40 1e3 1e10
let tvc = -v(cmx)/v(gcm)
alterparam cmv=0
alterparam cmi=1
reset
ac dec 40 1e3 1e10
let tic = i(vprc)/(1-i(vprc))
let tc = (ac5.tvc*tic - 1)/(ac5.tvc + tic + 2)
let magc = db(tc)
let phc = 180/pi*cph(tc)
meas ac ugfc when magc=0
meas ac phuc find phc when magc=0
if (ugfc > 0)
  let cmpm = 180 + phuc
  echo "cm_ugf_hz = $&ugfc"
  echo "cm_pm_deg = $&cmpm"
else
  echo "ota_loop: CM crossover not found"
  quit 1
end

* loop gain at full scale, code 63, op and on held 0.25 V either side of VOCM
* (plots ac7, ac8 with op low, ac9, ac10 with op high)
alterparam cmi=0
alterparam vfs=-0.5
reset
op
let vheld = v(op) - v(on)
if abs(vheld + 0.5) > 0.01
  echo "ota_loop: full-scale level not held, op - on = $&vheld V"
  quit 1
end
alterparam dmv=1
reset
ac lin 1 1e3 1e3
let tv = -(v(fp)-v(fn))/(v(gp)-v(gn))
alterparam dmv=0
alterparam dmi=1
reset
ac lin 1 1e3 1e3
let ti = ((i(vprp)-i(vprn))/2)/(1-(i(vprp)-i(vprn))/2)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let gfsn = real(db(t))

alterparam dmi=0
alterparam vfs=0.5
reset
op
let vheld = v(op) - v(on)
if abs(vheld - 0.5) > 0.01
  echo "ota_loop: full-scale level not held, op - on = $&vheld V"
  quit 1
end
alterparam dmv=1
reset
ac lin 1 1e3 1e3
let tv = -(v(fp)-v(fn))/(v(gp)-v(gn))
alterparam dmv=0
alterparam dmi=1
reset
ac lin 1 1e3 1e3
let ti = ((i(vprp)-i(vprn))/2)/(1-(i(vprp)-i(vprn))/2)
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let gfsp = real(db(t))
let gfsn = ac8.gfsn
echo "loop_gain_fs_neg_db = $&gfsn"
echo "loop_gain_fs_pos_db = $&gfsp"
let gfs = gfsp
if gfsn < gfs
  let gfs = gfsn
end
echo "loop_gain_fs_db = $&gfs"
alterparam dmi=0
alterparam vfs=0

* small-step cross-check, 2 mV differential at the OTA gates, code 63
alterparam stp=1m
alterparam lh=20m
reset
tran 5p 30n
let vd = v(op)-v(on)
meas tran vd0 find vd at=0.9n
meas tran vdpk min vd from=1n to=30n
meas tran vd9 find vd at=10n
meas tran vdend find vd at=29.5n
let dfin = vdend - vd0
let dpk = vdpk - vd0
if (abs(dfin) > 1e-6)
  let ovs = 100*(dpk/dfin - 1)
  let res9 = 100*abs((vd9 - vdend)/dfin)
  echo "overshoot_pct = $&ovs"
  echo "settle_9ns_pct = $&res9"
else
  echo "ota_loop: no step response"
  quit 1
end
rusage time
.endc
.end
