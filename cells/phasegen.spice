* ============================================================================
* phasegen.spice    non-overlapping phases and switch gate drivers
* ============================================================================

.subckt phasegen clk ph win c0 c1 c2 c3 c4 c5 sgn rsc clp rsi spd p1 p1b p1e p1eb p2 p2b
+ cm0 cm1 cm2 cm3 cm4 cm5 a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rsco rscob clpo clpob rsio rsiob
+ spdo spdob cmf1 cmf1b cmf2 cmf2b vddd vss

* Gates are flat transistors to keep the frame simulation short. Every gap between
* phases is taken from the driven output through two long-channel inverters, so
* the non-overlap holds at the output pins and not only inside the generator.

* phase request: phase 1 outside the window
xp_ph       ph_bar   ph       vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_ph       ph_bar   ph       vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xp_req_a    request  win      vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xp_req_b    request  ph_bar   vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_req_a    request  win      req_mid  vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xn_req_b    req_mid  ph_bar   vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_reqb     request_bar request  vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ twice the NMOS width, balanced edges
xn_reqb     request_bar request  vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum width, gate load only

* early phase 1
xp_p1e_a    p1e_mid  request_bar vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ waits for p2 to fall
xp_p1e_b    p1e_raw  p2_late  p1e_mid  vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ twice the NMOS width, balanced edges
xn_p1e_a    p1e_raw  request_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum width, gate load only
xn_p1e_b    p1e_raw  p2_late  vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xp_p1eb     p1eb     p1e_raw  vddd    vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ latch clocks and six NAND gates
xn_p1eb     p1eb     p1e_raw  vss      vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load
xp_p1e      p1e      p1eb     vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ 50 fF
xn_p1e      p1e      p1eb     vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ driver, sized for its switch load

* phase 1, 0.5 ns behind early phase 1
xp_d1       p1_delay1 p1e      vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ long channel, 0.25 ns each
xn_d1       p1_delay1 p1e      vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element
xp_d2       p1_delay2 p1_delay1 vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ long channel, delay element
xn_d2       p1_delay2 p1_delay1 vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ long channel, delay element
xp_p1b      p1b      p1_delay2 vddd    vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 100 fF
xn_p1b      p1b      p1_delay2 vss      vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ driver, sized for its switch load
xp_p1       p1       p1b      vddd    vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 100 fF
xn_p1       p1       p1b      vss      vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ driver, sized for its switch load

* phase 2 after phase 1 has fallen
xp_d3       p1_delay3 p1       vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ long channel, delay element
xn_d3       p1_delay3 p1       vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element
xp_d4       p1_late  p1_delay3 vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ long channel, delay element
xn_d4       p1_late  p1_delay3 vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element
xp_p2_a     p2_mid   request  vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_p2_b     p2_raw   p1_late  p2_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ twice the NMOS width, balanced edges
xn_p2_a     p2_raw   request  vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_p2_b     p2_raw   p1_late  vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xp_p2b      p2b      p2_raw   vddd    vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 100 fF and sign gates
xn_p2b      p2b      p2_raw   vss      vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ driver, sized for its switch load
xp_p2       p2       p2b      vddd    vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 100 fF
xn_p2       p2       p2b      vss      vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ driver, sized for its switch load
xp_d5       p2_delay1 p2       vddd    vddd sg13_lv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ longer, covers the sign gates
xn_d5       p2_delay1 p2       vss      vss   sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element
xp_d6       p2_late  p2_delay1 vddd    vddd sg13_lv_pmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ long channel, delay element
xn_d6       p2_late  p2_delay1 vss      vss   sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element

* code latches, held through phase 2
xn_l0_in    l0_m     p1e      c0       vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_l0_in    l0_m     p1eb     c0       vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_l0q      code0_bar l0_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l0q      code0_bar l0_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_l0r      code0    code0_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l0r      code0    code0_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xn_l0_hold  l0_m     p1eb     code0    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_l0_hold  l0_m     p1e      code0    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l1_in    l1_m     p1e      c1       vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_l1_in    l1_m     p1eb     c1       vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_l1q      code1_bar l1_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l1q      code1_bar l1_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_l1r      code1    code1_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l1r      code1    code1_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xn_l1_hold  l1_m     p1eb     code1    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_l1_hold  l1_m     p1e      code1    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l2_in    l2_m     p1e      c2       vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_l2_in    l2_m     p1eb     c2       vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_l2q      code2_bar l2_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l2q      code2_bar l2_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_l2r      code2    code2_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l2r      code2    code2_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xn_l2_hold  l2_m     p1eb     code2    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_l2_hold  l2_m     p1e      code2    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l3_in    l3_m     p1e      c3       vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_l3_in    l3_m     p1eb     c3       vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_l3q      code3_bar l3_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l3q      code3_bar l3_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_l3r      code3    code3_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l3r      code3    code3_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xn_l3_hold  l3_m     p1eb     code3    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_l3_hold  l3_m     p1e      code3    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l4_in    l4_m     p1e      c4       vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_l4_in    l4_m     p1eb     c4       vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_l4q      code4_bar l4_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l4q      code4_bar l4_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_l4r      code4    code4_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l4r      code4    code4_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xn_l4_hold  l4_m     p1eb     code4    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_l4_hold  l4_m     p1e      code4    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l5_in    l5_m     p1e      c5       vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_l5_in    l5_m     p1eb     c5       vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_l5q      code5_bar l5_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l5q      code5_bar l5_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_l5r      code5    code5_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_l5r      code5    code5_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xn_l5_hold  l5_m     p1eb     code5    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_l5_hold  l5_m     p1e      code5    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xn_ls_in    ls_m     p1e      sgn      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ input gate
xp_ls_in    ls_m     p1eb     sgn      vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges
xp_lsq      sign_bar ls_m     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_lsq      sign_bar ls_m     vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xp_lsr      sign     sign_bar vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_lsr      sign     sign_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_ls_hold  ls_m     p1eb     sign     vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ hold gate
xp_ls_hold  ls_m     p1e      sign     vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ twice the NMOS width, balanced edges

* sign selection
xp_pa_a     a_bar    p2       vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ twice the NMOS width, balanced edges
xp_pa_b     a_bar    sign_bar vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ twice the NMOS width, balanced edges
xn_pa_a     a_bar    p2       pa_mid   vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load
xn_pa_b     pa_mid   sign_bar vss      vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load
xp_pb_a     b_bar    p2       vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ twice the NMOS width, balanced edges
xp_pb_b     b_bar    sign     vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ twice the NMOS width, balanced edges
xn_pb_a     b_bar    p2       pb_mid   vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load
xn_pb_b     pb_mid   sign     vss      vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load

* bottom-plate drivers, gate load 2^k x 5 fF plus 10 fF
xp_cm0_a    cm0      p1eb     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 15 fF
xp_cm0_b    cm0      code0    vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_cm0_a    cm0      p1eb     cm0_mid  vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xn_cm0_b    cm0_mid  code0    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_a0_a     a0_mid   a_bar    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_a0_b     a0       code0_bar a0_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_a0_a     a0       a_bar    vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_a0_b     a0       code0_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_b0_a     b0_mid   b_bar    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_b0_b     b0       code0_bar b0_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_b0_a     b0       b_bar    vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_b0_b     b0       code0_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_cm1_a    cm1      p1eb     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 20 fF
xp_cm1_b    cm1      code1    vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_cm1_a    cm1      p1eb     cm1_mid  vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xn_cm1_b    cm1_mid  code1    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_a1_a     a1_mid   a_bar    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_a1_b     a1       code1_bar a1_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_a1_a     a1       a_bar    vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_a1_b     a1       code1_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_b1_a     b1_mid   b_bar    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_b1_b     b1       code1_bar b1_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_b1_a     b1       b_bar    vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_b1_b     b1       code1_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_cm2_a    cm2      p1eb     vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 30 fF
xp_cm2_b    cm2      code2    vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_cm2_a    cm2      p1eb     cm2_mid  vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xn_cm2_b    cm2_mid  code2    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_a2_a     a2_mid   a_bar    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_a2_b     a2       code2_bar a2_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_a2_a     a2       a_bar    vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_a2_b     a2       code2_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_b2_a     b2_mid   b_bar    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_b2_b     b2       code2_bar b2_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_b2_a     b2       b_bar    vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_b2_b     b2       code2_bar vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_cm3_a    cm3      p1eb     vddd    vddd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u   $ 50 fF
xp_cm3_b    cm3      code3    vddd    vddd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u      $ twice the NMOS width, balanced edges
xn_cm3_a    cm3      p1eb     cm3_mid  vss   sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u    $ driver, sized for its switch load
xn_cm3_b    cm3_mid  code3    vss      vss   sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u    $ driver, sized for its switch load
xp_a3_a     a3_mid   a_bar    vddd    vddd sg13_lv_pmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u      $ twice the NMOS width, balanced edges
xp_a3_b     a3       code3_bar a3_mid   vddd sg13_lv_pmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u    $ twice the NMOS width, balanced edges
xn_a3_a     a3       a_bar    vss      vss   sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u   $ driver, sized for its switch load
xn_a3_b     a3       code3_bar vss      vss   sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u  $ driver, sized for its switch load
xp_b3_a     b3_mid   b_bar    vddd    vddd sg13_lv_pmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u      $ twice the NMOS width, balanced edges
xp_b3_b     b3       code3_bar b3_mid   vddd sg13_lv_pmos w=3.4u l=0.13u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u    $ twice the NMOS width, balanced edges
xn_b3_a     b3       b_bar    vss      vss   sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u   $ driver, sized for its switch load
xn_b3_b     b3       code3_bar vss      vss   sg13_lv_nmos w=0.85u l=0.13u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u  $ driver, sized for its switch load
xp_cm4_a    cm4      p1eb     vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u       $ 90 fF
xp_cm4_b    cm4      code4    vddd    vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u          $ twice the NMOS width, balanced edges
xn_cm4_a    cm4      p1eb     cm4_mid  vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load
xn_cm4_b    cm4_mid  code4    vss      vss   sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ driver, sized for its switch load
xp_a4_a     a4_mid   a_bar    vddd    vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u        $ twice the NMOS width, balanced edges
xp_a4_b     a4       code4_bar a4_mid   vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ twice the NMOS width, balanced edges
xn_a4_a     a4       a_bar    vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ driver, sized for its switch load
xn_a4_b     a4       code4_bar vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ driver, sized for its switch load
xp_b4_a     b4_mid   b_bar    vddd    vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u        $ twice the NMOS width, balanced edges
xp_b4_b     b4       code4_bar b4_mid   vddd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u      $ twice the NMOS width, balanced edges
xn_b4_a     b4       b_bar    vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ driver, sized for its switch load
xn_b4_b     b4       code4_bar vss      vss   sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ driver, sized for its switch load
xp_cm5_a    cm5      p1eb     vddd    vddd sg13_lv_pmos w=5.7u l=0.13u ng=1 as=1.938p ad=1.938p ps=12.08u pd=12.08u $ 170 fF
xp_cm5_b    cm5      code5    vddd    vddd sg13_lv_pmos w=5.7u l=0.13u ng=1 as=1.938p ad=1.938p ps=12.08u pd=12.08u    $ twice the NMOS width, balanced edges
xn_cm5_a    cm5      p1eb     cm5_mid  vss   sg13_lv_nmos w=5.7u l=0.13u ng=1 as=1.938p ad=1.938p ps=12.08u pd=12.08u  $ driver, sized for its switch load
xn_cm5_b    cm5_mid  code5    vss      vss   sg13_lv_nmos w=5.7u l=0.13u ng=1 as=1.938p ad=1.938p ps=12.08u pd=12.08u  $ driver, sized for its switch load
xp_a5_a     a5_mid   a_bar    vddd    vddd sg13_lv_pmos w=11.4u l=0.13u ng=2 as=3.876p ad=1.938p ps=24.16u pd=12.08u   $ twice the NMOS width, balanced edges
xp_a5_b     a5       code5_bar a5_mid   vddd sg13_lv_pmos w=11.4u l=0.13u ng=2 as=3.876p ad=1.938p ps=24.16u pd=12.08u  $ twice the NMOS width, balanced edges
xn_a5_a     a5       a_bar    vss      vss   sg13_lv_nmos w=2.85u l=0.13u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u   $ driver, sized for its switch load
xn_a5_b     a5       code5_bar vss      vss   sg13_lv_nmos w=2.85u l=0.13u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u  $ driver, sized for its switch load
xp_b5_a     b5_mid   b_bar    vddd    vddd sg13_lv_pmos w=11.4u l=0.13u ng=2 as=3.876p ad=1.938p ps=24.16u pd=12.08u   $ twice the NMOS width, balanced edges
xp_b5_b     b5       code5_bar b5_mid   vddd sg13_lv_pmos w=11.4u l=0.13u ng=2 as=3.876p ad=1.938p ps=24.16u pd=12.08u  $ twice the NMOS width, balanced edges
xn_b5_a     b5       b_bar    vss      vss   sg13_lv_nmos w=2.85u l=0.13u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u   $ driver, sized for its switch load
xn_b5_b     b5       code5_bar vss      vss   sg13_lv_nmos w=2.85u l=0.13u ng=1 as=0.969p ad=0.969p ps=6.38u pd=6.38u  $ driver, sized for its switch load

* free-running CMFB phases
xp_clk      clk_bar  clk      vddd    vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ twice the NMOS width, balanced edges
xn_clk      clk_bar  clk      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xp_f1_a     f1_mid   clk_bar  vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_f1_b     cmf1_raw cmf2_late f1_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_f1_a     cmf1_raw clk_bar  vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_f1_b     cmf1_raw cmf2_late vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_f1b      cmf1b    cmf1_raw vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_f1b      cmf1b    cmf1_raw vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_f1       cmf1     cmf1b    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_f1       cmf1     cmf1b    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_d7       cmf1_delay cmf1     vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ long channel, delay element
xn_d7       cmf1_delay cmf1     vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ long channel, delay element
xp_d8       cmf1_late cmf1_delay vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element
xn_d8       cmf1_late cmf1_delay vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ long channel, delay element
xp_f2_a     f2_mid   clk      vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ twice the NMOS width, balanced edges
xp_f2_b     cmf2_raw cmf1_late f2_mid   vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ twice the NMOS width, balanced edges
xn_f2_a     cmf2_raw clk      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum width, gate load only
xn_f2_b     cmf2_raw cmf1_late vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum width, gate load only
xp_f2b      cmf2b    cmf2_raw vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_f2b      cmf2b    cmf2_raw vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_f2       cmf2     cmf2b    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_f2       cmf2     cmf2b    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_d9       cmf2_delay cmf2     vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ long channel, delay element
xn_d9       cmf2_delay cmf2     vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ long channel, delay element
xp_d10      cmf2_late cmf2_delay vddd    vddd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ long channel, delay element
xn_d10      cmf2_late cmf2_delay vss      vss   sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ long channel, delay element

* frame controls
xp_rscob    rscob    rsc      vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_rscob    rscob    rsc      vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_rsco     rsco     rscob    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_rsco     rsco     rscob    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_clpob    clpob    clp      vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_clpob    clpob    clp      vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_clpo     clpo     clpob    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_clpo     clpo     clpob    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_rsiob    rsiob    rsi      vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_rsiob    rsiob    rsi      vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_rsio     rsio     rsiob    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_rsio     rsio     rsiob    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_spdob    spdob    spd      vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_spdob    spdob    spd      vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load
xp_spdo     spdo     spdob    vddd    vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 50 fF
xn_spdo     spdo     spdob    vss      vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ driver, sized for its switch load

.ends phasegen
