* ============================================================================
* harness.sp    channel, supplies, pins, detector and loads
* ============================================================================

* cells
.include cells/bias.spice
.include cells/csa.spice
.include cells/sdrv.spice
.include cells/refhold.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/caparray.spice
.include cells/outbuf.spice
.include cells/phasegen.spice
.include cells/core.spice
.include cells/channel.spice

* sequencer logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]

* supplies
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* pins: the digital pins are digital nodes, driven by the stimulus's vector
* file. EN is analog (VDDA level) and the stimulus drives it directly: behind
* 100 ohm the Newton iterations lost node en at a switching edge in some runs.

* detector: 20 pF pad with 100 pA of leakage
cdet  pad 0 20p
ileak 0 pad 100p

* ADC sampling capacitors, 1 pF
xcadp outp 0 cap_cmim w=25.8u l=25.8u
xcadn outn 0 cap_cmim w=25.8u l=25.8u

xch pad clk rstn speed start sck sdi sload en outp outn valid vdda vddd 0 channel

* initial state
* The sequencer outputs reach the analog only after the operating point, so
* the point is found with the reset, clamp and integrator reset closed and
* both CMFB phases on, as in idle. Without it x starts near ground, the CMFB
* node floats, and the channel needs over 1 us to settle.
.ic v(xch.rsco)={vddd} v(xch.rscob)=0 v(xch.clpo)={vddd} v(xch.clpob)=0
+   v(xch.rsio)={vddd} v(xch.rsiob)=0
+   v(xch.cmf1)={vddd} v(xch.cmf1b)=0 v(xch.cmf2)={vddd} v(xch.cmf2b)=0

* solver
* The d_cosim sequencer makes ngspice drop trtol to 1, and 7 is its default.
* Each deck sets reltol and trtol (as xtrtol) itself: the WF decks need a
* tighter setting than the others (design notes 4.3, 4.7 and 4.9).
.options method=gear
