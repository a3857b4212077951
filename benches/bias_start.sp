bias start-up after supply ramps and after enable, with the channel's bias loads
* ============================================================================
* bias_start.sp    bias start-up time after ramp and enable
* ============================================================================

.include cells/bias.spice
.include cells/csa.spice
.include cells/sdrv.spice
.include cells/ota.spice
.include cells/outbuf.spice

.option method=gear reltol=1e-4

* With enable low the booster gate of the CSA's reset switch floats, and at
* slow_cold every operating-point method failed on it once the clamp switch
* was widened. It starts discharged.
.nodeset v(xstep.xcsa.gate)=0

* Every case loads the six outputs with the cells that take them in the
* channel, inputs at their rest levels, so the gate load follows those cells.
* A small probe on each output node copies the current that the cell mirrors
* from it, which settles only once the gate load has charged.
.subckt loaded en ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda vss
xbias en vcmi vocm vclamp ib_csa ib_sda ib_sdb ib_ota ib_bfp ib_bfn vdda vss bias
xcsa  pad x s en vss en vss vss en vclamp ib_csa en vdda vss csa
xsda  vclamp out ib_sda en vdda vss sdrv
xsdb  vclamp ref ib_sdb en vdda vss sdrv
xota  vcmi vcmi op on vbp vbp ib_ota en vdda vss ota
xbfp  vocm outp outp ib_bfp en vdda vss outbuf
xbfn  vocm outn outn ib_bfn en vdda vss outbuf
* The pad carries no detector here. With 20 pF from a pad at VDDA, the CSA's
* pull-down at enable disturbs its own reference node for 1.2 us at
* slow_cold; that is the CSA waking, which the wake bench judges.

* probes, lengths of the reference diodes they copy
vcsa  vdda dcsa 0
vsda  vdda dsda 0
vsdb  vdda dsdb 0
vota  vdda dota 0
vbfp  vdda dbfp 0
vbfn  vdda dbfn 0
xpcsa dcsa ib_csa vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsda dsda ib_sda vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpsdb dsdb ib_sdb vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpota dota ib_ota vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbfp dbfp ib_bfp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbfn dbfn ib_bfn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends loaded

* 1 us supply ramp, enable tied to the supply
vfast  vdda_fast 0 pwl(0 0 1u {vdd})
xfast  vdda_fast fast_csa fast_sda fast_sdb fast_ota fast_bfp fast_bfn vdda_fast 0 loaded

* 10 us supply ramp, for a start-up that leans on a fast ramp
vslow  vdda_slow 0 pwl(0 0 10u {vdd})
xslow  vdda_slow slow_csa slow_sda slow_sdb slow_ota slow_bfp slow_bfn vdda_slow 0 loaded

* enable step at 0.2 us with the supply on
vdda   vdda_step 0 {vdd}
vstep  en_step   0 pwl(0 0 0.2u 0 0.201u {vdd})
xstep  en_step step_csa step_sda step_sdb step_ota step_bfp step_bfn vdda_step 0 loaded

.control
set num_threads=1
save v.xfast.vcsa#branch v.xfast.vsda#branch v.xfast.vsdb#branch v.xfast.vota#branch
+ v.xfast.vbfp#branch v.xfast.vbfn#branch v.xslow.vcsa#branch v.xslow.vsda#branch
+ v.xslow.vsdb#branch v.xslow.vota#branch v.xslow.vbfp#branch v.xslow.vbfn#branch
+ v.xstep.vcsa#branch v.xstep.vsda#branch v.xstep.vsdb#branch v.xstep.vota#branch
+ v.xstep.vbfp#branch v.xstep.vbfn#branch
tran 5n 12u 0 5n

* An output has settled after its last timepoint outside 1 % of its final
* value (timepoints at most 5 ns apart). A case reads its slowest output from
* the end of the ramp or the enable edge, negative where the output settled
* before the ramp ended. A probe below 0.1 uA fails the bench.
let failed = 0
let t_ref = vector(3)
let t_ref[0] = 1u
let t_ref[1] = 10u
let t_ref[2] = 0.201u
let t_case = vector(3)*0
let index = 0
foreach case fast slow step
  let t_case[index] = -t_ref[index]
  foreach out csa sda sdb ota bfp bfn
    let current = v.x{$case}.v{$out}#branch
    let i_final = 0
    meas tran i_final avg current from=11.5u to=12u
    if i_final lt 0.1u
      echo "bias_start: $case $out current $&i_final A, not started"
      let failed = 1
    end
    let outside = abs(current - i_final) gt 0.01*i_final
    let t_last = vecmax(outside*time) - t_ref[index]
    if t_last gt t_case[index]
      let t_case[index] = t_last
    end
  end
  let index = index + 1
end

if failed eq 0
  let t_ramp_ns = t_case[0]*1e9
  let t_ramp_slow_ns = t_case[1]*1e9
  let t_en_ns = t_case[2]*1e9
  let t_start_ns = vecmax(t_case)*1e9
  echo "t_ramp_ns = $&t_ramp_ns"
  echo "t_ramp_slow_ns = $&t_ramp_slow_ns"
  echo "t_en_ns = $&t_en_ns"
  echo "t_start_ns = $&t_start_ns"
else
  echo "bias_start: measurement failed"
end
rusage time
.endc
.end
