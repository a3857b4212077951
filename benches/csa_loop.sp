csa_loop: CSA loop gain in the window state with the detector and its sampling load
* ============================================================================
* csa_loop.sp    CSA phase margin and small-charge step
* ============================================================================
*
* Cf and the input gate meet at node `in` inside the cell, so no wire of the
* loop is reachable from outside for a series probe. The return ratio T is
* therefore taken from the closed loop: a voltage source in series with the
* detector injects the signal, G = H(f)/H(100 kHz) with H = v(x)/v(det), and
* T = G/(1-G). The feedforward zero through Cf lies near 350 MHz, well above
* the crossover, so it does not disturb the reading.

.include cells/csa.spice
.include cells/sdrv.spice
.include cells/bias.spice
.option method=gear reltol=1e-4

.param spdv=0 xdrop=0

* ----------------------------------------------------------------------------
* Supplies and controls, window state
* ----------------------------------------------------------------------------
vdda    vdda   0      {vdd}
ven     en     0      {vdd}
vrst    rst    0      0
vrstb   rstb   0      {vddd}
vclp    clamp  0      0
vclpb   clampb 0      {vddd}
vspd    spd    0      {spdv*vddd}
vspdb   spdb   0      {vddd-spdv*vddd}

* ----------------------------------------------------------------------------
* Bias, CSA and its sampling driver
* ----------------------------------------------------------------------------
xbias   en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda 0 bias
xcsa    pad x s rst rstb clamp clampb spd spdb vclamp ib_csa en vdda 0 csa
xsda    s      out    ib_sda en vdda 0 sdrv
xsdb    vclamp ref    ib_sdb en vdda 0 sdrv
cout    out    0      1.4p
cref    ref    0      1.4p

* unused bias outputs
vtota   ib_ota 0      0.4
vtbfp   ib_bfp 0      0.4
vtbfn   ib_bfn 0      0.4

* ----------------------------------------------------------------------------
* Detector and DC-only paths
* ----------------------------------------------------------------------------
* vdet drives the loop for AC and injects 0.1 pC with a 5 mV step
cdet    pad    det    20p
vdet    det    0      dc 0 ac 1 pulse(0 5m 200n 0.1n 0.1n 1 2)
ileak   0      pad    100p

* Each DC path is a resistor with an AC value of 1e15 ohm, so it sets the rest
* levels in the operating points and is open in the AC runs. Inductors of 1 GH
* did the same, but their stiffness stopped the first time step of the
* transient at one corner or another. Every path opens by a switch before the
* step, as the clamp, reset and bias samplers do in a frame.
vhold   hold   0      dc 1 pulse(1 0 150n 1n 1n 1 2)
.model  swhold sw vt=0.5 vh=0 ron=1 roff=1e15
rfb     pad    xf     1k ac=1e15
sfb     xf     xl     hold 0 swhold
vdrop   xl     x      {xdrop}
rs      s      sf     1k ac=1e15
ss      sf     vclamp hold 0 swhold
rhband  vdda   bandf  1k ac=1e15
shband  bandf  xcsa.band hold 0 swhold

* bias gates held through the window
rhsink  ib_csa     sinkf       1k ac=1e15
shsink  sinkf      xcsa.ibh    hold 0 swhold
rhload  xcsa.vbp   loadf       1k ac=1e15
shload  loadf      xcsa.vbph   hold 0 swhold
rhcasc  xcsa.vbpc  cascf       1k ac=1e15
shcasc  cascf      xcsa.vbpch  hold 0 swhold
rhfold  xcsa.vref  foldf       1k ac=1e15
shfold  foldf      xcsa.vrefh  hold 0 swhold

.control
set num_threads=1
set pmmin = 1000
set fcmin = 0
set npm = 0

* phase margin in both speed modes, at rest and at full scale
foreach sp 0 1
  foreach xd 0 0.25
    alterparam spdv=$sp
    alterparam xdrop=$xd
    reset
    ac dec 40 1e5 1e10
    let h = v(x)/v(det)
    let g = h/h[0]
    let t = g/(1-g+1e-9)
    let tm = mag(t)
    let tp = 180 + 180/pi*cph(t)
    let pmx = -1
    let fc = 0
    meas ac fc when tm=1 fall=1
    meas ac pmx find tp when tm=1 fall=1
    if (pmx > 0) & (pmx < 180) & (fc > 0)
      let nn = $npm + 1
      set npm = $&nn
      if pmx < $pmmin
        set pmmin = $&pmx
        set fcmin = $&fc
      end
    end
    echo "spd $sp xdrop $xd fc_hz $&fc pm $&pmx"
  end
end

* small-charge step, 20 ns mode at rest
alterparam spdv=0
alterparam xdrop=0
reset
tran 1n 400n 150n 0.05n
meas tran x0 find v(x) at=199n
meas tran xend find v(x) at=395n
meas tran xmin min v(x) from=200n to=395n
let step = x0 - xend
let ov = (xend - xmin)/step*100

if $npm = 4
  let fcm = $fcmin/1e6
  echo "pm_deg = $pmmin"
  echo "pm_fc_mhz = $&fcm"
end
if step > 0.05
  echo "overshoot_pct = $&ov"
end
.endc
.end
