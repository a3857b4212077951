* ============================================================================
* cmfb.spice    switched-capacitor common-mode feedback of the OTA
* ============================================================================
* The sense capacitors hold vocm - vbp, so the output common mode settles at
* vocm plus the offset of cmc from vbp that the OTA needs.
*
* Switch table (transmission gates, refresh need not settle in one phase)
*   switch        control      passes            levels slow_cold/typ/fast_hot (V)   Ron*C slow_cold
*   ref_vocm      cmf1         sense top to vocm    0.54 / 0.60 / 0.66                195 kohm x 77 fF = 15 ns
*   ref_bias      cmf1         sense bottom to vbp  0.56 / 0.74 / 0.93                190 kohm x 77 fF = 15 ns
*   out           cmf2         sense top to op, on  0.29-0.79 / 0.35-0.85 / 0.41-0.91 6.7 to 195 kohm x 77 fF = 15 ns worst
*   ctrl          cmf2         sense bottom to cmc  0.56 / 0.74 / 0.93                190 kohm x 77 fF = 15 ns
* The hold capacitors set the speed of the continuous CM loop, because they
* divide against the 300 fF gate load of cmc. With 38 fF the CM took 30 ns to
* recover from the step that each transfer leaves, so the buffers were still
* following it through the hold.

.subckt cmfb op on vocm vbp cmc cmf1 cmf1b cmf2 cmf2b vdda vss

* hold capacitors
xch_p    op    cmc   cap_cmim w=10u l=10u                                                                 $ 152 fF, half the gate load of cmc
xch_n    on    cmc   cap_cmim w=10u l=10u                                                                 $ 152 fF, half the gate load of cmc

* sense capacitors
xcs_p    sp    sbp   cap_cmim w=7u l=7u                                                                   $ 75 fF, half the hold
xcs_n    sn    sbn   cap_cmim w=7u l=7u                                                                   $ 75 fF, half the hold

* refresh, cmf1
xn_vocm_p sp    cmf1  vocm  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ transmission gate
xp_vocm_p sp    cmf1b vocm  vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ PMOS half of the gate, as the NMOS
xn_vocm_n sn    cmf1  vocm  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ transmission gate
xp_vocm_n sn    cmf1b vocm  vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ PMOS half of the gate, as the NMOS
xn_bias_p sbp   cmf1  vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ transmission gate
xp_bias_p sbp   cmf1b vbp   vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ PMOS half of the gate, as the NMOS
xn_bias_n sbn   cmf1  vbp   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ transmission gate
xp_bias_n sbn   cmf1b vbp   vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ PMOS half of the gate, as the NMOS

* share, cmf2
xn_out_p sp    cmf2  op    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ transmission gate
xp_out_p sp    cmf2b op    vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ PMOS half of the gate, as the NMOS
xn_out_n sn    cmf2  on    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ transmission gate
xp_out_n sn    cmf2b on    vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ PMOS half of the gate, as the NMOS
xn_ctrl_p sbp   cmf2  cmc   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ transmission gate
xp_ctrl_p sbp   cmf2b cmc   vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ PMOS half of the gate, as the NMOS
xn_ctrl_n sbn   cmf2  cmc   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ transmission gate
xp_ctrl_n sbn   cmf2b cmc   vdda  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ PMOS half of the gate, as the NMOS

.ends cmfb
