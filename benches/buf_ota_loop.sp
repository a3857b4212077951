buf_ota_loop: output buffer loop margin, driven by the OTA in the hold
* ============================================================================
* buf_ota_loop.sp    output buffer loop margin, driven by the OTA in the hold
* ============================================================================
* Buffer P follows on, as in the channel, and drives its 1 pF ADC capacitor.
* Its loop is broken at fb, its inverting input, by Middlebrook double
* injection, so the OTA's output impedance on inp is inside the loop: a
* signal at fb reaches inp through the input pairs and returns through the
* OTA. buf_loop drives the same buffer from an ideal source and cannot see
* that path.
*
* The integrator is in the hold as VALID leaves it: phase 1 on (top plates on
* out and ref, every bottom plate on vcmi), the short, the transfer switches
* and the input reset open, so CF alone holds the OTA in feedback. Both
* buffers with their ADC capacitors and the wire loads of op and on load the
* OTA as in the channel. The CMFB is held in its share phase (cmf2), the
* continuous model of its loop, as in ota_loop.
*
* The margin is read with the OTA outputs at rest and with op - on held at
* +-0.3 V and +-0.6 V (vfs), so buffer P sees on at VOCM, VOCM -+0.15 V and
* VOCM -+0.3 V. pm_deg is the least of the five.
*
* Inductors of 1 GH hold the operating point at DC only: the OTA inputs
* follow their outputs shifted by VCMI - VOCM and by vfs, the CMFB node takes
* the level that the refresh would leave on it, and the boosted gates of the
* top-plate switches take the level that phase 1 leaves (boost capacitor four
* times the gate node). The held input difference is bounded to +-20 mV
* (tanh, unit slope at the solution) and every hold to the supplies: with
* unbounded holds the operating point fell at slow_cold into states with the
* OTA gates below ground and the bias collapsed, or with op = on, depending
* on the netlist and solver options.
*
* A run takes about 16 CPU seconds (five levels, three analyses each).

.include cells/ota.spice
.include cells/cmfb.spice
.include cells/caparray.spice
.include cells/bias.spice
.include cells/outbuf.spice

.param bv=0 bi=0 lh=1g vfs=0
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
vlow   low   0  0

* ----------------------------------------------------------------------------
* integrator in the hold
* ----------------------------------------------------------------------------
xota   ip in op on cmc vbp ib_ota en vdda 0 ota
xcmfb  op on vocm vbp cmc low vddd vddd low vdda 0 cmfb
xarr   out vclamp vcmi ip in op on low vddd
+      vddd vddd vddd vddd vddd vddd low low low low low low low low low low low low
+      low vddd vdda 0 caparray
cw_op  op    0  10f
cw_on  on    0  10f

* ----------------------------------------------------------------------------
* output buffers with the ADC sampling capacitors
* ----------------------------------------------------------------------------
xbufp  on fbp outp ib_bfp en vdda 0 outbuf
xbufn  op outn outn ib_bfn en vdda 0 outbuf
xcadp  outp  0  cap_cmim w=25.8u l=25.8u
xcadn  outn  0  cap_cmim w=25.8u l=25.8u

* double injection at fb of buffer P
vprb   fbp   outp  dc 0 ac {bv}
iprb   0     fbp   dc 0 ac {bi}

* ----------------------------------------------------------------------------
* DC-only paths
* ----------------------------------------------------------------------------
eholdp hp 0 value={min(max(v(vcmi) + (v(op) + v(on))/2 - v(vocm) + 0.01*tanh((v(op) - v(on) - vfs)/0.02), 0), vdd)}
eholdn hn 0 value={min(max(v(vcmi) + (v(op) + v(on))/2 - v(vocm) - 0.01*tanh((v(op) - v(on) - vfs)/0.02), 0), vdd)}
lholdp hp ip {lh}
lholdn hn in {lh}
ehold  hc 0 value={min(max(v(vbp) + (v(op) + v(on))/2 - v(vocm), 0), vdd)}
lhold  hc cmc {lh}
egtp   hgtp 0 value={v(out) + v(vdda)*4/5}
lgtp   hgtp xarr.g_top_p {lh}
egtn   hgtn 0 value={v(vclamp) + v(vdda)*4/5}
lgtn   hgtn xarr.g_top_n {lh}

.nodeset v(op)={vdd/2 + vfs/2} v(on)={vdd/2 - vfs/2} v(ip)={vdd/4} v(in)={vdd/4}

.control
set num_threads=1
set names = ( rest pos300 neg300 pos600 neg600 )
set i = 0
set worst = 1000
foreach level 0 0.3 -0.3 0.6 -0.6
  let ii = $i + 1
  set i = "$&ii"
  alterparam bv = 0
  alterparam bi = 0
  alterparam vfs = $level
  reset
  op
  let vheld = v(op) - v(on)
  if abs(vheld - $level) > 0.01
    echo "buf_ota_loop: level not held at vfs = $level, op - on = $&vheld V"
    quit 1
  end
  alterparam bv = 1
  reset
  ac dec 40 1e4 1e10
  set vplot = $curplot
  let tv = -v(outp)/v(fbp)
  alterparam bv = 0
  alterparam bi = 1
  reset
  ac dec 40 1e4 1e10
  let ti = i(vprb)/(1 - i(vprb))
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  let ugf = -1
  let phu = -1000
  meas ac ugf when mag=0 fall=1
  meas ac phu find ph when mag=0 fall=1
  if (ugf <= 0) | (phu < -999)
    echo "buf_ota_loop: crossover not found at vfs = $level"
    quit 1
  end
  let pm = 180 + phu
  if (pm <= 0) | (pm >= 180)
    echo "buf_ota_loop: margin out of range at vfs = $level"
    quit 1
  end
  echo "pm_$names[$i]_deg = $&pm"
  echo "ugf_$names[$i]_hz = $&ugf"
  if pm < $worst
    set worst = "$&pm"
  end
end
echo "pm_deg = $worst"
rusage time
.endc
.end
