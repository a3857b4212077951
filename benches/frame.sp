frame bench: whole channel, both speed modes, gain against nominal capacitor ratios
* ============================================================================
* frame.sp    whole-channel frames in both speed modes
* ============================================================================
.include cells/bias.spice
.include cells/csa.spice
.include cells/sdrv.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/caparray.spice
.include cells/outbuf.spice
.include cells/phasegen.spice
.include cells/core.spice
.include cells/channel.spice
.include benches/harness.sp
.include benches/stim/frame.sp
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]

.options method=gear reltol=1e-4
.tran 0.2n {tstop}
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
