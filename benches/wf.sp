wf bench: weighting function swept over injection time, 20 ns mode, reference weights
* ============================================================================
* wf.sp    weighting function over injection time
* ============================================================================
.include benches/harness.sp
.include benches/stim/wf.sp
.include benches/wf_solver.sp

.tran 1n {tstop}
.save v(outp) v(outn) v(valid) v(xch.op) v(xch.on)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wf.dat v(outp) v(outn) v(valid) v(xch.op) v(xch.on)
rusage time
.endc
.end
