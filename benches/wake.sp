wake bench: frame begun 2 us after enable, pad at VDDA
* ============================================================================
* wake.sp    gain of the first frame after enable
* ============================================================================
.include benches/harness.sp
.include benches/stim/wake.sp

* The woken frame is held to 1 % of the settled one. With the extracted core
* reltol 2e-3 read 1.01 % at typ, where 5e-4 reads 0.015 % and 1e-3 reads
* 0.038 %, so this deck runs at 1e-3 and trtol 7.
.options reltol=1e-3 xtrtol=7

.tran 1n {tstop}
.save v(outp) v(outn) v(valid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(outp) v(outn) v(valid)
rusage time
.endc
.end
