* ============================================================================
* ota.spice    recycling folded-cascode integrator OTA
* ============================================================================

* op falls as ip rises, so each feedback capacitor goes from ip to op and from
* in to on. cmc sets the top current sources. vbp is their nominal gate
* voltage, because the tail and top sources are built from the same PMOS finger.
* The recycled halves (xm1b, xm2b) are wider than the direct halves and the
* mirrors copy about 1.9 times, so the output branches stay near 45 uA at typ.
* Input pairs and mirrors are long to hold the 1/f corner of the input noise
* below 1 MHz. A mirror ratio near 2 rather than 4 keeps the capacitance on
* the mirror node low, because its pole sets the phase margin at the light
* codes. xcop and xcon keep the code 1 crossover below the folding pole.

.subckt ota ip in op on cmc vbp ib en vdda vss

* enable
xmenp   enb   en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ min length
xmenn   enb   en    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ min length

* reference
xmref   ib    ib    vss   vss   sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 10 uA diode
xmrefo  ib    enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ off in power-down
xmpb    nbp   ib    vss   vss   sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 10 uA to the PMOS diode
xmpbe   vbp   en    nbp   vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ min length cut
xmpd    vbp   vbp   vdda  vdda  sg13_lv_pmos w=9u l=0.5u ng=3 as=2.04p ad=2.04p ps=13.4u pd=13.4u            $ PMOS unit fingers
xmpdo   vbp   en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ off in power-down
xcvbp   vbp   vdda  cap_cmim w=6u l=6u                                                                       $ holds vbp against CMFB refresh

* tail
xmtc    rail  enb   vdda  vdda  sg13_lv_pmos w=40u l=0.13u ng=4 as=10.2p ad=10.2p ps=62u pd=62u              $ min length cut
xmt     tail  vbp   rail  vdda  sg13_lv_pmos w=156u l=0.5u ng=52 as=27.5p ad=27.5p ps=180u pd=180u           $ 160 uA at typ

* input pairs
xm1a    f1    ip    tail  tail  sg13_lv_pmos w=110u l=0.5u ng=10 as=20.4p ad=20.4p ps=124u pd=124u            $ direct half, 33 uA, gm/Id 21, 1/f
xm1b    d3    ip    tail  tail  sg13_lv_pmos w=160u l=0.5u ng=16 as=30.6p ad=30.6p ps=186u pd=186u            $ recycled half, 47 uA, 1/f
xm2a    f2    in    tail  tail  sg13_lv_pmos w=110u l=0.5u ng=10 as=20.4p ad=20.4p ps=124u pd=124u            $ direct half, 33 uA, gm/Id 21, 1/f
xm2b    d4    in    tail  tail  sg13_lv_pmos w=160u l=0.5u ng=16 as=30.6p ad=30.6p ps=186u pd=186u            $ recycled half, 47 uA, 1/f

* recycling mirrors, K = 1.876: diodes of 2.5 um fingers, outputs of 16
* fingers of 2.345 um, an even count for the interdigitated layout
xm3b    d3    d3    vss   vss   sg13_lv_nmos w=20u l=0.55u ng=8 as=4.25p ad=4.25p ps=28.4u pd=28.4u           $ 8 units, 1/f vs mirror pole
xm3a    f2    d3    vss   vss   sg13_lv_nmos w=37.52u l=0.55u ng=16 as=6.8p ad=6.8p ps=45.4u pd=45.4u          $ width of 15 units, 79 uA
xm4b    d4    d4    vss   vss   sg13_lv_nmos w=20u l=0.55u ng=8 as=4.25p ad=4.25p ps=28.4u pd=28.4u           $ 8 units, 1/f vs mirror pole
xm4a    f1    d4    vss   vss   sg13_lv_nmos w=37.52u l=0.55u ng=16 as=6.8p ad=6.8p ps=45.4u pd=45.4u          $ width of 15 units, 79 uA

* output branches
xm5     op    vbcn  f1    vss   sg13_lv_nmos w=36u l=0.35u ng=4 as=9.18p ad=6.12p ps=56.0u pd=37.4u          $ wide for a low Vgs, swing at 1.08 V
xm6     on    vbcn  f2    vss   sg13_lv_nmos w=36u l=0.35u ng=4 as=9.18p ad=6.12p ps=56.0u pd=37.4u          $ wide for a low Vgs, swing at 1.08 V
xm9     op    vbcp  s7    vdda  sg13_lv_pmos w=32u l=0.3u ng=4 as=8.16p ad=8.16p ps=50u pd=50u               $ gain, 0.19 V at full swing
xm10    on    vbcp  s8    vdda  sg13_lv_pmos w=32u l=0.3u ng=4 as=8.16p ad=8.16p ps=50u pd=50u               $ gain, 0.19 V at full swing
xm7     s7    cmc   vdda  vdda  sg13_lv_pmos w=48u l=0.5u ng=16 as=9.18p ad=9.18p ps=60.1u pd=60.1u          $ CMFB controlled, 53 uA
xm8     s8    cmc   vdda  vdda  sg13_lv_pmos w=48u l=0.5u ng=16 as=9.18p ad=9.18p ps=60.1u pd=60.1u          $ CMFB controlled, 53 uA

* NMOS cascode bias
xmcs    vbcn  vbp   vdda  vdda  sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.4u pd=13.4u            $ 7 uA
xmcr    vbcn  vbcn  xcn   vss   sg13_lv_nmos w=2.2u l=0.35u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u       $ cascode replica
xmcl    xcn   vbcn  vss   vss   sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=2.88u pd=2.88u          $ folding node near 0.18 V
xmcno   vbcn  enb   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ off in power-down

* PMOS cascode bias
xmps    vbcp  ib    vss   vss   sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ 5 uA
xmpr    vbcp  vbcp  xcp   vdda  sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u            $ cascode replica
xmpl    xcp   vbcp  vdda  vdda  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ sets the top source drain
xmpo    vbcp  en    vdda  vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ off in power-down

* output load
xcop    op    vss   cap_cmim w=15u l=15u                                                                     $ 250 fF, code 1 margin
xcon    on    vss   cap_cmim w=15u l=15u                                                                     $ 250 fF, code 1 margin

.ends ota
