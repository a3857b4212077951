csa_noise: CSA output noise in the window state, ENC estimate from .noise densities
* ============================================================================
* csa_noise.sp    CSA output noise and charge gain in both modes
* ============================================================================

.include cells/csa.spice
.include cells/sdrv.spice
.include cells/bias.spice

* KLU returns wrong noise densities, so the deck asks for Sparse 1.3 and the
* post script checks the log for it.
.options sparse
.option method=gear reltol=1e-4

.param spdv=0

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
* Bias, CSA and the sampling drivers as in the channel
* ----------------------------------------------------------------------------
xbias   en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda 0 bias
xcsa    pad x s rst rstb clamp clampb spd spdb ref ib_csa en vdda 0 csa
xsda    s      out    ib_sda en vdda 0 sdrv
xsdb    vclamp ref    ib_sdb en vdda 0 sdrv
cout    out    0      1.4p
cref    ref    0      1.4p
cw_out  out    0      20f
cw_ref  ref    0      20f

* unused bias outputs
vtota   ib_ota 0      0.4
vtbfp   ib_bfp 0      0.4
vtbfn   ib_bfn 0      0.4

* ----------------------------------------------------------------------------
* Detector and DC-only paths
* ----------------------------------------------------------------------------
cdet    pad    0      20p
iq      0      pad    dc 0 ac 1

* Inductors set the operating point that reset, clamp and the bias hold
* switches leave in the window. Inductors make no noise, and 1 GH resonates
* with the picofarads of these nodes below 10 Hz, far under the band that
* the weights pass, so above 1 kHz no noise and no signal goes through them.
lfb     pad    x      1e9
ls      s      ref    1e9
lhsink  ib_csa     xcsa.ibh    1e9
lhload  xcsa.vbp   xcsa.vbph   1e9
lhcasc  xcsa.vbpc  xcsa.vbpch  1e9
lhfold  xcsa.vref  xcsa.vrefh  1e9
lhband  vdda       xcsa.band   1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 20 ns mode, band-limit plate tied to x
alterparam spdv=0
reset
noise v(x) iq dec 40 1e3 1e10
setplot noise1
wrdata noise20.dat onoise_spectrum
ac dec 10 1e4 1e6
let vq = mag(v(x))*2*pi*real(frequency)
wrdata gain20.dat vq

* 160 ns mode, band-limit plate grounded
alterparam spdv=1
reset
noise v(x) iq dec 40 1e3 1e10
setplot noise3
wrdata noise160.dat onoise_spectrum
ac dec 10 1e4 1e6
let vq = mag(v(x))*2*pi*real(frequency)
wrdata gain160.dat vq

setplot
rusage time
.endc
.end
