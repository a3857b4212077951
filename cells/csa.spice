* ============================================================================
* csa.spice    charge-sensitive amplifier with clamped coupling
* ============================================================================
*
* Switch table (levels at typ / slow_cold / fast_hot, bias cell currents)
*   switch  device         gate            passes                      Ron*C at slow_cold
*   xrs     nmos 2u/0.13   x + 0.9 VDDA    in = x 0.83 / 0.65 / 1.02 V  680 ohm * 1.76 pF = 1.2 ns
*   xcl     nmos 20u/0.13  clamp (VDDD)    vclamp 0.53 / 0.47 / 0.58 V  680 ohm * 6.6 pF  = 4.5 ns
*   xsbnd   pmos 20u/0.13  spdb (VDDD)     band plate at VDDA           90 ohm * 6 pF     = 0.5 ns
*   xsbrs   pmos 2u/0.13   rstb (VDDD)     band plate at VDDA           not a signal switch
*   xh*     tg 0.5u/0.13   rst / rstb      ib 0.30, vbp 0.73, vbpc 0.55, not signal switches, they
*                                          vref 0.21 V at typ           only carry the droop
* xrs also carries the wake-up current from a pad at VDDA + 0.5 V.

.subckt csa in x s rst rstb clamp clampb spd spdb vclamp ib en vdda vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xinvp   enb   en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xinvn   enb   en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* reference diode
xref    ib    ib    nref  vss   sg13_lv_nmos w=10u  l=2u    as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ unit of the sink, 10 um finger
xrefen  nref  en    vss   vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1/26 of the sink switch
xrefoff ib    enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-down only

* load gate
xnb1    vbp   ib    nb1   vss   sg13_lv_nmos w=10u  l=2u    as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  $ 10 uA
xnb1en  nb1   en    vss   vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 mV drop
xpb     vbp   vbp   vdda  vdda  sg13_lv_pmos w=16u  l=1u ng=2 as=4.24p ad=4.24p ps=25.1u pd=25.1u  $ 1/4 of the load
xpu1    vbp   en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-up only

* pmos cascode gate
xnb2    vbpc  ib    nb2   vss   sg13_lv_nmos w=5u   l=2u    as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ 5 uA, its noise is held
xnb2en  nb2   en    vss   vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 mV drop
xpcb    vbpc  vbpc  vdda  vdda  sg13_lv_pmos w=3u   l=2u    as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ weak diode, 0.2 V across the load
xpu2    vbpc  en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-up only

* fold level reference
xpm     vref  vbp   vdda  vdda  sg13_lv_pmos w=8u   l=1u    as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 5 uA, its noise is held
xrref   vref  nb3   vss   rppd  w=0.5u l=66u b=0                                                   $ 34 kohm, fold near 0.2 V
xnb3en  nb3   en    vss   vss   sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 5 mV drop

* ----------------------------------------------------------------------------
* Bias hold
* ----------------------------------------------------------------------------
* Each gate of the signal path is tied to its reference while rst is high and
* held through the window, so reference noise is frozen within a frame and the
* zero-sum weights cancel it.
xhsn    ib    rst   ibh   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ sink gate
xhsp    ib    rstb  ibh   vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ sink gate
xhln    vbp   rst   vbph  vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ load gate
xhlp    vbp   rstb  vbph  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ load gate
xhcn    vbpc  rst   vbpch vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cascode gate
xhcp    vbpc  rstb  vbpch vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ cascode gate
xhfn    vref  rst   vrefh vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fold level
xhfp    vref  rstb  vrefh vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ fold level
xchl    vdda  vbph  cap_cmim w=26u l=26u                                                           $ 1 pF
xchc    vdda  vbpch cap_cmim w=26u l=26u                                                           $ 1 pF
xchf    vrefh vss   cap_cmim w=26u l=26u                                                           $ 1 pF

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* Fingers of the input device stay at 10 um because wider PMOS fingers show a
* threshold step of more than 0.1 V in the kit models.
xin     fold  in    vdda  vdda  sg13_lv_pmos w=1080u l=0.5u ng=108 as=209.7p ad=209.7p ps=1152u pd=1152u  $ 230 uA, gm/Id 23, 2.3 pF of gate
xsink   fold  ibh   nsink vss   sg13_lv_nmos w=280u l=2u ng=28 as=54.8p ad=54.8p ps=302u pd=302u   $ 28 x ref, 260 uA at typ
xsinken nsink en    vss   vss   sg13_lv_nmos w=52u  l=0.13u ng=4 as=11.8p ad=11.8p ps=66.8u pd=66.8u  $ 15 mV drop
xnc     x     vbnc  fold  vss   sg13_lv_nmos w=40u  l=1u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u       $ weak inversion, x down to 0.35 V
xpc     x     vbpch pa    vdda  sg13_lv_pmos w=64u  l=0.5u ng=8 as=13.4p ad=13.4p ps=75.3u pd=75.3u   $ Vsd,sat 0.15 V at fast_hot rest
xpl     pa    vbph  vdda  vdda  sg13_lv_pmos w=48u  l=1u ng=6 as=10.2p ad=10.2p ps=56.5u pd=56.5u    $ 33 uA output branch

* ----------------------------------------------------------------------------
* Gain boost of the nmos cascode
* ----------------------------------------------------------------------------
* The lv nmos output resistance stays near 10 kohm at 250 uA whatever the
* length, so a small amplifier holds fold at vref and drives the cascode gate.
* Its noise moves fold and reaches x through the fold admittance, so its input
* gates on fold stay small and its output carries a large capacitor.
xat     atail vbph  aen   vdda  sg13_lv_pmos w=32u  l=1u ng=4 as=8.5p ad=8.5p ps=50u pd=50u      $ 20 uA
xaen    aen   enb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cut in power-down
xa1     vbnc  fold  atail vdda  sg13_lv_pmos w=16u  l=1u ng=2 as=4.24p ad=4.24p ps=25.1u pd=25.1u  $ pmos input at 0.2 V, small gate on fold
xa2     amir  vrefh atail vdda  sg13_lv_pmos w=16u  l=1u ng=2 as=4.24p ad=4.24p ps=25.1u pd=25.1u  $ matches xa1
xa3     amir  amir  vss   vss   sg13_lv_nmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long mirror, low gm
xa4     vbnc  amir  vss   vss   sg13_lv_nmos w=2u   l=4u    as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long mirror, low gm
xcboost vbnc  vss   cap_cmim w=20u l=20u                                                          $ 600 fF, limits booster noise near the crossover
xaoff   vbnc  enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-down only

* ----------------------------------------------------------------------------
* Feedback, reset and pad junction
* ----------------------------------------------------------------------------
xcf     in    x     cap_cmim w=32.62u l=32.62u                                                     $ 1.60 pF with perimeter
* The pad junction is the drain of an off PMOS with a 10 um x 10 um p+ area.
* The kit's dpantenna holds a corner diode with a series resistance and no
* capacitance, whose inner node stopped channel transients with "timestep
* too small" at slow_cold.
xd1     in    vdda  vdda  vdda  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=100p ps=1.68u pd=40u          $ p+ pad junction to VDDA, channel off
xrs     in    gate  x     vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum size, little charge injection

* The booster runs from rst AND en rather than from rstb. In power-down it
* then holds the switch open and keeps its capacitor charged, so the pad rests
* at VDDA and the full boost is there at the moment en rises.
xnap1   boff  rst   vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xnap2   boff  en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xnan1   boff  rst   nmid  vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xnan2   nmid  en    vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xbvp    bon   boff  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xbvn    bon   boff  vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic

* gate booster, charged to VDDA while boff is high
* The boost PMOS takes its gate from the bottom plate and the gate pull-down
* ends on it, so no device sees more than VDDA across a terminal pair. xbh
* holds the bottom plate for a moment after bon rises, because the gate
* charging from the capacitor would otherwise pull the plate below vss.
xcb     btop  bbot  cap_cmim w=10u l=10u                                                           $ 150 fF, 10 x the gate node
xbc     btop  gate  vdda  btop  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharge
xbp     gate  bgate btop  btop  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ boost to gate
xbu     bgate bon   vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ boost off
xbn     bgate bon   bbot  vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ boost gate to the bottom plate
xbi     bbot  gate  x     vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bottom plate to x
xbb     bbot  boff  vss   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bottom plate to vss
xbh     bbot  bhold vss   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half of the array's, smaller gate node
xbg1    gate  vdda  gmid  vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ shields xbg2 from the boost
xbg2    gmid  boff  bbot  vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate pull-down

* hold delay
xby1p   by1   bon   vdda  vdda  sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow stage
xby1n   by1   bon   vss   vss   sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow stage
xbcy    by1   vss   cap_cmim w=2.5u l=2.5u                                                         $ 10 fF, hold about 0.12 ns at slow_cold
xby2p   by2   by1   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ buffer
xby2n   by2   by1   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
xby3p   bhold by2   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ buffer
xby3n   bhold by2   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer

* ----------------------------------------------------------------------------
* Coupling, clamp and band limit
* ----------------------------------------------------------------------------
xcc     s     x     cap_cmim w=89.4u  l=89.4u                                                      $ 12 pF, 0.6 % loss into node s and its driver
xcl     s     clamp vclamp vss  sg13_lv_nmos w=20u  l=0.13u ng=4 as=5p    ad=5p    ps=30.8u pd=30.8u   $ Ron*Cc 4.5 ns at slow_cold with vclamp at 0.47 V

* The band plate sits at VDDA whenever spd or rst is high, so the capacitor
* holds VDDA - x at every frame start in both modes and a SPEED change moves
* no charge. In the 20 ns mode window the plate floats and follows x, which
* keeps it between VDDA - 0.45 V and VDDA, away from any junction.
xcband  x     band  cap_cmim w=63u l=63u                                                           $ 6 pF
xsbnd   band  spdb  vdda  vdda  sg13_lv_pmos w=20u  l=0.13u ng=2 as=5.3p ad=5.3p ps=30.7u pd=30.7u  $ Ron*C 0.5 ns
xsbrs   band  rstb  vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ restores the plate in reset

cw_x    x     vss   10f                                                                            $ wire load
cw_s    s     vss   10f                                                                            $ wire load

.ends csa
