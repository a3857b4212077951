* ============================================================================
* bias.spice    reference currents and common-mode voltages
* ============================================================================

.subckt bias en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda vss

* Switch table (enable switches only, no signal passes)
*   switch   passes        typ    slow_cold  fast_hot   Ron*C at slow_cold
*   xmrail   VDDA to rail  1.20   1.08       1.32       not a sampling switch, 10 mV drop
*   xmdiv    VDDA to top   1.20   1.08       1.32       not a sampling switch, 0.5 % of string
*   xmdivc   VDDA to topc  1.20   1.08       1.32       not a sampling switch, 0.5 % of string
*
* Outputs: 10 uA at typ, 7.8 uA slow_cold, 13.4 uA fast_hot (constant gm, tracks 1/R)
* vcmi = VDDA/4, vclamp = 7 VDDA/16, vocm = VDDA/2

* enable
xmenp    enb      en       vdda     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ min length, off when enabled
xmenn    enb      en       vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ min length, off in power-down

* switched rail
xmrail   rail     enb      vdda     vdda  sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u         $ cuts every PMOS branch, 10 mV at 90 uA

* beta multiplier
* The core is cascoded and xmn1 runs near the drain voltage of xmn2. With
* xmn1 drain at gate_p, its barrier lowering made the current follow VDDA by
* 5 % per 100 mV, which widened the corner spread of every block.
xmp1     mirror_1 gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcp1     gate_p   cascode  mirror_1 vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode, as the outputs
xmp2     mirror_2 gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcp2     gate_n   cascode  mirror_2 vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode, as the outputs
xcn1     gate_p   ncas     drain_k  vss   sg13_lv_nmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u        $ cascode, drain of xmn1 off the supply
xmn1     drain_k  gate_n   source   vss   sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u          $ K = 4, weak inversion
xmn2     gate_n   gate_n   vss      vss   sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ reference diode
xrbeta   source   vss      vss            rppd w=0.5u l=16.05u b=0                                                     $ n Ut ln(4) / R = 10 uA

* nmos cascode gate
xmnp     ncas     gate_p   rail     vdda  sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ 5 uA
xmnd     ncas     ncas     ncas_low vss   sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ density of xcn1
xmnl     ncas_low ncas_low vss      vss   sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ 1/4 density of xmn2, xmn1 drain 70 mV below gate_n

* start-up
xmpull   kick     vss      rail     vdda  sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ weak pull-up, below 1 uA
xmsense  kick     gate_n   vss      vss   sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ holds kick low once running
xmkick   gate_p   kick     gate_n   vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ injects start current

* power-down clamps
xmoffp   gate_p   en       rail     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ mirrors off
xmoffc   cascode  en       rail     vdda  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ cascodes off
xmoffn   gate_n   enb      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ sinks off
xmoffk   kick     enb      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ start-up off
xmoffnc  ncas     enb      vss      vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ nmos cascode off

* cascode bias
xmcb     cascode  cascode  rail     vdda  sg13_lv_pmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u           $ Vsg of mirror plus 0.15 V
xmcn     cascode  gate_n   vss      vss   sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ 5 uA

* outputs
xmcsa    mid_csa  gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xccsa    ib_csa   cascode  mid_csa  vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode
xmsda    mid_sda  gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcsda    ib_sda   cascode  mid_sda  vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode
xmsdb    mid_sdb  gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcsdb    ib_sdb   cascode  mid_sdb  vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode
xmota    mid_ota  gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcota    ib_ota   cascode  mid_ota  vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode
xmbfp    mid_bfp  gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcbfp    ib_bfp   cascode  mid_bfp  vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode
xmbfn    mid_bfn  gate_p   rail     vdda  sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u           $ mirror unit
xcbfn    ib_bfn   cascode  mid_bfn  vdda  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u         $ cascode

* reference divider
xmdiv    top      enb      vdda     vdda  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ Ron 0.5 % of string
xrdiv1   top      d1       vss            rppd w=0.5u l=17u b=0                                                       $ 1/8 of string, 20 uA
xrdiv2   d1       d2       vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string
xrdiv3   d2       d3       vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string
xrdiv4   d3       vocm     vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string
xrdiv5   vocm     d5       vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string
xrdiv6   d5       vcmi     vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string
xrdiv7   vcmi     d4       vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string
xrdiv8   d4       vss      vss            rppd w=0.5u l=17u b=0                                                        $ 1/8 of string

* clamp level divider
* vclamp has a string of its own: the array bottom plates kick vcmi by tens
* of mV, and a shared string carried that into ref during the window.
* The tap sits at 7 VDDA/16, because s falls by up to 0.28 V at full scale and
* driver A loses gain below 0.2 V. 3 VDDA/8 cost 0.4 % of INL at 1.08 V.
xmdivc   topc     enb      vdda     vdda  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ Ron 0.5 % of string
xrdivc1  topc     c1       vss            rppd w=0.5u l=25u b=0                                                       $ 1/8 of string, 12 uA
xrdivc2  c1       c2       vss            rppd w=0.5u l=25u b=0                                                        $ 1/8 of string
xrdivc3  c2       c3       vss            rppd w=0.5u l=25u b=0                                                        $ 1/8 of string
xrdivc4  c3       c4       vss            rppd w=0.5u l=25u b=0                                                        $ 1/8 of string
xrdivc5  c4       vclamp   vss            rppd w=0.5u l=12.5u b=0                                                      $ 1/16 of string
xrdivc5b vclamp   c5       vss            rppd w=0.5u l=12.5u b=0                                                      $ 1/16 of string
xrdivc6  c5       c6       vss            rppd w=0.5u l=25u b=0                                                        $ 1/8 of string
xrdivc7  c6       c7       vss            rppd w=0.5u l=25u b=0                                                        $ 1/8 of string
xrdivc8  c7       vss      vss            rppd w=0.5u l=25u b=0                                                        $ 1/8 of string

* decoupling
xcvcmi   vcmi     vss                     cap_cmim w=63u l=63u                                                        $ 6 pF, bottom-plate kicks
xcvocm   vocm     vss                     cap_cmim w=36u l=36u                                                        $ 2 pF
xcvclamp vclamp   vss                     cap_cmim w=52u l=52u                                                        $ 4 pF, gate kicks of driver B

.ends bias
