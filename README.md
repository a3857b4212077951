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

RESULTS_TABLE

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library,
Icarus Verilog, GNU make, Python 3 with numpy, scipy and pytest, the IHP SG13G2
kit under `$PDK_ROOT`, and the sign-off command `signoff`, which runs every
bench at its corners and judges each figure against the specification's
limits. Its last line is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`).

Two commands do all the set-up on a fresh machine of this kind:

    make frame      # one run of the frame bench of the whole channel at typ
    make check      # tests, then the whole sign-off run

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
