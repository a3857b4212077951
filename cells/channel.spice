* ============================================================================
* channel.spice    whole readout channel of one pad
* ============================================================================
* The sequencer runs through d_cosim; the deck defines its model seq_logic.

.subckt channel pad clk rstn speed start sck sdi sload en outp outn valid
+ vdda vddd vss

* sequencer
* The digital pins enter only the sequencer's logic, so they are digital
* nodes here and the benches drive them from vector files. Their receivers
* belong to the sequencer's synthesised logic and are not simulated.
aseq [clk rstn speed start sck sdi sload]
+    [d_ph d_win d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sgn d_rsc d_clp d_rsi d_valid d_spd]
+    seq_logic
aout [d_ph d_win d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sgn d_rsc d_clp d_rsi d_valid d_spd]
+    [ph win c5 c4 c3 c2 c1 c0 sgn rsc clp rsi valid_i spd] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p

* phases and switch drivers
* The CMFB phases are made from ph, which toggles every cycle in reset and
* hold, every second cycle in idle, and at the sampling rate in the window.
xpg ph ph win c0 c1 c2 c3 c4 c5 sgn rsc clp rsi spd
+   p1 p1b p1e p1eb p2 p2b cm0 cm1 cm2 cm3 cm4 cm5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+   rsco rscob clpo clpob rsio rsiob spdo spdob cmf1 cmf1b cmf2 cmf2b vddd vss phasegen
xbval valid valid_i vddd vss sg13g2_buf_2

* references and currents
xbias en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda vss bias

* front end
* s is clamped to ref, the buffered copy of vclamp: the charge that Cc dumps
* at each clamp would otherwise move the divider output for hundreds of ns.
xcsa pad x s rsco rscob clpo clpob spdo spdob ref ib_csa en vdda vss csa
xsda s      out ib_sda en vdda vss sdrv
xhold vclamp vhold rsco rscob vdda vss refhold
xsdb vhold  ref ib_sdb en vdda vss sdrv

* integrator core
xcore out ref vcmi vocm op on p1 p1b p1e p1eb p2 p2b cm0 cm1 cm2 cm3 cm4 cm5
+     a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rsio rsiob cmf1 cmf1b cmf2 cmf2b
+     ib_ota en vdda vss core

* output buffers
* A positive weight puts the charge of a positive input onto the ip side of
* the integrator, so on rises: OUTP follows on, and a positive charge at a
* positive WF gives a positive OUTP - OUTN.
xbfp on outp outp ib_bfp en vdda vss outbuf
xbfn op outn outn ib_bfn en vdda vss outbuf

* wire load
cw_out    out    vss 20f
cw_ref    ref    vss 20f
cw_vcmi   vcmi   vss 30f
cw_vclamp vclamp vss 20f
cw_op     op     vss 10f
cw_on     on     vss 10f

.ends channel
