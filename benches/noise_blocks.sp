noise_blocks: back-end noise spectra and CSA charge gain for the budget, estimates from .noise
* ============================================================================
* noise_blocks.sp    back-end noise spectra for the noise budget
* ============================================================================

.include cells/csa.spice
.include cells/bias.spice
.include cells/sdrv.spice
.include cells/refhold.spice
.include cells/outbuf.spice
.include cells/ota.spice
.include cells/cmfb.spice

* KLU returns wrong noise densities, so the deck asks for Sparse 1.3.
.options sparse
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda    vdda   0      {vdd}
ven     en     0      {vdd}
xbias   en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda 0 bias

* ----------------------------------------------------------------------------
* Drivers, top-plate switches and arrays in phase 1
* ----------------------------------------------------------------------------
* Driver A follows node s, which Cc holds at the clamp level in the window;
* a source stands in for it. Driver B follows vclamp as held since the CSA
* reset, so its hold switch is open. The top-plate switches get their boosted
* gate from a source, and one array of 63 units stands on each top plate.
vs      s      0      dc {3*vdd/8} ac 1
xsda    s      out    ib_sda en vdda 0 sdrv
vrsc    rsc    0      0
vrscb   rscb   0      {vddd}
xhold   vclamp vhold  rsc rscb vdda 0 refhold
xsdb    vhold  ref    ib_sdb en vdda 0 sdrv

* The inductor gives the held node the level that the reset leaves on it.
* It makes no noise and resonates with the 4 pF hold capacitor near 3 Hz, so
* above 1 kHz the divider reaches the node only through the open switch.
lhold   vclamp vhold  1e9
vboost  boost  0      {vdd+3*vdd/8}
xswp    out    boost  tp     0  sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
xswn    ref    boost  tn     0  sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=2.55p ps=16u pd=16u
ctp     tp     0      1.26p
ctn     tn     0      1.26p
cw_out  out    0      20f
cw_ref  ref    0      20f

* ----------------------------------------------------------------------------
* Output buffers with the ADC sampling capacitors
* ----------------------------------------------------------------------------
vin     inb    0      dc {vdd/2} ac 1
xbfp    inb    outb   outb   ib_bfp en vdda 0 outbuf
xbfn    inb    outc   outc   ib_bfn en vdda 0 outbuf
xcadp   outb   0      cap_cmim w=25.8u l=25.8u
xcadn   outc   0      cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Integrator OTA, loops closed for DC only
* ----------------------------------------------------------------------------
* Each input follows its output through a source and 1 GH, so at DC op and on
* sit at vocm and the inputs at vcmi. Above 1 kHz only CF closes the loop, as
* in the hold, and the gates carry the OTA's input noise within the loop's
* band, which a transfer leaves on the bottom plates. The CMFB shares its
* sense capacitors with cmc, and cmc is held the same way.
vot     gp     gpo    dc 0 ac 0.5
eot     gn     gno    gp gpo -1
xota    gp gn op on cmx vbpo ib_ota en vdda 0 ota
xcmfb   op on vocm vbpo cmx low vdda vdda low vdda 0 cmfb
vlow    low    0      0
eholdp  hp     0      value={v(op) + v(vcmi) - v(vocm)}
eholdn  hn     0      value={v(on) + v(vcmi) - v(vocm)}
lholdp  hp     gpo    1e9
lholdn  hn     gno    1e9
eholdc  hc     0      value={v(vbpo) + (v(op) + v(on)) / 2 - v(vocm)}
lholdc  hc     cmx    1e9
cfp     op     gpo    4.404p
cfn     on     gno    4.404p

* Each input carries the fixed 45 fF of the switches on ip (all bottom plates
* on vcmi, as in the hold), and a transfer adds the code's units with 1.43 fF
* of bottom-plate junctions each. Both figures come from an .ac run of the
* caparray cell at typ. The control block sets the code.
csp     gpo    0      45f
csn     gno    0      45f

* ----------------------------------------------------------------------------
* CSA in the 20 ns mode window, for its charge gain
* ----------------------------------------------------------------------------
vrst    rst    0      0
vrstb   rstb   0      {vddd}
vclp    clamp  0      0
vclpb   clampb 0      {vddd}
vspd    spd    0      0
vspdb   spdb   0      {vddd}
xcsa    pad    x      sx     rst rstb clamp clampb spd spdb vclamp ib_csa en vdda 0 csa
cdet    pad    0      20p
iq      0      pad    dc 0 ac 1

* As in csa_noise, inductors set the levels that reset, clamp and the bias
* hold switches leave in the window, and pass nothing above 10 Hz.
lfb     pad    x      1e9
lsx     sx     vclamp 1e9
lhsink  ib_csa     xcsa.ibh    1e9
lhload  xcsa.vbp   xcsa.vbph   1e9
lhcasc  xcsa.vbpc  xcsa.vbpch  1e9
lhfold  xcsa.vref  xcsa.vrefh  1e9
lhband  vdda       xcsa.band   1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input capacitances of a transfer
set unit = 20.016e-15
set junction = 1.43e-15
set fixed = 45e-15

noise v(tp) vs dec 40 1e3 1e10
setplot noise1
wrdata driver_a.dat onoise_spectrum
destroy all

noise v(tn) vs dec 40 1e3 1e10
setplot noise1
wrdata driver_b.dat onoise_spectrum
destroy all

noise v(outb) vin dec 40 1e3 1e10
setplot noise1
wrdata buffer.dat onoise_spectrum
destroy all

* OTA output in the hold, no unit on the inputs
alter csp = $fixed
alter csn = $fixed
noise v(op,on) vot dec 40 1e3 1e10
setplot noise1
wrdata ota_out.dat onoise_spectrum
destroy all

* OTA gates in a transfer of every code. Each file carries its own input and
* feedback capacitance, which the post script checks against the cells.
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter csp = $code * ($unit + $junction) + $fixed
  alter csn = $code * ($unit + $junction) + $fixed
  noise v(gp,gn) vot dec 40 1e3 1e10
  let input_now = @csp[capacitance]
  let feedback_now = @cfp[capacitance]
  setplot noise1
  let input = onoise_spectrum * 0 + noise2.input_now
  let feedback = onoise_spectrum * 0 + noise2.feedback_now
  wrdata ota_gate_{$code}.dat onoise_spectrum input feedback
  destroy all
end

ac dec 10 1e5 1e7
let gain_a = mag(v(tp))
let gain_b = mag(v(outb))
wrdata gains.dat gain_a gain_b

ac dec 20 1e5 1e10
let buffer_gain = mag(v(outb))
wrdata buffer_ac.dat buffer_gain

* charge gain at x, as csa_noise reads it
ac dec 10 1e4 1e6
let vq = mag(v(x))*2*pi*real(frequency)
wrdata csa_gain.dat vq

setplot
rusage time
.endc
.end
