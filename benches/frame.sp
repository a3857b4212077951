frame bench: whole channel, both speed modes, gain against nominal capacitor ratios
* ============================================================================
* frame.sp    whole-channel frames in both speed modes
* ============================================================================
.include benches/harness.sp
.include benches/stim/frame.sp

.tran 1n {tstop}
.save v(outp) v(outn) v(valid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata frame.dat v(outp) v(outn) v(valid)
rusage cputime
.endc
.end
