* ============================================================================
* caparray.spice    sampling arrays, feedback capacitors and their switches
* ============================================================================
* Unit capacitor Cu is cap_cmim 3.6 um x 3.6 um: 1.5 fF/um2 x 12.96 um2 plus
* 0.04 fF/um x 14.4 um = 20.016 fF at the typical corner. Every bit is built
* from identical units in parallel, so the bit ratios hold exactly, perimeter
* term included, at every corner. Each CF is one cap_cmim of 54.13 um x
* 54.13 um = 4403.75 fF at the typical corner. Nominal ratios (typical):
*   Cu / CF        = 20.016 / 4403.75    = 4.54522e-3   (1 / 220.011)
*   63 Cu / CF     = 1261.008 / 4403.75  = 0.286349
* The perimeter term does not scale with the corner, so the ratio moves by
* -0.24 % at the wcs corner and +0.27 % at the bcs corner.
*
* Switch table (levels at slow_cold / typ / fast_hot, Ron*C at slow_cold)
*   switch        control      passes                 levels (V)           Ron*C at slow_cold
*   top_p         p1   boost   tp to out              0.24-0.58 all        110 ohm x 1.39 pF = 0.15 ns
*   top_n         p1   boost   tn to ref              0.47/0.53/0.58       110 ohm x 1.39 pF = 0.15 ns
*   short         p2   boost   tp to tn               0.35-0.58 all        110 ohm x 0.69 pF = 0.08 ns
*   cm_k (x2)     cm_k NMOS    bottom plates to vcmi  0.27/0.30/0.33       5.8 kohm x 22 fF = 0.13 ns per unit
*   a_k, b_k      a_k, b_k     bottom plates to ip/in 0.27/0.30/0.33       5.8 kohm x 22 fF = 0.13 ns per unit
*   reset_in      rsti NMOS    ip, in to vcmi         0.27/0.30/0.33       1.1 kohm x 4.3 pF = 4.8 ns
*   reset_out     rsti boost   op to on               0.54/0.60/0.66       300 ohm x 2.2 pF = 0.67 ns
* A bootstrapped switch holds its gate at the passed level plus 0.75 to 0.8
* VDDA while on, from a capacitor charged to VDDA while off. The gate reaches
* about 2 V at fast_hot, but only the gate-bulk voltage of the main device
* sees it: the boost PMOS takes its gate from the bottom plate and the gate
* pull-down ends on the bottom plate, so every terminal pair of a switch
* device stays near VDDA. The bottom plate is held at vss for about 0.12 ns
* after the control edge, because the gate charging from the capacitor would
* pull it below vss. Keep the hold short, since xi draws charge from the
* passed node while it lasts, and the top plate short passes a floating node.

.subckt caparray out ref vcmi ip in op on p1b p2b
+ cm0 cm1 cm2 cm3 cm4 cm5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rsti rstib vdda vss

* top plate switch P
xs_top_p   out         g_top_p     tp          vss     sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=2.55p ps=16u pd=16u       $ switch
xc_top_p   t_top_p     b_top_p     cap_cmim w=9u l=9u                                                                        $ 123 fF, four times the gate node
xh_top_p   t_top_p     g_top_p     vdda        t_top_p sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ recharge to VDDA
xk_top_p   g_top_p     kg_top_p    t_top_p     t_top_p sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ boost onto the gate
xu_top_p   kg_top_p    on_top_p    vdda        vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ boost off
xn_top_p   kg_top_p    on_top_p    b_top_p     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ boost gate to the bottom plate
xi_top_p   b_top_p     g_top_p     out         vss     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ bottom to the passed level
xl_top_p   b_top_p     p1b         vss         vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bottom to vss
xw_top_p   b_top_p     hold_top_p  vss         vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ holds the bottom while the gate charges
xp_top_p   g_top_p     vdda        m_top_p     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ limits Vds of the pull-down
xd_top_p   m_top_p     p1b         b_top_p     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ gate to the bottom plate
xvp_top_p  on_top_p    p1b         vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ on phase
xvn_top_p  on_top_p    p1b         vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ on phase
xy1p_top_p y1_top_p    on_top_p    vdda        vdda    sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xy1n_top_p y1_top_p    on_top_p    vss         vss     sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xcy_top_p  y1_top_p    vss         cap_cmim w=2.5u l=2.5u                                                                    $ 10 fF, hold about 0.12 ns at slow_cold
xy2p_top_p y2_top_p    y1_top_p    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy2n_top_p y2_top_p    y1_top_p    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
xy3p_top_p hold_top_p  y2_top_p    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy3n_top_p hold_top_p  y2_top_p    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer

* top plate switch N
xs_top_n   ref         g_top_n     tn          vss     sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=2.55p ps=16u pd=16u       $ switch
xc_top_n   t_top_n     b_top_n     cap_cmim w=9u l=9u                                                                        $ 123 fF, four times the gate node
xh_top_n   t_top_n     g_top_n     vdda        t_top_n sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ recharge to VDDA
xk_top_n   g_top_n     kg_top_n    t_top_n     t_top_n sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ boost onto the gate
xu_top_n   kg_top_n    on_top_n    vdda        vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ boost off
xn_top_n   kg_top_n    on_top_n    b_top_n     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ boost gate to the bottom plate
xi_top_n   b_top_n     g_top_n     ref         vss     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ bottom to the passed level
xl_top_n   b_top_n     p1b         vss         vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bottom to vss
xw_top_n   b_top_n     hold_top_n  vss         vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ holds the bottom while the gate charges
xp_top_n   g_top_n     vdda        m_top_n     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ limits Vds of the pull-down
xd_top_n   m_top_n     p1b         b_top_n     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ gate to the bottom plate
xvp_top_n  on_top_n    p1b         vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ on phase
xvn_top_n  on_top_n    p1b         vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ on phase
xy1p_top_n y1_top_n    on_top_n    vdda        vdda    sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xy1n_top_n y1_top_n    on_top_n    vss         vss     sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xcy_top_n  y1_top_n    vss         cap_cmim w=2.5u l=2.5u                                                                    $ 10 fF, hold about 0.12 ns at slow_cold
xy2p_top_n y2_top_n    y1_top_n    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy2n_top_n y2_top_n    y1_top_n    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
xy3p_top_n hold_top_n  y2_top_n    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy3n_top_n hold_top_n  y2_top_n    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer

* top plate short
xs_short   tp          g_short     tn          vss     sg13_lv_nmos w=10u l=0.13u ng=2 as=2.55p ad=2.55p ps=16u pd=16u       $ switch
xc_short   t_short     b_short     cap_cmim w=9u l=9u                                                                        $ 123 fF, four times the gate node
xh_short   t_short     g_short     vdda        t_short sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ recharge to VDDA
xk_short   g_short     kg_short    t_short     t_short sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ boost onto the gate
xu_short   kg_short    on_short    vdda        vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ boost off
xn_short   kg_short    on_short    b_short     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ boost gate to the bottom plate
xi_short   b_short     g_short     tp          vss     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ bottom to the passed level
xl_short   b_short     p2b         vss         vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bottom to vss
xw_short   b_short     hold_short  vss         vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ holds the bottom while the gate charges
xp_short   g_short     vdda        m_short     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ limits Vds of the pull-down
xd_short   m_short     p2b         b_short     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ gate to the bottom plate
xvp_short  on_short    p2b         vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ on phase
xvn_short  on_short    p2b         vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ on phase
xy1p_short y1_short    on_short    vdda        vdda    sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xy1n_short y1_short    on_short    vss         vss     sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xcy_short  y1_short    vss         cap_cmim w=2.5u l=2.5u                                                                    $ 10 fF, hold about 0.12 ns at slow_cold
xy2p_short y2_short    y1_short    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy2n_short y2_short    y1_short    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
xy3p_short hold_short  y2_short    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy3n_short hold_short  y2_short    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer

* output short
xs_reset   op          g_reset     on          vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ switch
xc_reset   t_reset     b_reset     cap_cmim w=9u l=9u                                                                        $ 123 fF, four times the gate node
xh_reset   t_reset     g_reset     vdda        t_reset sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ recharge to VDDA
xk_reset   g_reset     kg_reset    t_reset     t_reset sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ boost onto the gate
xu_reset   kg_reset    on_reset    vdda        vdda    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ boost off
xn_reset   kg_reset    on_reset    b_reset     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ boost gate to the bottom plate
xi_reset   b_reset     g_reset     op          vss     sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ bottom to the passed level
xl_reset   b_reset     rstib       vss         vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ bottom to vss
xw_reset   b_reset     hold_reset  vss         vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    $ holds the bottom while the gate charges
xp_reset   g_reset     vdda        m_reset     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ limits Vds of the pull-down
xd_reset   m_reset     rstib       b_reset     vss     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ gate to the bottom plate
xvp_reset  on_reset    rstib       vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ on phase
xvn_reset  on_reset    rstib       vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ on phase
xy1p_reset y1_reset    on_reset    vdda        vdda    sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xy1n_reset y1_reset    on_reset    vss         vss     sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slow stage of the hold delay
xcy_reset  y1_reset    vss         cap_cmim w=2.5u l=2.5u                                                                    $ 10 fF, hold about 0.12 ns at slow_cold
xy2p_reset y2_reset    y1_reset    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy2n_reset y2_reset    y1_reset    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
xy3p_reset hold_reset  y2_reset    vdda        vdda    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ buffer
xy3n_reset hold_reset  y2_reset    vss         vss     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer


* input reset
xri_p    ip    rsti  vcmi  vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ CF reset
xri_n    in    rsti  vcmi  vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ CF reset

* feedback capacitors
xcf_p    ip    op    cap_cmim w=54.13u l=54.13u                                                          $ 220 Cu, 0.57 V full scale at ff, 1.08 V
xcf_n    in    on    cap_cmim w=54.13u l=54.13u                                                          $ 220 Cu, 0.57 V full scale at ff, 1.08 V

* bit 0
xup0_0   tp    bp0   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun0_0   tn    bn0   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xcm_p0   bp0   cm0   vcmi  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ 1 x 0.5u per unit
xcm_n0   bn0   cm0   vcmi  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ 0.5 um per unit of the bit, as array P
xa_p0    bp0   a0    ip    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ 0.5 um per unit of the bit, as array P
xa_n0    bn0   a0    in    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ 0.5 um per unit of the bit, as array P
xb_p0    bp0   b0    in    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ 0.5 um per unit of the bit, as array P
xb_n0    bn0   b0    ip    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ 0.5 um per unit of the bit, as array P

* bit 1
xup1_0   tp    bp1   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup1_1   tp    bp1   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun1_0   tn    bn1   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun1_1   tn    bn1   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xcm_p1   bp1   cm1   vcmi  vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 2 x 0.5u per unit
xcm_n1   bn1   cm1   vcmi  vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ 0.5 um per unit of the bit, as array P
xa_p1    bp1   a1    ip    vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ 0.5 um per unit of the bit, as array P
xa_n1    bn1   a1    in    vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ 0.5 um per unit of the bit, as array P
xb_p1    bp1   b1    in    vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ 0.5 um per unit of the bit, as array P
xb_n1    bn1   b1    ip    vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ 0.5 um per unit of the bit, as array P

* bit 2
xup2_0   tp    bp2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup2_1   tp    bp2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup2_2   tp    bp2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup2_3   tp    bp2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun2_0   tn    bn2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun2_1   tn    bn2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun2_2   tn    bn2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun2_3   tn    bn2   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xcm_p2   bp2   cm2   vcmi  vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 4 x 0.5u per unit
xcm_n2   bn2   cm2   vcmi  vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ 0.5 um per unit of the bit, as array P
xa_p2    bp2   a2    ip    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ 0.5 um per unit of the bit, as array P
xa_n2    bn2   a2    in    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ 0.5 um per unit of the bit, as array P
xb_p2    bp2   b2    in    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ 0.5 um per unit of the bit, as array P
xb_n2    bn2   b2    ip    vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    $ 0.5 um per unit of the bit, as array P

* bit 3
xup3_0   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_1   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_2   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_3   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_4   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_5   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_6   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup3_7   tp    bp3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_0   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_1   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_2   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_3   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_4   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_5   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_6   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun3_7   tn    bn3   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xcm_p3   bp3   cm3   vcmi  vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u          $ 8 x 0.5u per unit
xcm_n3   bn3   cm3   vcmi  vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u                    $ 0.5 um per unit of the bit, as array P
xa_p3    bp3   a3    ip    vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u                    $ 0.5 um per unit of the bit, as array P
xa_n3    bn3   a3    in    vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u                    $ 0.5 um per unit of the bit, as array P
xb_p3    bp3   b3    in    vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u                    $ 0.5 um per unit of the bit, as array P
xb_n3    bn3   b3    ip    vss   sg13_lv_nmos w=4u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.02u pd=7.02u                    $ 0.5 um per unit of the bit, as array P

* bit 4
xup4_0   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_1   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_2   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_3   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_4   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_5   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_6   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_7   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_8   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_9   tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_10  tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_11  tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_12  tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_13  tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_14  tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup4_15  tp    bp4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_0   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_1   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_2   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_3   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_4   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_5   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_6   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_7   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_8   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_9   tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_10  tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_11  tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_12  tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_13  tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_14  tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun4_15  tn    bn4   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xcm_p4   bp4   cm4   vcmi  vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u            $ 16 x 0.5u per unit
xcm_n4   bn4   cm4   vcmi  vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u                      $ 0.5 um per unit of the bit, as array P
xa_p4    bp4   a4    ip    vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u                      $ 0.5 um per unit of the bit, as array P
xa_n4    bn4   a4    in    vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u                      $ 0.5 um per unit of the bit, as array P
xb_p4    bp4   b4    in    vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u                      $ 0.5 um per unit of the bit, as array P
xb_n4    bn4   b4    ip    vss   sg13_lv_nmos w=8u l=0.13u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u                      $ 0.5 um per unit of the bit, as array P

* bit 5
xup5_0   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_1   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_2   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_3   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_4   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_5   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_6   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_7   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_8   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_9   tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_10  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_11  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_12  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_13  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_14  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_15  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_16  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_17  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_18  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_19  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_20  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_21  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_22  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_23  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_24  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_25  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_26  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_27  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_28  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_29  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_30  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xup5_31  tp    bp5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_0   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_1   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_2   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_3   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_4   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_5   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_6   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_7   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_8   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_9   tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_10  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_11  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_12  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_13  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_14  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_15  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_16  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_17  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_18  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_19  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_20  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_21  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_22  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_23  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_24  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_25  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_26  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_27  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_28  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_29  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_30  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xun5_31  tn    bn5   cap_cmim w=3.6u l=3.6u                                                                            $ unit Cu, 3.6 um square
xcm_p5   bp5   cm5   vcmi  vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.1u pd=21.1u         $ 32 x 0.5u per unit
xcm_n5   bn5   cm5   vcmi  vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.1u pd=21.1u                   $ 0.5 um per unit of the bit, as array P
xa_p5    bp5   a5    ip    vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.1u pd=21.1u                   $ 0.5 um per unit of the bit, as array P
xa_n5    bn5   a5    in    vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.1u pd=21.1u                   $ 0.5 um per unit of the bit, as array P
xb_p5    bp5   b5    in    vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.1u pd=21.1u                   $ 0.5 um per unit of the bit, as array P
xb_n5    bn5   b5    ip    vss   sg13_lv_nmos w=16u l=0.13u ng=8 as=3.06p ad=3.06p ps=21.1u pd=21.1u                   $ 0.5 um per unit of the bit, as array P

* dummy units: the ring on vss, and each array's inner dummy shorted to its top plate
xdum_0   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_1   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_2   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_3   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_4   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_5   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_6   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_7   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_8   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_9   vss   vss   cap_cmim w=3.6u l=3.6u
xdum_10  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_11  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_12  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_13  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_14  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_15  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_16  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_17  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_18  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_19  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_20  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_21  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_22  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_23  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_24  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_25  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_26  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_27  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_28  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_29  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_30  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_31  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_32  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_33  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_34  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_35  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_36  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_37  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_38  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_39  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_40  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_41  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_42  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_43  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_44  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_45  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_46  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_47  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_48  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_49  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_50  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_51  vss   vss   cap_cmim w=3.6u l=3.6u
xdum_p   tp    tp    cap_cmim w=3.6u l=3.6u
xdum_n   tn    tn    cap_cmim w=3.6u l=3.6u

.ends caparray
