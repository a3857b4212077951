wf_steep bench: weighting function swept over injection time, 20 ns mode, steep weights
* ============================================================================
* wf_steep.sp    weighting function of the steep weights
* ============================================================================
.include benches/harness.sp
.include benches/stim/wf_steep.sp
.include benches/wf_solver.sp

.tran 1n {tstop}
.save v(outp) v(outn) v(valid) v(xch.op) v(xch.on)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wf_steep.dat v(outp) v(outn) v(valid) v(xch.op) v(xch.on)
rusage time
.endc
.end
