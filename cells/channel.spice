* ============================================================================
* channel.spice    whole readout channel of one pad
* ============================================================================
* The sequencer runs through d_cosim; the deck defines its model seq_logic.

.subckt channel pad clk rstn speed start sck sdi sload en outp outn valid
+ vdda vddd vss

* pin receivers
xbclk clk_i   clk   vddd vss sg13g2_buf_1
xbrst rstn_i  rstn  vddd vss sg13g2_buf_1
xbspd speed_i speed vddd vss sg13g2_buf_1
xbsta start_i start vddd vss sg13g2_buf_1
xbsck sck_i   sck   vddd vss sg13g2_buf_1
xbsdi sdi_i   sdi   vddd vss sg13g2_buf_1
xbsld sload_i sload vddd vss sg13g2_buf_1

* sequencer
* One threshold for both levels: a band between them makes X at a timepoint
* inside it, which the logic takes as a second clock edge.
ain  [clk_i rstn_i speed_i start_i sck_i sdi_i sload_i]
+    [d_clk d_rstn d_speed d_start d_sck d_sdi d_sload] to_logic
aseq [d_clk d_rstn d_speed d_start d_sck d_sdi d_sload]
+    [d_ph d_win d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sgn d_rsc d_clp d_rsi d_valid d_spd]
+    seq_logic
aout [d_ph d_win d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sgn d_rsc d_clp d_rsi d_valid d_spd]
+    [ph win c5 c4 c3 c2 c1 c0 sgn rsc clp rsi valid_i spd] to_analog
.model to_logic  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p

* phases and switch drivers
xpg clk_i ph win c0 c1 c2 c3 c4 c5 sgn rsc clp rsi spd
+   p1 p1b p1e p1eb p2 p2b cm0 cm1 cm2 cm3 cm4 cm5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
+   rsco rscob clpo clpob rsio rsiob spdo spdob cmf1 cmf1b cmf2 cmf2b vddd vss phasegen
xbval valid valid_i vddd vss sg13g2_buf_2

* references and currents
xbias en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda vss bias

* front end
xcsa pad x s rsco rscob clpo clpob spdo spdob vclamp ib_csa en vdda vss csa
xsda s      out ib_sda en vdda vss sdrv
xsdb vclamp ref ib_sdb en vdda vss sdrv

* integrator core
xcore out ref vcmi vocm op on p1 p1b p1e p1eb p2 p2b cm0 cm1 cm2 cm3 cm4 cm5
+     a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rsio rsiob cmf1 cmf1b cmf2 cmf2b
+     ib_ota en vdda vss core

* output buffers
xbfp op outp ib_bfp en vdda vss outbuf
xbfn on outn ib_bfn en vdda vss outbuf

* wire load
cw_out    out    vss 20f
cw_ref    ref    vss 20f
cw_vcmi   vcmi   vss 30f
cw_vclamp vclamp vss 20f
cw_op     op     vss 10f
cw_on     on     vss 10f

.ends channel
