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

The seven digital pins (clk to sload) enter only the sequencer's logic, so the
benches drive them as digital nodes of the co-simulation from vector files
that `benches/frames.py` writes. EN is an analog pin.

## Results

The extracted figures below come from run **ci-1223g**: `.ci/run` on a clean
clone of commit 9629425 with an empty HOME, on 2026-12-23. It ended in
SIGNOFF PASS for `core` and SIGNOFF OPEN for `shaper`, with every failing
item on the pending list. In it the OTA, the CMFB and both capacitor arrays
are simulated as extracted by Magic (capacitance only, fingers joined per
device), and every other block as its schematic. The schematic figures come
from run ci-1223c on commit ac92ca7, with estimated wire loads in the OTA.
The WF decks (wf, wf_steep and wfsum) run at reltol 5e-4, inl and wake at
reltol 1e-3, each at trtol 7, the settings that tighter ones confirm (design
notes 4.9 and 9.8), and the other channel decks at reltol 2e-3 and trtol
12. Rows marked (x) are the specification's rows on the extracted core. The
limits are the specification's, and every unmet row is in `signoff/pending`.

| Row | Limit | schematic, ci-1223c (typ / slow_cold / fast_hot) | extracted core, ci-1223g (typ / slow_cold / fast_hot) |
|---|---|---|---|
| function_typ: gain error, both modes | 3 % | 1.77 | 0.81 |
| function: gain spread, both modes | 15 % | 1.77 / 10.75 / 9.08 | 0.81 / 12.89 / 12.08 |
| wf_error: WF error over injection time, reference weights (x) | 5 % of peak | 1.59 / 3.95 / 1.47 | 2.80 / 4.74 / 1.02 |
| wf_error_steep: WF error, steep weights (own row) | 5 % of peak | 1.54 / 3.06 / 0.52 | 1.96 / 3.14 / 1.03 |
| inl (x) | 0.5 % of 0.4 pC | 0.126 / 0.117 / 0.197 | 0.129 / 0.053 / 0.168 |
| inl_stretch | 0.1 % of 0.4 pC | 0.126 / 0.117 / 0.197 (missed) | 0.129 / 0.053 / 0.168 (missed) |
| wake: gain 2 us after enable | 1 % | 0.016 / 0.128 / 0.008 | 0.041 / 0.175 / 0.024 |
| ota_pm: OTA differential margin (x) | 55 deg | 63.7 / 63.9 / 61.9 | 64.70 / 64.37 / 63.16 |
| ota_cm_pm: CMFB loop margin (x) | 45 deg | 69.8 / 71.8 / 69.3 | 73.95 / 75.79 / 73.84 |
| csa_pm: CSA loop margin | 55 deg | 64.2 / 64.5 / 64.3 | 64.20 / 64.54 / 64.34 |
| buf_pm: output buffer margin | 55 deg | 67.3 / 69.6 / 61.0 | 67.28 / 69.56 / 61.03 |
| bias_start: latest of three cases | 1000 ns | 301 / 498 / 242 | 300 / 497 / 242 |
| csa_enc20: CSA alone, estimate from .noise (own row) | 1500 e | 1372 / 1279 / 1451 | 1372 / 1279 / 1451 |
| wf_error_mismatch: 5 seeds at typ (x) | 5 % of peak | 0.23 to 0.57 | 0.54 to 0.95 |
| iactive: mean supply current over a frame | 1400 uA | 1291 | 1312 |
| ipd: analog power-down current (fast_hot) | 2 uA | 1.21 | 1.67 |
| gate_stress: boosted switch pairs, fast_hot (own row) | 1.32 V | 1.37 (pending) | 1.43 (pending) |
| enc20, enc160, gain_agree | | model not built, pending | model not built, pending |
| seq_bench, seq_reset, seq_current, seq_routing, slacks, active_total | | sequencer bench and flow not built, pending | pending |

Extraction moved the gain spread and the WF error at slow_cold by more than a
tenth of their limits (design notes 9.9).

The range crossings (`make crossings`, run cross-1222d on commit 28fe33f,
design notes section 6) met every row on the circuit of that time (CF of
252 units, the first OTA and bias core); they were not rerun on this one.

The noise budget of the 20 ns mode (design notes, section 5, run noise-1223d:
`make noise` on commit 92b3b60) totals 2221 e at fast_hot, 2106 e at typ and
2001 e at slow_cold against the 1800 e aimed for, and is pending. These are
estimates from `.noise`, and they put the 2000 e row of the specification
out of reach with the reference weights until the model's optimum weights
and the CSA's unexplained white noise are taken up.

Thirty mismatch seeds of wfsum at typ (`make mismatch`, run mm-1223b on
commit 92b3b60, design notes section 7) read a plateau error of 0.52 % mean,
0.20 % sigma and 1.11 % worst, and a gain error of 1.66 % mean, 0.81 % sigma
and 3.91 % worst. The injection sweeps (`make sweep`, run sweep-1223d on the
same commit, design notes section 8) read at most 2.12 % of peak for the
reference weights and 3.03 % for the steep set, both at slow_cold.

The CPU minutes of each single-threaded ngspice run of ci-1223g are listed
below (ngspice's analysis time). The whole run took 75.4 CPU minutes against
the 75 aimed for, and its longest deck, wf at typ, 4.65. For its first three
minutes four design simulations ran beside it, which inflates the CPU time
of the decks that ran then. The whole `.ci/run` took 20.9 minutes and 78.5
minutes of user CPU time, with four ngspice runs at a time on 8 cores. Run
ci-1223h, the same on commit aaddced with nothing beside it, took 83.3 CPU
minutes (longest deck wf at fast_hot, 4.95), so the 75 minutes are missed
and stand in `signoff/pending` as cpu_time.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| frame | 3.09 | 2.91 | 3.19 |
| wake | 3.82 | 3.70 | 4.31 |
| inl | 4.29 | 3.89 | 4.32 |
| wf | 4.65 | 4.26 | 4.35 |
| wf_steep | 3.64 | 3.32 | 3.39 |
| wfsum (5 samples at typ) | 2.30 to 2.46 | | |
| supply | 1.15 | | 1.24 |
| stress | | | 0.71 |
| bias_start | 0.49 | 0.53 | 0.45 |
| ota_loop (shaper and core each) | 0.28, 0.26 | 0.25, 0.26 | 0.25, 0.26 |
| csa_loop, buf_loop, csa_noise | 0.1 or less | | |

## Layout

The core (filter OTA, CMFB and both capacitor arrays) is drawn by
`layout/core.py` and passes the kit's DRC and LVS in `signoff/core.toml`,
which also judges the OTA's loop margin on the extracted core (core_ota_pm,
SIGNOFF PASS in run ci-1223g). The arrays share one common-centroid grid of
8 x 16 units inside a ring of 52 dummies, with the two feedback capacitors
mirrored above it. The areas below are signoff's figures of each cell, and
the outline is that of the three cells placed as in the plot, 10 um apart
(`make plot`, which writes `doc/core_layout.png` with `layout/plot.py`).

| Cell | Area (um2) |
|---|---|
| caparray | 32980 |
| ota | 9161 |
| cmfb | 1867 |
| sum | 44008 |
| placed core outline, 283.4 um x 206.6 um | 58545 |

![Drawn core: caparray above, OTA and CMFB below](doc/core_layout.png)

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library,
Icarus Verilog, GNU make, Python 3 with numpy, scipy and pytest, a Python with
KLayout's `klayout` module (`$PYTHON_EXE`) for the layout, the IHP SG13G2
kit under `$PDK_ROOT`, and the sign-off command `signoff`, which runs every
bench at its corners and judges each figure against the specification's
limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

Two commands do all the set-up on a fresh machine of this kind:

    make frame      # the frame bench at typ: four frames of the whole channel
    make check      # tests, then the whole sign-off run

`make frame` prints the frame bench's figures: the gain error in each mode,
the pedestals and the full-scale output. It takes about 3 CPU minutes.

`make layout` draws the core (`layout/core.py` writes `build/gds`), extracts
it with Magic through `signoff extract` and joins the extracted fingers of
each device (`layout/merge.py`, into `build/merged`), which every bench then
simulates. `make bench BENCH=inl CORNER=slow_cold` runs one bench at one corner.
`make stim` rewrites the generated stimulus and pin vectors in `benches/stim/` from
`weights/reference.txt` and `weights/steep.txt`. `make noise` runs the noise
budget benches at three corners, `make sweep` the WF injection sweeps of
both weight sets at three corners, `make mismatch` 30 seeds of wfsum at typ,
and `make crossings` the block benches at the range crossings.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one hand-written subcircuit per block, and the parents `core` and `channel` |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, the shared harness, the frame schedule and the measurements |
| `weights/` | reference weights |
| `layout/` | the drawing script of the core, the finger merge of its extraction and its plot |
| `signoff/` | sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, and planted faults |
| `doc/` | design review, design notes, the core's layout plot |
