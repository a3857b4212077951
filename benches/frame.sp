frame bench: whole channel, both speed modes after a SPEED change, gain against nominal capacitor ratios
* ============================================================================
* frame.sp    whole-channel frames in both speed modes
* ============================================================================
.include benches/harness.sp
.include benches/stim/frame.sp
.options reltol=2e-3 xtrtol=12

.tran 1n {tstop}
.save v(outp) v(outn) v(valid) v(xch.op) v(xch.on) v(xch.s)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata frame.dat v(outp) v(outn) v(valid) v(xch.op) v(xch.on) v(xch.s)
rusage time
.endc
.end
