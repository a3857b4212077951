sweep_reference_sign bench: WF over a 2 ns injection sweep, 20 ns mode
* ============================================================================
* sweep_reference_sign.sp    WF injection sweep over one sampling period
* ============================================================================
.include benches/harness.sp
.include benches/stim/sweep_reference_sign.sp
.include benches/wf_solver.sp

.tran 1n {tstop}
.save v(outp) v(outn) v(valid) v(xch.op) v(xch.on)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sweep_reference_sign.dat v(outp) v(outn) v(valid) v(xch.op) v(xch.on)
rusage time
.endc
.end
