inl bench: nine charges at the WF peak, 20 ns mode
* ============================================================================
* inl.sp    linearity of the channel at the WF peak
* ============================================================================
.include benches/harness.sp
.include benches/stim/inl.sp
.options reltol=2e-3 xtrtol=12

.tran 1n {tstop}
.save v(outp) v(outn) v(valid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata inl.dat v(outp) v(outn) v(valid)
rusage time
.endc
.end
