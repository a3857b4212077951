bias start-up after a supply ramp and after enable
* ============================================================================
* bias_start.sp    bias start-up time after ramp and enable
* ============================================================================

.include cells/bias.spice

.option method=gear reltol=1e-4

* supply ramp with enable high
vramp    vdda_ramp  0          pwl(0 0 1u {vdd})
venramp  en_ramp    0          pwl(0 0 1u {vdd})
xramp    en_ramp vcmi_ramp vocm_ramp vclamp_ramp ib_ramp o2_ramp o3_ramp o4_ramp o5_ramp o6_ramp vdda_ramp 0 bias
vsense_ramp ib_ramp diode_ramp 0
xdiode_ramp diode_ramp diode_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2_ramp o2_ramp o2_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3_ramp o3_ramp o3_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4_ramp o4_ramp o4_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5_ramp o5_ramp o5_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6_ramp o6_ramp o6_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* enable step at 0.2 us with the supply on
vdda     vdda_step  0          {vdd}
venstep  en_step    0          pwl(0 0 0.2u 0 0.201u {vdd})
xstep    en_step vcmi_step vocm_step vclamp_step ib_step o2_step o3_step o4_step o5_step o6_step vdda_step 0 bias
vsense_step ib_step diode_step 0
xdiode_step diode_step diode_step 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2_step o2_step o2_step 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3_step o3_step o3_step 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4_step o4_step o4_step 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5_step o5_step o5_step 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6_step o6_step o6_step 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save vsense_ramp#branch vsense_step#branch
tran 1n 3u

* final values and 1 % bands
meas tran i_ramp_final avg vsense_ramp#branch from=2.7u to=3u
meas tran i_step_final avg vsense_step#branch from=2.7u to=3u
let ramp_low  = 0.99*i_ramp_final
let ramp_high = 1.01*i_ramp_final
let step_low  = 0.99*i_step_final
let step_high = 1.01*i_step_final

* last exit from the band; a band edge never crossed leaves -1
let t_ramp_low = -1
let t_ramp_high = -1
let t_step_low = -1
let t_step_high = -1
meas tran t_ramp_low  when vsense_ramp#branch=ramp_low  cross=last
meas tran t_ramp_high when vsense_ramp#branch=ramp_high cross=last
meas tran t_step_low  when vsense_step#branch=step_low  cross=last
meas tran t_step_high when vsense_step#branch=step_high cross=last

* the current starts at zero, so the low edge must be crossed
if (t_ramp_low > 0) & (t_step_low > 0) & (i_ramp_final > 1e-6) & (i_step_final > 1e-6)
  let t_ramp = t_ramp_low
  if t_ramp_high > t_ramp
    let t_ramp = t_ramp_high
  end
  let t_en = t_step_low
  if t_step_high > t_en
    let t_en = t_step_high
  end
  let t_en = t_en - 0.2u
  let t_start = t_ramp
  if t_en > t_start
    let t_start = t_en
  end
  let t_ramp_ns  = t_ramp*1e9
  let t_en_ns    = t_en*1e9
  let t_start_ns = t_start*1e9
  let ib_ua      = i_step_final*1e6
  echo "ib_ua = $&ib_ua"
  echo "t_ramp_ns = $&t_ramp_ns"
  echo "t_en_ns = $&t_en_ns"
  echo "t_start_ns = $&t_start_ns"
else
  echo "bias_start: measurement failed"
end
rusage cputime
.endc
.end
