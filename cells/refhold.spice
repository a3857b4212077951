* ============================================================================
* refhold.spice    sample-and-hold of the clamp level
* ============================================================================

.subckt refhold inp out rst rstb vdda vss

* ----------------------------------------------------------------------------
* Switch, closed during the CSA reset
* ----------------------------------------------------------------------------
xsn     inp   rst   out   vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 3 kohm at slow_cold, tracks within the reset
xsp     inp   rstb  out   vdda  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cancels part of the nmos charge

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
* The divider noise that the switch samples is frozen for the frame, so the
* zero-sum weights cancel it. The capacitor is sized against the input kicks
* of driver B and the leakage over a 160 ns mode window, not for kT/C.
xch     out   vss   cap_cmim w=52u l=52u                                                          $ 4 pF, as much as the divider capacitor

.ends refhold
