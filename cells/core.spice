* ============================================================================
* core.spice    switched-capacitor integrator with its arrays
* ============================================================================
* p1, p2 and p1e, p1eb are not used here. The bootstrapped switches run from
* the complements, and the early edge reaches the arrays through cm0 to cm5.

.subckt core out ref vcmi vocm op on p1 p1b p1e p1eb p2 p2b cm0 cm1 cm2 cm3 cm4 cm5
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rsti rstib cmf1 cmf1b cmf2 cmf2b ib en vdda vss

* integrator OTA
xota   ip in op on cmc vbp ib en vdda vss ota

* common-mode feedback
xcmfb  op on vocm vbp cmc cmf1 cmf1b cmf2 cmf2b vdda vss cmfb

* arrays, feedback capacitors and switches
xarray out ref vcmi ip in op on p1b p2b cm0 cm1 cm2 cm3 cm4 cm5
+      a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 rsti rstib vdda vss caparray

.ends core
