stress bench: terminal-pair voltages of the bootstrapped switches in a full-scale frame
* ============================================================================
* stress.sp    voltage stress of the bootstrapped switches
* ============================================================================
.include benches/harness.sp
.include benches/stim/stress.sp
.options reltol=2e-3 xtrtol=12

.tran 1n {tstop}

* terminals of every switch device, from python3 benches/stress.py --nodes
.save v(en) v(pad) v(vdda) v(xch.on) v(xch.op) v(xch.out) v(xch.p1b) v(xch.p2b)
+ v(xch.ref) v(xch.rsco) v(xch.rsiob) v(xch.x) v(xch.xcore.xarray.b_reset)
+ v(xch.xcore.xarray.b_short) v(xch.xcore.xarray.b_top_n) v(xch.xcore.xarray.b_top_p)
+ v(xch.xcore.xarray.g_reset) v(xch.xcore.xarray.g_short) v(xch.xcore.xarray.g_top_n)
+ v(xch.xcore.xarray.g_top_p) v(xch.xcore.xarray.hold_reset)
+ v(xch.xcore.xarray.hold_short) v(xch.xcore.xarray.hold_top_n)
+ v(xch.xcore.xarray.hold_top_p) v(xch.xcore.xarray.kg_reset)
+ v(xch.xcore.xarray.kg_short) v(xch.xcore.xarray.kg_top_n) v(xch.xcore.xarray.kg_top_p)
+ v(xch.xcore.xarray.m_reset) v(xch.xcore.xarray.m_short) v(xch.xcore.xarray.m_top_n)
+ v(xch.xcore.xarray.m_top_p) v(xch.xcore.xarray.on_reset) v(xch.xcore.xarray.on_short)
+ v(xch.xcore.xarray.on_top_n) v(xch.xcore.xarray.on_top_p) v(xch.xcore.xarray.t_reset)
+ v(xch.xcore.xarray.t_short) v(xch.xcore.xarray.t_top_n) v(xch.xcore.xarray.t_top_p)
+ v(xch.xcore.xarray.tn) v(xch.xcore.xarray.tp) v(xch.xcore.xarray.y1_reset)
+ v(xch.xcore.xarray.y1_short) v(xch.xcore.xarray.y1_top_n) v(xch.xcore.xarray.y1_top_p)
+ v(xch.xcore.xarray.y2_reset) v(xch.xcore.xarray.y2_short) v(xch.xcore.xarray.y2_top_n)
+ v(xch.xcore.xarray.y2_top_p) v(xch.xcsa.bbot) v(xch.xcsa.bgate) v(xch.xcsa.bhold)
+ v(xch.xcsa.boff) v(xch.xcsa.bon) v(xch.xcsa.btop) v(xch.xcsa.by1) v(xch.xcsa.by2)
+ v(xch.xcsa.gate) v(xch.xcsa.gmid) v(xch.xcsa.nmid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata stress.dat v(en) v(pad) v(vdda) v(xch.on) v(xch.op) v(xch.out) v(xch.p1b)
+ v(xch.p2b) v(xch.ref) v(xch.rsco) v(xch.rsiob) v(xch.x) v(xch.xcore.xarray.b_reset)
+ v(xch.xcore.xarray.b_short) v(xch.xcore.xarray.b_top_n) v(xch.xcore.xarray.b_top_p)
+ v(xch.xcore.xarray.g_reset) v(xch.xcore.xarray.g_short) v(xch.xcore.xarray.g_top_n)
+ v(xch.xcore.xarray.g_top_p) v(xch.xcore.xarray.hold_reset)
+ v(xch.xcore.xarray.hold_short) v(xch.xcore.xarray.hold_top_n)
+ v(xch.xcore.xarray.hold_top_p) v(xch.xcore.xarray.kg_reset)
+ v(xch.xcore.xarray.kg_short) v(xch.xcore.xarray.kg_top_n) v(xch.xcore.xarray.kg_top_p)
+ v(xch.xcore.xarray.m_reset) v(xch.xcore.xarray.m_short) v(xch.xcore.xarray.m_top_n)
+ v(xch.xcore.xarray.m_top_p) v(xch.xcore.xarray.on_reset) v(xch.xcore.xarray.on_short)
+ v(xch.xcore.xarray.on_top_n) v(xch.xcore.xarray.on_top_p) v(xch.xcore.xarray.t_reset)
+ v(xch.xcore.xarray.t_short) v(xch.xcore.xarray.t_top_n) v(xch.xcore.xarray.t_top_p)
+ v(xch.xcore.xarray.tn) v(xch.xcore.xarray.tp) v(xch.xcore.xarray.y1_reset)
+ v(xch.xcore.xarray.y1_short) v(xch.xcore.xarray.y1_top_n) v(xch.xcore.xarray.y1_top_p)
+ v(xch.xcore.xarray.y2_reset) v(xch.xcore.xarray.y2_short) v(xch.xcore.xarray.y2_top_n)
+ v(xch.xcore.xarray.y2_top_p) v(xch.xcsa.bbot) v(xch.xcsa.bgate) v(xch.xcsa.bhold)
+ v(xch.xcsa.boff) v(xch.xcsa.bon) v(xch.xcsa.btop) v(xch.xcsa.by1) v(xch.xcsa.by2)
+ v(xch.xcsa.gate) v(xch.xcsa.gmid) v(xch.xcsa.nmid)
rusage time
.endc
.end
