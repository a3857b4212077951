wfsum bench: WF plateaus from the integrator partial sums, and the gain
* ============================================================================
* wfsum.sp    WF plateaus read as partial sums
* ============================================================================
.include benches/harness.sp
.include benches/stim/wfsum.sp
.include benches/wf_solver.sp

.tran 1n {tstop}
.save v(outp) v(outn) v(valid) v(xch.op) v(xch.on)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wfsum.dat v(outp) v(outn) v(valid) v(xch.op) v(xch.on)
rusage time
.endc
.end
