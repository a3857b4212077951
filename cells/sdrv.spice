* ============================================================================
* sdrv.spice    unity-gain sampling driver for the array top plates
* ============================================================================

.subckt sdrv inp out ib en vdda vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xinvp   enb   en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xinvn   enb   en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* reference diode
xref    ib    ib    nref  vss   sg13_lv_nmos w=5u   l=1u    as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ 10 uA
xrefen  nref  en    vss   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 mV drop
xrefoff ib    enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-down only

* tail gate
xnb1    vbp   ib    nb1   vss   sg13_lv_nmos w=5u   l=1u    as=1.7p  ad=1.7p  ps=10.7u pd=10.7u  $ 10 uA
xnb1en  nb1   en    vss   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 mV drop
xpb     vbp   vbp   vdda  vdda  sg13_lv_pmos w=16u  l=0.5u ng=2 as=4.24p ad=4.24p ps=25.1u pd=25.1u  $ 1/14 of the tail
xpu     vbp   en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-up only

* The tail node follows the input, and its kick through Cgd into vbp settles
* slowly, so vbp carries a large decoupling capacitor.
xcbp    vdda  vbp   cap_cmim w=50u l=50u                                                          $ 3.8 pF, tail error below 0.1 mV

* nmos cascode gate
xpm     vbnc  vbp   vdda  vdda  sg13_lv_pmos w=16u  l=0.5u ng=2 as=4.24p ad=4.24p ps=25.1u pd=25.1u  $ 10 uA
xncb    vbnc  vbnc  nb3   vss   sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ m3d near 0.1 V
xnb3en  nb3   en    vss   vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 mV drop
xcbn    vbnc  vss   cap_cmim w=25u l=25u                                                          $ 0.9 pF

* ----------------------------------------------------------------------------
* Input pair and cascoded mirror
* ----------------------------------------------------------------------------
xtail   tail  vbp   tailen vdda sg13_lv_pmos w=224u l=0.5u ng=28 as=43.8p ad=43.8p ps=243u pd=243u  $ 140 uA, 0.125 V on 1.4 pF in 1.3 ns
xtailen tailen enb  vdda  vdda  sg13_lv_pmos w=40u  l=0.13u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u      $ 10 mV drop

* The pair sits in its own well tied to the tail, so the large weak-inversion
* gate-to-bulk capacitance is bootstrapped and does not load node s.
xm1     d1    inp   tail  tail  sg13_lv_pmos w=120u l=0.5u ng=12 as=24.3p ad=24.3p ps=135u pd=135u  $ weak inversion, 54 fF at inp
xm2     out   out   tail  tail  sg13_lv_pmos w=120u l=0.5u ng=12 as=24.3p ad=24.3p ps=135u pd=135u  $ matches xm1

xm5     d1    vbnc  m3d   vss   sg13_lv_nmos w=40u  l=0.5u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u  $ weak inversion
xm6     out   vg6   m4d   vss   sg13_lv_nmos w=40u  l=0.5u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u  $ out down to 0.15 V
xm3     m3d   d1    vss   vss   sg13_lv_nmos w=40u  l=0.5u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u  $ weak inversion, low mirror capacitance
xm4     m4d   d1    vss   vss   sg13_lv_nmos w=40u  l=0.5u ng=4 as=9.1p ad=9.1p ps=51.8u pd=51.8u  $ matches xm3

* ----------------------------------------------------------------------------
* Gain boost of the output cascode
* ----------------------------------------------------------------------------
* The amplifier holds m4d at m3d, which also matches the mirror, so the
* output can go down to 0.15 V with the cascode gain intact.
xat     atail vbp   aen   vdda  sg13_lv_pmos w=16u  l=0.5u ng=2 as=4.24p ad=4.24p ps=25.1u pd=25.1u  $ 10 uA
xaen    aen   enb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cut in power-down
xa1     vg6   m4d   atail vdda  sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pmos input at 0.1 V
xa2     amir  m3d   atail vdda  sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pmos input at 0.1 V
xa3     amir  amir  vss   vss   sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load
xa4     vg6   amir  vss   vss   sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load
xaoff   vg6   enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pull-down only

.ends sdrv
