inl bench: four charges and a pedestal at the WF peak, 20 ns mode
* ============================================================================
* inl.sp    linearity of the channel at the WF peak
* ============================================================================
.include benches/harness.sp
.include benches/stim/inl.sp
* With CF of 194 units the channel decks' reltol 2e-3 and trtol 12 read inl
* at slow_cold 0.07 % against 0.18 % converged (design notes 4.9).
.options reltol=1e-3 xtrtol=7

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
