# rimstone-shaper

rimstone-shaper is the charge readout channel of one pad of a pixelated silicon
sensor, built at transistor level on IHP SG13G2 (sg13_lv devices, cap_cmim and
rppd). A charge-sensitive amplifier (CSA) integrates the charge of a 20 pF pad
on a 1.6 pF feedback capacitor. A fully differential switched-capacitor
integrator then adds 16 weighted samples of the CSA output, so the channel is a
discrete-time FIR shaper whose weighting function (WF) is set by 16
programmable 6-bit codes with signs. The weights are loaded serially, and a
sequencer written in SystemVerilog runs each frame. Two buffers hold the result
on the 1 pF sampling capacitors of a later ADC. The channel runs from 1.08 V to
1.32 V and from -20 C to 85 C, in a 20 ns or a 160 ns sampling mode, and is
power-pulsed through its EN pin.

## Block diagram

```
 pad 20 pF --+-- csa -- x --||Cc-- s -- sdrv A -- out --+                +-- outbuf P -- OUTP --| 1 pF
 100 pA      |   Cf 1.6 pF         |clamp               +-- caparray ---+ ota + cmfb
 charge in   |      VCLAMP -- refhold -- sdrv B -- ref --+    P and N    +-- outbuf N -- OUTN --| 1 pF
             bias (beta multiplier, start-up, EN) -- 10 uA currents, VCMI, VOCM, VCLAMP
 CLK, SPEED, START, sck/sdi/sload -- sequencer (SystemVerilog, d_cosim) -- phasegen -- switch gates
```

The CSA holds every bias gate on a capacitor through the window, so bias
noise is frozen within a frame and cancelled by the zero-sum weights. refhold
holds the clamp level in the same way for driver B.

## Pins

The pins of the `channel` subcircuit are listed below.

| Pin | Direction | Function |
|---|---|---|
| pad | in | detector pad, positive charge (holes) |
| clk | in | 100 MHz clock |
| rstn | in | asynchronous active-low reset of the sequencer |
| speed | in | 0 for 20 ns sampling, 1 for 160 ns, taken at frame start |
| start | in | begins a frame at the next clock edge; held high, frames run back to back |
| sck, sdi, sload | in | serial load of 16 words (sign, then code from its top bit), applied at the next frame start; no sck between sload and that frame start |
| en | in | enable of every analog block (VDDA level) |
| outp, outn | out | result, held during VALID; a positive charge at a positive WF gives a positive OUTP - OUTN |
| valid | out | high during the 4-cycle hold |
| vdda, vddd, vss | supply | analog and digital supplies, ground |

## Results

The figures below come from run **full-1222**: `signoff run signoff/shaper.toml
-j 4` in the work tree on commit 7bdedff, on 2026-12-22, with other runs beside
it. Every figure is from the schematic with estimated wire loads; no block is
drawn or extracted yet, although the specification asks for the extracted core
on the rows marked (x). Two benches changed after that run and were run singly
on commit a7f5f4a: bias_start (no detector on its pad) read 294, 497 and 229 ns
at typ, slow_cold and fast_hot, and supply (1 us of power-down before the
current is read) read 0.57 uA of power-down current at fast_hot. A clean-clone
run of `.ci/run` on the final commit was not made before the stop. The limits
are the specification's, and every unmet row is in `signoff/pending`.

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typ: gain error, both modes | 3 % | 1.94 | | |
| function: gain spread, both modes | 15 % | 1.94 | 12.0 | 9.33 |
| wf_error: WF error over injection time, reference weights (x) | 5 % of peak | 1.10 | 3.79 | 1.91 |
| wf_error_steep: WF error, steep weights (own row) | 5 % of peak | 1.85 | 4.07 | 2.42 |
| wf_error_mismatch: 5 seeds at typ (x) | 5 % of peak | 0.23 to 0.95 | | |
| inl (x) | 0.5 % of 0.4 pC | 0.165 | 0.264 | 0.113 |
| inl_stretch | 0.1 % of 0.4 pC | 0.165 | 0.264 | 0.113 |
| wake: gain 2 us after enable | 1 % | 0.077 | 0.597 | 0.068 |
| iactive: mean supply current over a frame | 1400 uA | 1294 | | |
| ipd: analog power-down current | 2 uA | | | 0.57 (single run) |
| ota_pm: OTA differential margin (x) | 55 deg | 66.7 | 66.4 | 66.0 |
| ota_cm_pm: CMFB loop margin (x) | 45 deg | 71.1 | 73.2 | 70.5 |
| csa_pm: CSA loop margin | 55 deg | 64.2 | 64.6 | 64.0 |
| buf_pm: output buffer margin | 55 deg | 67.5 | 66.3 | 62.9 |
| bias_start: latest of three cases | 1000 ns | 294 | 497 | 229 (single runs) |
| csa_enc20: CSA alone, estimate from .noise (own row) | 1500 e | 1371 | 1319 | 1437 |
| gate_stress: boosted switch pairs (own row) | 1.32 V | | | 1.39 (pending) |
| enc20, enc160, gain_agree | | | | model not built, pending |
| seq_bench, seq_reset, seq_current, seq_routing, slacks, active_total | | | | sequencer bench and flow not built, pending |

The noise budget of the 20 ns mode (design notes, section 5, run noise-1222:
`make noise` on commit 8fa4ee5 with the driver of that commit; the driver was
then set back, which gives 944 e for the drivers) totals 2716 e at fast_hot
against the 1800 e aimed for, and is pending. Thirty mismatch seeds of wfsum
at typ (`make mismatch`, run mm-1222 on commit 7bdedff) read a plateau error of
0.69 % mean, 0.28 % sigma and 1.33 % worst, and a gain error of 2.06 % mean,
1.29 % sigma and 4.96 % worst.

The CPU minutes of each single-threaded ngspice run of full-1222 are listed
below (ngspice's analysis time for the channel decks, wall time for the short
loop decks). The whole run took 80.9 CPU minutes against the 60 aimed for,
and is pending as cpu_budget.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| frame | 5.9 | 5.8 | 5.9 |
| inl | 4.2 | 4.1 | 4.3 |
| wake | 4.8 | 4.4 | 4.8 |
| wf | 2.9 | 2.7 | 2.9 |
| wf_steep | 2.9 | 2.7 | 2.8 |
| wfsum (5 samples at typ) | 2.1 each | | |
| supply | 2.2 | | 2.1 |
| stress | | | 1.4 |
| bias_start | 0.5 | 0.7 | 0.5 |
| csa_loop, ota_loop, buf_loop, csa_noise | 0.5 or less | | |
| planted fault (buf_loop) | 0.1 | 0.1 | 0.1 |

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library,
Icarus Verilog, GNU make, Python 3 with numpy, scipy and pytest, the IHP SG13G2
kit under `$PDK_ROOT`, and the sign-off command `signoff`, which runs every
bench at its corners and judges each figure against the specification's
limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

Two commands do all the set-up on a fresh machine of this kind:

    make frame      # the frame bench at typ: four frames of the whole channel
    make check      # tests, then the whole sign-off run

`make frame` prints the frame bench's figures: the gain error in each mode,
the pedestals and the full-scale output. It takes about 6 CPU minutes.

`make bench BENCH=inl CORNER=slow_cold` runs one bench at one corner.
`make stim` rewrites the generated stimulus in `benches/stim/` from
`weights/reference.txt` and `weights/steep.txt`. `make noise` runs the noise
budget benches at three corners, `make mismatch` 30 seeds of wfsum at typ,
and `make crossings` the block benches at the range crossings.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and the parents `core` and `channel` |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, the shared harness, the frame schedule and the measurements |
| `weights/` | reference weights |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, and planted faults |
| `doc/` | design review, design notes |
