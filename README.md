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
 charge in   |                   ref +-- sdrv B -- ref --+    P and N    +-- outbuf N -- OUTN --| 1 pF
             bias (beta multiplier, start-up, EN) -- 10 uA currents, VCMI, VOCM, VCLAMP
 CLK, SPEED, START, sck/sdi/sload -- sequencer (SystemVerilog, d_cosim) -- phasegen -- switch gates
```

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

The figures below come from one run, named here **ci-1221**: `bash .ci/run` on
a clean clone of commit e2ce902 with an empty HOME, on 2026-12-21, which ended
in `SIGNOFF OPEN` with exit 0. A second clean-clone run, on commit a93eb1d,
gave the same figures. Every figure is from the schematic with
estimated wire loads; no block is drawn or extracted yet, although the
specification asks for the extracted core on the rows marked (x). The limits
are the specification's, and every unmet row is in `signoff/pending`.

| Row | Limit | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| function_typ: gain error, both modes | 3 % | 2.02 | | | met |
| function: gain spread, both modes | 15 % | 2.02 | 13.32 | 9.04 | met |
| wf_error: WF error over injection time (x) | 5 % of peak | 1.75 | 3.42 | 0.75 | met, schematic |
| wf_error_mismatch: plateau error, 5 seeds at typ (x) | 5 % of peak | 0.50 to 1.04 | | | met, schematic |
| inl (x) | 0.5 % of 0.4 pC | 0.217 | 0.746 | 0.216 | unmet at slow_cold, pending |
| inl_stretch | 0.1 % of 0.4 pC | 0.217 | 0.746 | 0.216 | stretch, unmet |
| wake: gain 2 us after enable | 1 % | 0.001 | 0.012 | 0.036 | met |
| iactive: mean supply current over a frame | 1400 uA | 1247 | | | met |
| ipd: analog power-down current | 2 uA | | | 0.50 | met |
| ota_pm: OTA differential margin (x) | 55 deg | 58.7 | 59.9 | 56.1 | met, schematic |
| ota_cm_pm: CMFB loop margin (x) | 45 deg | 72.9 | 71.0 | 72.5 | met, schematic |
| csa_pm: CSA loop margin | 55 deg | 72.7 | 72.2 | 72.5 | met |
| buf_pm: output buffer margin | 55 deg | 66.9 | 69.2 | 62.1 | met |
| bias_start: start-up after ramp and enable | 1000 ns | 980 | 983 | 977 | met |
| enc20, enc160, gain_agree | | | | | model not built, pending |
| seq_bench, seq_reset, seq_current, seq_routing, slacks | | | | | sequencer bench and flow not built, pending |
| active_total (goal) | 1400 uA | | | | needs seq_current, pending |

The 20 ns mode and 160 ns mode gain errors at typ are -2.02 % and +0.40 %.
At slow_cold they are -13.3 % and -0.7 %. The wcs capacitor corner alone,
with a 10 % larger Cf, should lower both by about 9 %; why the two modes
differ by 12.6 % there has not been analysed yet.

The run took 28.7 minutes on 8 cores and 180 CPU minutes. The single-threaded
ngspice run times of ci-1221 are listed below in minutes. Both exceed the
targets of 150 CPU minutes for a whole run and 8 minutes for the longest deck,
which stands in `signoff/pending`.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| frame | 10.4 | 10.9 | 10.5 |
| wf | 14.0 | 14.7 | 13.9 |
| wfsum (5 seeds at typ) | 3.9 each | | |
| inl | 14.2 | 14.6 | 14.4 |
| wake | 11.3 | 11.3 | 10.8 |
| supply | 4.6 | | 4.7 |
| csa_loop | 0.2 | 0.2 | 0.2 |
| ota_loop | 0.2 | 0.2 | 0.3 |
| buf_loop | 0.1 | 0.1 | 0.1 |
| bias_start | 0.1 | 0.1 | 0.1 |

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library,
Icarus Verilog, GNU make, Python 3 with numpy, scipy and pytest, the IHP SG13G2
kit under `$PDK_ROOT`, and the sign-off command `signoff`, which runs every
bench at its corners and judges each figure against the specification's
limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

Two commands do all the set-up on a fresh machine of this kind:

    make frame      # the frame bench at typ: five frames of the whole channel
    make check      # tests, then the whole sign-off run

`make frame` prints the frame bench's figures: the gain error in each mode,
the pedestals and the full-scale output. It takes about 11 minutes.

`make bench BENCH=inl CORNER=slow_cold` runs one bench at one corner.
`make stim` rewrites the generated stimulus in `benches/stim/` from
`weights/reference.txt`.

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
