* ============================================================================
* outbuf.spice    unity-gain output buffer, rail-to-rail input
* ============================================================================
* fb is the inverting input, the gates of xmn1 and xmp1. The parent ties it to
* out, so a loop bench can break the loop there.

.subckt outbuf inp fb out ib en vdda vss

* enable
xmenp       enb      en       vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ min length
xmenn       enb      en       vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ min length
xmrail      rail     enb      vdda     vdda  sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u      $ cuts every PMOS branch
xmoffn      ib       enb      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ sinks off
xmoffp      bias_p   en       rail     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ sources off
xmoffo      stage1   enb      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ output driver off

* bias
xmbn        ib       ib       vss      vss   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ 10 uA diode
xmbnp       bias_p   ib       vss      vss   sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 5 uA, saves current
xmbp        bias_p   bias_p   rail     vdda  sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ PMOS reference

* The PMOS gates see the reference through a 1.5 MHz low-pass, because the
* unfiltered reference noise on xmpo reached the output above the loop band.
xrfilt      bias_p   bias_f   vss            rppd w=0.5u l=200u b=0                                                   $ 104 kohm
xcfilt      bias_f   rail                    cap_cmim w=25.7u l=25.7u                                                 $ 1 pF to the source rail

* NMOS input pair, folded by PMOS mirrors
xmtn        tail_n   ib       vss      vss   sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u        $ 20 uA tail
xmn1        fold_a   fb       tail_n   vss   sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u       $ weak inversion, low Vgs
xmn2        fold_b   inp      tail_n   vss   sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u       $ weak inversion, low Vgs
xmfa        fold_a   fold_a   rail     vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ fold diode, keeps fold_a high at 1.08 V
xmfb        fold_b   fold_b   rail     vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ fold diode
xmfa2       sum_b    fold_a   rail     vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ fold output
xmfb2       sum_a    fold_b   rail     vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ fold output

* PMOS input pair, cascoded into the summing mirror
xmtp        tail_p   bias_f   rail     vdda  sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u       $ 20 uA tail
xmp1        sum_a    fb       tail_p   vdda  sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u        $ weak inversion, low Vsg
xmp2        sum_b    inp      tail_p   vdda  sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u        $ weak inversion, low Vsg
xmca        mirror_n vss      sum_a    vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ gate at ground, matches xmcb
xmcb        stage1   vss      sum_b    vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u       $ self-biased, source one Vsg up
xmnm1       mirror_n mirror_n vss      vss   sg13_lv_nmos w=36u l=2u ng=2 as=12.24p ad=6.12p ps=73.36u pd=36.68u      $ Vgs matches xmno, so stage1 sits at mirror_n
xmnm2       stage1   mirror_n vss      vss   sg13_lv_nmos w=36u l=2u ng=2 as=12.24p ad=6.12p ps=73.36u pd=36.68u      $ sums both pairs

* output stage
xmpo        out      bias_f   rail     vdda  sg13_lv_pmos w=44u l=2u ng=4 as=11.22p ad=7.48p ps=68.04u pd=45.36u      $ 28 uA, long for gain
xmno        out      stage1   vss      vss   sg13_lv_nmos w=28u l=1u ng=3 as=6.347p ad=6.347p ps=38.69u pd=38.69u     $ Vgs near mirror_n, long for gain
xrzero      stage1   zero     vss            rppd w=1u l=14u b=0                                                      $ 3.7 kohm, zero near the output pole
xcmiller    zero     out                     cap_cmim w=34.6u l=34.6u                                                     $ 1.8 pF: margin with the OTA as source; 1.95 pF cost INL in the hold

.ends outbuf
