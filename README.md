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

The figures below come from run **ci-1225a**: `.ci/run` on a clean clone of
commit b82fa1a with an empty HOME, on 2026-12-25. It ended in SIGNOFF PASS
for `core` and SIGNOFF OPEN for `shaper`, with every failing item on the
pending list. In it the OTA, the CMFB and both capacitor arrays are
simulated as extracted by Magic (capacitance only, fingers joined per
device), and every other block as its schematic. signoff's own table labels
these rows "on the schematic", although the three drawn cells come from
`build/merged` through the `extracted` keys of `signoff/shaper.toml`. The WF decks (wf, wf_steep and wfsum)
run at reltol 5e-4, inl and wake at reltol 1e-3, each at trtol 7, the
settings that tighter ones confirm (design notes 4.9 and 9.8), and the other
channel decks at reltol 2e-3 and trtol 12. The limits are the
specification's, and every unmet row is in `signoff/pending`.

The WF error is taken against the programmed weights seen through the
nominal front end, two poles of 5.49 ns natural time constant and 0.684
damping, sampled 1.6 ns after the clock edge that ends phase 1. It is not an
error against the bare staircase of weights. Measured and target values are
both normalised at the frame of 0.2 pC at the WF peak, and the error is read
at the output and at every integrator partial sum of three frames: 0.2 pC at
the WF peak, 0.4 pC 5 ns after the window opens (the zero point), and
0.2 pC at the worst phase before the peak (6 ns before its sampling instant
for the reference weights, 4 ns for the steep set). The zero point is
compared at its full charge with the 0.2 pC frame, so it reads twice its
error per unit charge.

The table below gives each row at typ / slow_cold / fast_hot. Rows marked
(x) are the specification's rows on the extracted core.

| Row | Limit | extracted core, ci-1225a (typ / slow_cold / fast_hot) |
|---|---|---|
| function_typ: gain error, both modes | 3 % | 1.00 |
| function: gain spread, both modes | 15 % | 1.00 / 13.11 / 12.25 |
| wf_error: WF error over injection time, reference weights (x) | 5 % of peak | 2.65 / 4.77 / 0.93 |
| wf_error_steep: WF error, steep weights (own row) | 5 % of peak | 1.98 / 3.36 / 1.02 |
| inl (x) | 0.5 % of 0.4 pC | 0.070 / 0.046 / 0.101 |
| inl_low_supply_hot: inl at 1.08 V and 85 C, tt and ff (own row) | 0.5 % of 0.4 pC | 0.226 (tt) / 0.316 (ff) |
| inl_stretch | 0.1 % of 0.4 pC | 0.070 / 0.046 / 0.101 (missed at fast_hot) |
| wake: gain 2 us after enable | 1 % | 0.045 / 0.220 / 0.068 |
| ota_pm: OTA differential margin (x) | 55 deg | 64.75 / 64.40 / 63.17 |
| ota_cm_pm: CMFB loop margin (x) | 45 deg | 74.65 / 75.93 / 74.68 |
| csa_pm: CSA loop margin | 55 deg | 64.24 / 64.59 / 64.38 |
| buf_pm: output buffer margin, ideal source | 55 deg | 70.08 / 72.21 / 64.00 |
| buf_ota_pm: output buffer margin, driven by the OTA in the hold (own row) | 55 deg | 65.35 / 68.84 / 59.78 |
| buf_ota_pm_low_supply: the same at ff, 1.08 V, 85 C (own row) | 55 deg | 58.61 |
| bias_start: latest of three cases | 1000 ns | 300 / 498 / 242 |
| csa_enc20: CSA alone, estimate from .noise (own row) | 1500 e | 1371 / 1277 / 1449 |
| wf_error_mismatch: 5 seeds at typ (x) | 5 % of peak | 0.57 to 0.94 |
| iactive: mean supply current over a frame | 1400 uA | 1303 |
| ipd: analog power-down current (fast_hot) | 2 uA | 1.72 |
| gate_stress: boosted switch pairs, fast_hot (own row) | 1.32 V | 1.43 (pending) |
| enc20, enc160, gain_agree | | model not built, pending |
| seq_bench, seq_reset, seq_current, seq_routing, slacks, active_total | | sequencer bench and flow not built, pending |

The channel is specified from 1.08 V to 1.32 V and from -20 C to 85 C. The
crossings of supply and temperature against the process corners are run by
`make crossings` (slow at 1.08 V and 85 C, fast at 1.32 V and -20 C, fast
at 1.08 V and 85 C), and the two at 1.08 V and 85 C that once failed are
also own rows of every sign-off run (above). In run cross-1224b (`make
crossings` on commit 06f652a, design notes section 6; its array's Metal5
shields sat 0.21 um from the unit plates, where they now keep 0.24 um, and
it was not rerun) every row holds at all three. inl reads 0.193 %, 0.111 %
and 0.309 %, the gain spread 14.22 %, 13.53 % and 12.06 %, and the output
buffer's margin with the OTA as its source 65.8, 63.5 and 58.7 degrees, in
that order. With both supplies at 1.08 V and 85 C, run ci-1225a reads inl
at 0.226 % (tt) and 0.316 % (ff) and that margin at 58.61 degrees (ff). The
gain spread at the first two crossings is within a point of its 15 % limit.

The noise budget of the 20 ns mode (design notes, section 5, run
noise-1224b: `make noise` on the circuit of commit 8fffdd2) totals 2295 e at
fast_hot, 2174 e at typ and 2063 e at slow_cold against the 1800 e aimed
for, and is pending. These are estimates from `.noise`, and they put the
2000 e row of the specification out of reach with the reference weights
until the model's optimum weights and the CSA's unexplained white noise are
taken up.

Thirty mismatch seeds of wfsum at typ (`make mismatch`, run mm-1223b on
commit 92b3b60, design notes section 7) read a plateau error of 0.52 % mean,
0.20 % sigma and 1.11 % worst, and a gain error of 1.66 % mean, 0.81 % sigma
and 3.91 % worst. The injection sweeps (`make sweep`, run sweep-1223d on the
same commit, design notes section 8) read at most 2.12 % of peak for the
reference weights and 3.03 % for the steep set, both at slow_cold. Both
were run with CF of 194 units and the clamp level at 3 VDDA/8, and have not
been rerun on this circuit.

The CPU minutes of each single-threaded ngspice run of ci-1225a are listed
below (ngspice's analysis time). The whole run, core and faults included,
took 111.0 CPU minutes against the 75 aimed for, and its longest deck, wf at
typ, 6.58 against 6 (four decks exceed 6), so both stand in
`signoff/pending` as cpu_time. The two inl runs at 1.08 V and 85 C add 9.8
minutes. The same decks took 126.2 CPU minutes in run ci-1224b and 135.0 in
run ci-1224c on the drawing before, whose Metal5 shields alone differ, so
the figure moves by a fifth with the machine at the time of the run. The
whole `.ci/run` took about 36 minutes with four ngspice runs at a time on 8
cores.

| Bench | typ | slow_cold | fast_hot |
|---|---|---|---|
| frame | 3.78 | 3.77 | 3.76 |
| wake | 5.02 | 4.30 | 5.40 |
| inl | 6.07 | 5.45 | 5.84 |
| inl at 1.08 V and 85 C | 4.70 | | 5.13 |
| wf | 6.58 | 6.27 | 6.29 |
| wf_steep | 4.80 | 4.53 | 4.71 |
| wfsum (5 samples at typ) | 3.10 to 3.48 | | |
| supply | 1.34 | | 1.26 |
| stress | | | 0.90 |
| bias_start | 0.55 | 0.67 | 0.68 |
| ota_loop (shaper) | 0.27 | 0.43 | 0.31 |
| buf_loop, buf_ota_loop, csa_noise | 0.09 or less | | |

## Layout

The core (filter OTA, CMFB and both capacitor arrays) is drawn by
`layout/core.py` and passes the kit's DRC and LVS in `signoff/core.toml`,
which also judges the OTA's loop margin on the extracted core (core_ota_pm,
SIGNOFF PASS in run ci-1225a). The kit's deck, as signoff and the kit's
`run_drc.py` run it, reports no Mn.e item (0.24 um beside a line wider than
0.39 um) where Metal5 lay 0.21 um from the unit plates, so that rule was
measured apart on the drawn cells with a KLayout space check that is not
part of the project: Mx.e and Mx.f on Metal1 to Metal5 read no error. The
arrays share one common-centroid grid of 8 x 16 units inside a ring of 52 dummies, with the two feedback capacitors
mirrored above it. The areas below are signoff's figures of each cell, and
the outline is that of the three cells placed as in the plot, 10 um apart
(`make plot`, which writes `doc/core_layout.png` with `layout/plot.py`).

| Cell | Area (um2) |
|---|---|
| caparray | 34668 |
| ota | 9161 |
| cmfb | 1867 |
| sum | 45696 |
| placed core outline, 283.4 um x 209.9 um | 59481 |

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
