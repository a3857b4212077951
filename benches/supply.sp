supply bench: current over a frame and with enable low
* ============================================================================
* supply.sp    active and power-down supply current
* ============================================================================
.include benches/harness.sp
.include benches/stim/supply.sp
.options reltol=2e-3 xtrtol=12

.tran 1n {tstop}
.save i(vdda) i(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata supply.dat i(vdda) i(vddd)
rusage time
.endc
.end
