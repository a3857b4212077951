=============================
rimstone-shaper design notes
=============================

Each note records a design failure met while building the channel, with its
cause and the fix taken. Figures name the run that gave them.

1 Logic and co-simulation
=========================

1.1 Double clock edges in the sequencer
---------------------------------------

The first channel decks advanced the sequencer by two states on some clock
edges. The adc_bridge between the analog pins and the Verilog had separate
low and high thresholds (0.4 V and 0.8 V). Where ngspice placed a timepoint
between them, the bridge output was unknown for that point, and Icarus took
the 0 to X and X to 1 steps as two rising edges. The bridges now use one
threshold at VDDD/2. Found with a 20-inverter test deck and a clock counter
in a debug copy of the sequencer, at tran steps of 10 ps.

1.2 Clamp closed on a CSA output far from rest
----------------------------------------------

The sequencer first closed the clamp in the same cycle as the CSA reset, also
in the one idle cycle between back-to-back frames. After a large charge, x sits
up to 0.25 V below rest at that moment, so Cc (then 6 pF) dumped up to 1.5 pC
into the clamp level. The clamp now closes two cycles after the CSA reset
(`CLAMP_DELAY`), in idle as well, when x is back at rest and Cc only carries the
drift of one frame.

2 Front end
===========

2.1 Clamp level moved by every frame
------------------------------------

The first whole-channel frames gave a gain error of -205 % at typ (the
`frame` bench through `signoff sim`, before the fixes below): wrong sign and
frames that did not repeat. Debug runs of the first 1.9 us, saving x, s, out,
ref and vclamp, showed vclamp moving by up to 36 mV between frames and by 10 mV
inside a window, and ref following it. Three causes were found and fixed:

* The clamp tied s to vclamp, the output of an rppd divider with 2 pF of
  decoupling, so each clamp dumped the charge of Cc into it. s is now clamped
  to ref, the output of driver B, which absorbs the charge within
  nanoseconds.
* vclamp shared one divider string with vcmi. When out steps, the array top
  plates push their charge through the parked bottom plates into vcmi, tens of
  mV at a time, and the string carried part of it into vclamp. vclamp now has
  a string and a 4 pF capacitor of its own.
* The output sign had been derived with the wrong direction of the charge
  transfer. With a positive weight and a positive charge, out falls below
  ref, array P moves Csel (ref - out) / 2 onto the ip side of the
  integrator, ip rises, op falls and on rises. OUTP now follows on, and a
  positive charge at a positive WF gives a positive OUTP - OUTN.

With these fixes the pedestal frames repeat within 0.1 mV on every node of the
sampling chain, and the 20 ns mode gain error at typ fell from -7.3 % to
-2.1 % (debug runs e1 and e3, same deck, only the bias cell changed).

2.2 Signal lost into node s
---------------------------

With Cc at 6 pF the x-to-s loss was 1.2 % to 1.4 % over the corners, most of it
into the 54 fF input of driver A. A driver with a lower input capacitance was
tried and lost accuracy at slow_cold. Cc is now 12 pF, which halved the loss;
the 20 ns mode gain error at typ went from -2.1 % to -1.5 % (debug runs e3 and
e4).

2.3 Driver gain error
---------------------

The unity-gain drivers have a gain error of -1.1 % to -1.4 % over the signal
range, against an aim of 0.3 %. The drain of the diode-side input device sits
at a fixed mirror node, so its drain-source voltage follows the input. A
cascode there needs a gate below ground at slow_cold, and a two-stage driver
with 0.1 % error took 12 ns to settle a 0.125 V step. Both drivers share the
error, and the channel still meets the function rows at typ, so the driver is
kept and the error is budgeted.

2.4 Floating plate of the band-limit capacitor
----------------------------------------------

The first frame 2 us after enable had 3.2 % less gain than a settled frame
(the wake bench through `signoff sim` at typ), and the settled frames of the
same run were still 1.8 % below those of the frame bench. A CSA-only deck with
a charge 2 us and 4 us after enable showed the pad, the CSA's virtual ground,
decaying with a time constant near 150 ns after the first charge. The cause
was the bottom plate of the 6 pF band-limit capacitor, which floated while spd
was low. When x fell from VDDA to its rest level at wake-up, the plate was
pushed to about -0.2 V, below the source of its grounding switch, whose
subthreshold current then loaded x. A small transmission gate now ties the
plate to x while spd is low, so the capacitor carries no charge and no node
depends on leakage. The first response now matches the settled one within
0.01 % at every corner in that deck, and the loop margin is unchanged. After
SPEED falls the plate needs about 2 us (59 kohm and 6 pF at slow_cold) to
reach x, so a change from the 160 ns mode to the 20 ns mode wants that long
before the next frame.

With this fix the wake row reads 0.001 %, 0.012 % and 0.036 % at typ,
slow_cold and fast_hot (run ci-1221), down from 3.2 % at typ.

2.5 Open problems
-----------------

The problems below are known and not yet mended. Each pending row of
``signoff/pending`` names its own.

* The sampling drivers have a gain error of about -1.2 %, shared by both.
* The beta multiplier gives 6.7 uA, 10 uA and 14.9 uA at slow_cold, typ and
  fast_hot, so every block runs at two thirds of its current at slow_cold.
* vclamp and vcmi are fixed fractions of VDDA. With vclamp at 7 VDDA/16
  (section 2.23) s swings down to 0.24 V at slow_cold with 0.4 pC in the
  160 ns mode (frame, run full-1224a).
* vcmi is an rppd tap with 6 pF, which the bottom plates pump by about 30 mV
  in every window and which settles with about 400 ns (section 2.18).
* The gates of the main bootstrapped switches reach 1.5 V to 2.2 V above the
  bulk at fast_hot (stress bench, switch_vgb_v); no terminal pair is
  concerned, and no reliability figure exists for it.

2.6 Bias noise of the CSA
-------------------------

The CSA mirrored a 10 uA reference 26:1 into its sink, and its load, cascode
and fold-level gates were mirrored too. A ``.noise`` run of the CSA in its
window state, integrated through the reference weights, gave 9302 e rms in
the 20 ns mode at typ (csa_noise bench on the first-cut netlist). Every bias
gate of the CSA is now tied to its reference through a small transmission
gate while rst is high and held on a capacitor (1 pF on the load, cascode and
fold-level gates) through the window. A bias noise that is frozen for a frame
is an offset that the zero-sum weights cancel. With the bias held, the
cascode and fold-level references run at 5 uA. The input device is three
times wider (1080 um, 230 uA, 5.35 mS), and the output branch carries 33 uA.
The CSA then reads 1371, 1319 and 1437 e at typ, slow_cold and fast_hot
(csa_noise through ``signoff sim``). The held gates droop by leakage through
a 160 ns mode window and move x by 3.4 mV at typ and 8.6 mV at fast_hot,
which repeats within 0.07 mV from frame to frame and so stays in the
pedestal.

2.7 Noise of the gain-boost amplifier
-------------------------------------

With the bias held, the ``.noise`` run showed the four devices of the
amplifier that holds the fold node adding about 1180 e at typ, as much as the
input device. Their noise moves the fold node, and the low output resistance
of the sink (7 kohm) with the fold capacitance turns it into current at x.
The amplifier now runs from a 20 uA tail with 16/1 um inputs, 2/4 um mirror
devices and 600 fF on its output. Larger input gates on the fold node made
the noise worse, and a larger output capacitor helped both the noise and the
CSA margin (64 degrees at every corner).

2.8 Band-limit capacitor at a SPEED change
------------------------------------------

The first 160 ns mode frame after SPEED rose read a pedestal 26.6 mV off the
next one at slow_cold, because the 6 pF band-limit capacitor, tied to x while
spd was low, had to charge to x once it was grounded. Its plate now sits at
VDDA while spd is high and during every reset, and floats with x in the 20 ns
mode window, so the capacitor always holds the rest level of x and a SPEED
change moves no charge. In a CSA deck the first frame after a change in
either direction then differs from a settled frame by at most 0.28 mV at s
(slow_cold), against 373 mV before.

2.9 Slow reset after a full-scale 160 ns mode frame
---------------------------------------------------

In the first frame bench with the quieter CSA, the frame after a 0.4 pC frame
in the 160 ns mode carried the whole charge again (s at 0.19 V through the
next window at typ). With the plate at VDDA, the band-limit capacitor must
take 1.5 pC when x returns by 0.25 V, and the 33 uA output branch of the CSA
slews the 26 pF of x, pad and capacitor for about 50 ns at typ and 75 ns at
slow_cold. The pad was still 14 mV high when the 60 ns reset ended (debug run
of the frame deck at typ), so the loop took the rest of the charge through Cf
once the reset opened. In the 20 ns mode the floating plate follows x and
helps the reset instead. The sequencer now holds the reset for 24 cycles in
the 160 ns mode and closes the clamp after 16 of them.

2.10 Hierarchical names in a CSA bench
--------------------------------------

An inductor of the first csa_noise deck was tied to ``xcsa.ib``, a port of the
cell, so ngspice made a new node of that name and the operating point went
wrong without a message. Bench nodes now reach ports by their outside names.

2.11 OTA margin with wire loads
-------------------------------

ota_pm read 56.1 degrees at fast_hot with no wire load inside the OTA. The OTA
now carries estimated wire loads: 10 fF on each folding node (f1, f2) and
recycling mirror node (d3, d4), 15 fF on the tail and 50 fF on op and on. The
kit's cap_cmim model has no plate parasitic to the substrate, so the op and on
figure takes about 32 fF for the bottom plate of CF from the oxide term of the
kit's cap_rfcmim (the extraction rules of Metal5 give 30 fF) and 15 fF for
about 150 um of routing. That plate share belongs to caparray and leaves the
OTA once caparray is extracted. The loads alone brought the margin to 58.1,
59.2 and 55.7 degrees at typ, slow_cold and fast_hot (ota_loop). Larger CMFB
capacitors (below) gave 62.6, 63.8 and 60.1 degrees, and recycling mirrors of
0.2 um instead of 0.25 um raised the mirror pole to give 64.1, 64.0 and 63.2
degrees. The output branches then carry 44, 16.6 and 97 uA. ota_loop holds
the inner nodes ``xarr.tp`` and ``xarr.g_short`` and breaks the loops at the
ports ip, in and cmc, which the layout must label.

2.12 INL at slow_cold from the output buffers
---------------------------------------------

The INL read 0.746 % at slow_cold in run ci-1221. A debug copy of the inl deck
with op, on and inner nodes saved showed op - on linear within 0.13 %, while
outp - outn averaged over the hold read 0.73 %. The output cascode of the OTA
was not the cause. The buffers were still following op and on through the
hold, about 30 mV behind at full scale and 3 mV at the pedestal, because every
p2 edge knocked the output common mode by 30 to 45 mV and the CM loop took
about 30 ns to recover: its 38 fF hold capacitors passed only about 20 % of a
CM step to the cmc gate load of about 300 fF. The hold capacitors are now
152 fF and the sense capacitors 75 fF. Holds of 248 fF over 20 fF sense
capacitors converged too slowly before the first frames, so the refresh ratio
was kept. The inl figure at slow_cold fell to 0.531 % (inl through
``signoff sim`` on the decks before section 4.3). The rest is buffer settling
at low input levels, which the buffer redesign of section 2.13 takes up.

2.13 Output buffer noise
------------------------

The noise_blocks bench read 1974 e at fast_hot for the two output buffers, each
with about 22 nV/rtHz of white output noise up to about 100 MHz (248 uV rms).
The complementary input pairs, their folding diodes and the summing mirror all
added, for about 12 times kT/Cc with Cc = 1 pF. The buffer now has a 1.7 pF
Miller capacitor, 20 uA tails with the pairs kept in weak inversion, a summing
mirror whose Vgs tracks the output NMOS, and a 1.5 MHz filter on the PMOS bias
that feeds the tail and output source. It reads 1698 e at fast_hot. Three
attempts went further and failed:

* Source degeneration of the summing mirror pushed its output device into the
  linear region at fast_hot (55 mV across it), broke the mirror ratio and
  dropped the margin to 51 to 53 degrees.
* Degenerated folding diodes gave the lowest noise (179 uV against 217 uV in a
  debug deck at fast_hot), but their lower pole and a pole-zero doublet left
  5.5 % of a step after 40 ns at typ.
* A 1.3 pF Miller capacitor with a smaller nulling resistor gave 47 to 57
  degrees and ringing.

The floor is set by the load. The second stage and the nulling resistor each
add noise of the order of kT/CL above the loop's unity-gain frequency, with CL
the 1 pF ADC capacitor and its parasitics, and a larger Cc does not lower it.
On the first buffer these terms alone were 137 uV of the 248 uV, about 1100 e
for both buffers. buf_pm reads 67.5, 66.3 and 62.9 degrees, and the planted
fault still reads 4.0 and 8.4 degrees at typ and slow_cold. A 37.5 mV step
(15 % of the full scale on one side) leaves 0.95 % after 40 ns at slow_cold
(0.022 % at typ) in a debug deck, which is 0.14 % of the full scale and still
over the 0.05 % aimed for.

2.14 Voltage stress of the bootstrapped switches
------------------------------------------------

The first stress bench read 2.205 V across the boost PMOS of the CSA reset
booster at fast_hot, and 1.49 V to 1.75 V on those of the array switches. Each
boost PMOS took its gate from the logic control, so while the switch was on,
its gate sat at 0 V and its source at the passed level plus VDDA. Its gate now
follows the bottom plate through an NMOS, and the gate pull-down ends on the
bottom plate, so every pair inside the boost loop is bounded by the capacitor
voltage. The bottom plate was then pulled 0.2 V to 0.3 V below ground while the
gate charged, which put 1.5 V to 1.6 V on the NMOS tied to it. A pull-down now
holds the plate at vss for about 0.12 ns after the switch closes, timed by a
small capacitor on a minimum-length stage (long-channel delay devices were
kicked to 2.1 V by coupling). A 0.3 ns hold let the bottom-plate device draw
50 fC from the floating top plates, against 26 fC before, and cost 0.2 % of
gain at slow_cold. The boost capacitors grew from 97 fF to 123 fF to keep the
boost. The stress bench now reads 1.407 V at fast_hot: the rest are 20 ps to
50 ps overshoots on clock edges, and the unchanged NAND gates of the booster
read 1.365 V of the same kind. The row stays pending with that figure.

2.15 Bias start-up bench
------------------------

bias_start read 977 ns to 983 ns at three corners because it timed the 1 us
supply ramp, and its outputs were loaded with small diodes. It now times a
1 us ramp, a 10 us ramp and an EN step from the end of each, with the real
csa, sdrv, ota and outbuf cells as loads at their rest levels. Each output is
read through a small probe device that copies the current that the cell
mirrors, because the bias output current alone settled in 33 ns at typ while
the 6 pF to 9 pF of gate load was still charging (179 ns with the probe). The
start takes 179, 252 and 143 ns at typ, slow_cold and fast_hot.

2.16 Sampling driver noise
--------------------------

The first-cut driver A leaves 4.3 times the kT/C of its array on the top
plate at fast_hot (658 e through the reference weights). A ``.noise``
breakdown showed the mirror at the same gm as the input pair, and the
gain-boost amplifier and the tail adding about 300 e together. The pair alone
gave 2 kT/C, partly from induced gate noise, so sizing alone could not reach
the 450 e aimed for. A redesign with a 1.18 pF capacitor on the driver output,
a wider and shorter pair (200/0.35 um), a quieter gain boost and 160 uA in the
tail read 514 e for driver A and 737 e for both drivers at fast_hot. It was
not kept: in the whole run it moved the wf row at slow_cold from 3.8 % to
4.4 % of peak and the function row there from 11.9 % to 13.2 %, and it drew
34 uA more, while the noise total at fast_hot fell only from 2716 e to 2651 e.
A 1.6 pF output capacitor gave 483 e but left 0.9 mV of a 0.125 V step at the
end of the phase at slow_cold, and degenerating the mirror gained 17 e to
27 e at the cost of the gain error at fast_hot.

Driver B also passed the thermal noise of the vclamp divider, about 330 e
before the hold, at its corner near 1 MHz. A new cell, refhold, samples vclamp
on 4 pF while the CSA reset is closed and holds it through the window, so the
zero-sum weights cancel it; with 2 pF the gate noise of the input pair moved
the held node by about 20 e. This part was kept, and driver B reads 678 e
against 754 e at fast_hot with the first-cut driver.

2.17 Pad junction and the transient
-----------------------------------

After the CSA changes the channel transients stopped at random corners with
"timestep too small" on the pad junction (the wf deck at slow_cold at
1.19 us, csa_loop at typ at its first step). The kit's dpantenna diode holds a
corner diode with a 473 kohm series resistance and no capacitance, so its
inner node is algebraic and hard to converge when the pad moves. A shunt
conductance of 1e-12 S on every node made it worse, and a larger gmin helped
at one corner and broke two others. The pad junction is now the drain of an
off PMOS (gate, source and n-well at VDDA) with the same 100 um2 of p+ area,
which the PSP junction model handles smoothly; the same wf deck then runs
through and reads 3.79 % against 3.85 % of peak.

csa_loop held x, s, the band plate and the held bias gates at their rest
levels with 1 GH inductors, which are shorts for the operating point and open
in the AC run. Its step transient still stopped at its first time step at
slow_cold and 85 C ("timestep too small", node vdda) in the crossings run,
because an inductance of 1e9 H over a step of 1e-20 s puts terms near 1e29
into the matrix. Each of these paths is now a resistor with an AC value of
1e15 ohm (ngspice's ``ac=`` parameter), and every path opens by a switch at
150 ns, before the step, so the held gates float through it as in a frame. The phase margin is
unchanged (64.2, 64.6 and 64.0 degrees at typ, slow_cold and fast_hot), and
the transient now starts at the three corners and at both range crossings
(single runs after the change).

2.18 Wake at slow_cold and the solver
-------------------------------------

The wake row read 0.58 % at slow_cold against 0.012 % in run ci-1221. Debug
copies of the wake deck showed vcmi overshooting to 0.327 V after enable and
returning with a time constant of about 400 ns (rppd string and 6 pF). The
parked bottom plates then pump it by about 30 mV in every window, and its level
at each frame start still falls by about 8 mV a frame, so the first frame after
idle runs on a different vcmi from the frames after it. With vcmi held by an
ideal source and the default solver (reltol 1e-3, trtol 1) the row read
0.002 % against 0.23 % with the real vcmi. About 0.35 points of the 0.58 %
come from the channel solver setting of section 4.3 (reltol 2e-3, trtol 7),
which was checked on wf and inl at typ only; for this row it reads high. The
array, CMFB and CSA changes were each swapped back in turn and are not the
cause. A buffered vcmi of 10 uA to 20 uA is the fix and was not finished.

2.19 Feedback capacitors of 194 units
-------------------------------------

With CF of 252 units the integrator swung 0.44 V differential at full scale,
while the OTA output stays linear to 0.25 V from each rail, which leaves
0.29 V on each side at 1.08 V. CF went to 194 units (one cap_cmim of 50.825 um
square, 3882.9 fF at typ), so the back end saw 1.30 times the signal and
the noise of the buffers, the OTA hold and the CF reset falls by as much in
electrons. The frame deck at slow_cold read a full scale of 0.515 V
differential, and the zero point of wf now carries the full 0.4 pC at the
start of the window, whose partial sums reach the negative full scale. With
the larger swing the channel decks' solver setting no longer served inl
(section 4.9). The swing was checked at slow_cold alone, and 194 units proved
too few at 1.08 V and 85 C (section 2.23).

2.20 OTA input 1/f noise
------------------------

The OTA's input pairs (L = 0.2 um) put the 1/f corner of its input noise near
3.4 MHz at fast_hot, inside the band that the weights pass. A longer pair at
the old width fell into moderate inversion (gm/Id 15 to 9) and raised the
white density from 7.8 to 11.4 nV/rtHz, so the pairs are now 110 um and
160 um at L = 0.5 um, kept near weak inversion. Longer mirrors at the old
ratio of 4 cost too much margin: four times the area gave 55.6 degrees at
fast_hot and nine times 48.5, because about 70 % of the effective gm passes
through the mirror, whose pole and zero sit a factor of about 3 apart. The
mirrors are now 0.55 um long at a ratio of 1.875, with the recycled halves
wider than the direct ones to keep the output branch current. Their
drains load the folding and mirror nodes more, so those wire estimates went
to 20 fF and the tail to 30 fF.

The 1/f corner (a fit of A/f + B from 1 kHz to 30 MHz to the OTA gate
spectrum of noise_blocks, an estimate from ``.noise``) fell from 3.37 MHz to
722 kHz at fast_hot, 610 kHz at typ and 477 kHz at slow_cold, and the white
density from 7.8 to 6.9 nV/rtHz at fast_hot. Copies with the 1/f terms of one
group of devices removed split the 722 kHz into 253 kHz from the mirror
diodes, 155 kHz from the mirror outputs, 162 kHz from the recycled halves,
37 kHz from the direct halves and 112 kHz from the top sources. A corner of
300 kHz would need about 2.5 times the mirror area, with the margin loss
above, and larger top sources, whose gate load divides the CMFB hold. Above
the 203 kHz limit of the budget (section 5) the 1/f share of the OTA term is
now small, so this was not pursued. ota_loop reads 63.7, 64.2 and 61.7
degrees at typ, slow_cold and fast_hot, and the CM loop 69.8, 71.5 and 69.0.

2.21 Output buffers over the wider swing
----------------------------------------

Each buffer input now moves over VOCM +-0.26 V. A debug deck of one buffer
with its 1 pF load read a gain error within -0.96 % to +0.45 % over +-0.3 V at
slow_cold and offsets of 0.9 mV to 2.1 mV, and buf_loop now also judges the
margin at VDD/2 +-0.3 V (70.3 to 74.1 degrees, 63.9 at the upper level at
fast_hot). A single input pair would be quieter (a PMOS pair alone reads
187 uV against 213 uV at fast_hot), but neither type covers the range at
slow_cold: the PMOS pair collapses above VOCM + 0.075 V (131 mV off at
+0.3 V) and the NMOS pair below VOCM - 0.15 V, and one subcircuit serves both
outputs. The buffer is unchanged. The whole drop of its term, 1577 e to
1214 e at fast_hot (section 5), comes from the larger signal.

2.22 Supply sensitivity of the bias and the front-end speed
-----------------------------------------------------------

The injection sweeps of section 8 showed the steep set at 6.04 % of peak at
slow_cold, and the 0.4 pC zero point of wf read 5.84 % there, both for a
charge that the front end has only partly delivered when an instant samples
it. A debug deck of the CSA and driver A with the top-plate load (0.2 pC over
5 ns) delivered 0.553, 0.709 and 0.817 of the charge to the top plate 10 ns
after its centre at slow_cold, typ and fast_hot, and 0.672, 0.805 and 0.894
at x, so the CSA's loop carries most of the spread. Temperature alone moved
x only to 0.807 (typ devices at -20 C), because the constant-gm bias tracks
it. The ss devices gave 0.775, the wcs resistor and capacitor corner 0.762,
and VDDA at 1.08 V 0.758, and with the bias cell alone kept at 1.2 V the
last came back to 0.789. The beta multiplier followed VDDA by about 5 % per
100 mV (9.45, 10.10 and 10.68 uA at 1.08, 1.2 and 1.32 V at typ), two thirds
of it by drain-induced barrier lowering in xmn1, whose drain sat at gate_p,
and one third in xmp2.

The bias core is now cascoded (xcp1, xcp2 and xcn1, with xmn1's drain held
about 70 mV below gate_n by xmnp, xmnd and xmnl), and xrbeta is 16.05 um for
10 uA at typ. Its outputs are 7.8, 10.0 and 13.4 uA at slow_cold, typ and
fast_hot (6.8, 10.1 and 15.0 before), and move by about 1 % from 1.08 V to
1.32 V. In debug runs of single benches wf_steep read 2.66 %, 0.35 % and
2.91 % at slow_cold, typ and fast_hot, function 10.75 % at slow_cold and
iactive 1291 uA at typ.

The operating point of the channel decks at slow_cold is marginal with this
core. With xrbeta at 15.9 um, bias_start and wf_steep at slow_cold failed
their operating point, at 16 um bias_start still failed, and at 16.05 um
wfsum at slow_cold (seed 2, a deck that the sign-off runs at typ only)
failed. With the former core too, bias_start at slow_cold finds its
operating point only through ngspice's transient fallback. Initial
conditions on the bias nodes in the harness are the next step, and a
mismatch seed or corner that fails its operating point stays a listed miss.

Run ci-1223b on this core read wf_steep at 0.35 %, 2.66 % and 2.91 % and wf
at 1.59 %, 3.95 % and 1.47 % at typ, slow_cold and fast_hot. At slow_cold
reltol 5e-4 with chgtol 1e-16 read 2.64 % and 4.07 % (single runs on commit
92b3b60).

2.23 Linearity at 1.08 V and 85 C
---------------------------------

The inl deck read 1.00 % at the fast corner at 1.08 V and 85 C (ff, bcs
passives) and 0.59 % at the typical corner there (runs inl0-1224a and
inl0-1224b on the extracted core of commit d51b299), against 0.5 %. These
crossings had never been run with CF of 194 units. A debug copy of the deck
with x, s, out, ref, op and on saved split the loss into three parts.

* Driver A. The CSA gain is highest at ff with bcs MIM, so s fell by 275 mV
  from its clamp level of 0.405 V (3 VDDA/8) to 0.132 V at 0.4 pC. Below
  about 0.2 V driver A loses gain, and its output step was 0.978 of the s
  step at 0.1 pC and 0.961 at 0.4 pC. Every partial sum of the 0.4 pC frame
  was about 2 % short from the first transfer on, long before the
  integrator swung far.
* The integrator. The OTA's loop gain (ota_loop's deck, code 63, held
  levels) at ff, 1.08 V and 85 C fell from 45.4 dB at rest to 33.0 dB with
  op and on 0.5 V apart and to 28.0 dB at 0.6 V, because the folding
  cascodes (xm5, xm6) and the PMOS cascodes leave saturation. The full scale
  there was 0.63 V differential.
* The output buffers added about 0.15 % at the typical corner.

Attempts, each a single debug run of the inl deck at ff and tt, 1.08 V,
85 C, on edited copies of the extracted netlists:

.. list-table::
   :header-rows: 1

   * - Change
     - ff (%)
     - tt (%)
   * - none (runs inl0-1224a and inl0-1224b)
     - 1.00
     - 0.59
   * - CF of 252 units
     - 0.71
     - 0.31
   * - CF of 230 units
     - 0.74
     -
   * - vclamp at 7 VDDA/16
     - 0.57
     - 0.43
   * - vclamp at 7 VDDA/16, wider folding cascodes, lower cascode bias
     - 0.48
     - 0.39
   * - the same with CF of 220 units
     - 0.28
     - 0.19

CF alone does not reach the row at an acceptable noise cost, because the
driver's floor stays. The clamp level is now 7 VDDA/16 (0.47 V at 1.08 V),
which keeps s above 0.19 V at full scale. A DC sweep of driver A as a
follower with 1.3 pF showed its error flat up to 0.65 V at ss, 1.08 V and
-20 C, so the higher level costs the input pair no headroom. The folding
cascodes are twice as wide (36 um) and the cascode bias device xmcl twice as
wide (1.2 um), which puts the folding node near 0.18 V and raises the loop
gain with op and on 0.5 V apart from 33.0 dB to 37.6 dB at ff, 1.08 V and
85 C. ota_pm reads 65.4, 65.1 and 63.8 degrees on the edited netlist. CF is
220 units (one cap_cmim of 54.13 um square, 4403.7 fF at typ), so the full
scale at ff, 1.08 V and 85 C is 0.57 V differential. The back end's noise
in electrons rises by the ratio of CF, 1.13 times. The drawn core read
0.235 % at ff and 0.192 % at tt, 1.08 V and 85 C (runs inl1-1224a and
inl1-1224b), and with the clamp switch below and the buffers of section 2.24
0.282 % and 0.220 % (run ci-1224b). The own row inl_low_supply_hot judges
both crossings in every sign-off run.

The higher clamp level cost WF error at slow_cold. A whole sign-off run of
the channel on this core (full-1224a) read wf at 5.09 % there, against 4.74 %
in run ci-1223g, from the 0.4 pC zero point. Copies of its slow_cold run with
one change undone read 4.60 % with the clamp level at 3 VDDA/8, 4.97 % with
the former cascodes and 5.46 % with CF of 194 units. At 0.47 V the clamp
switch xcl has 1.35 kohm at slow_cold against 540 ohm at 0.405 V, because its
source rides higher on the bulk. xcl is now twice as wide (680 ohm), which
reads 4.76 %; three and four times the width read 4.76 % and 4.77 %. The
remaining 0.16 points come from driver A, whose tail current falls by 3.5 %
at the higher input level. A clamp level of 13 VDDA/32 read 0.38 % of INL at
ff, 1.08 V and 85 C, and its copy of the wf run at slow_cold failed its
operating point, so 7 VDDA/16 was kept.
Run ci-1224b reads wf at 4.75 % at slow_cold and wf_steep at 3.27 %.

With the wider cascodes the full-scale operating points of ota_loop at
slow_cold failed gmin and source stepping, and the transient fallback landed
on the wrong level. The deck now also guesses the folding nodes, at VDDA/5.4.
A fixed guess of 0.2 V, or one on the source nodes s7 and s8, stalled its
step test at the fast corner at -20 C. With the wider clamp switch,
bias_start at slow_cold failed every operating-point method on the floating
booster gate of the CSA's reset switch (enable low), and the deck now starts
that gate discharged (run ci-1224a, then single runs).

2.24 Output buffer margin with the OTA as its source
---------------------------------------------------

buf_loop drives the buffer from an ideal source and takes the loop gain from
the closed-loop response, which cannot see a second path: a signal on the
inverting input reaches inp through the input pairs' capacitances, and the
OTA's output impedance in the hold turns it into a voltage inside the loop.
outbuf now has its inverting input as a port (fb, tied to out in the
channel), and buf_ota_loop breaks the loop there by double injection, with
buffer P driven from on of the OTA in the hold (phase 1 on, as VALID leaves
it) and the OTA outputs at rest and 0.3 V and 0.6 V apart in either sign.

With the Miller capacitor of 1.7 pF it read 55.79 degrees at ff, 1.08 V and
85 C on the core of commit d51b299 (the worst case, at rest), 56.85 at
fast_hot and 62.51 at typ, and 55.83 degrees at ff, 1.08 V and 85 C on the
core of section 2.23. Attempts, each judged also on the buffer term of
noise_blocks at fast_hot (1182 e before):

* A nulling resistor of 4.75 kohm gave at least 61.9 degrees, but the buffer
  term rose to 1300 e and the OTA hold term from 311 e to 336 e. At 2.7 kohm
  the margin fell to 44 degrees, and at 5.9 kohm to 57.7 degrees at ff,
  1.32 V and -20 C. Not kept.
* A second stage with 1.25 times the current gave at least 63 degrees, but
  the buffer term rose to 1269 e and the inl figure to 0.178 % at typ and
  fast_hot. Not kept.
* A Miller capacitor of 1.95 pF (cap_cmim 36 um square) lowers the
  crossover. It read at least 61.9 degrees at every crossing of 1.08 V to
  1.32 V and -20 C to 85 C with tt, ss and ff transistors on the core of
  d51b299, and the buffer term fell to 1128 e. It cost linearity, though: on
  the core of section 2.23 debug copies of the inl deck at ff, 1.08 V and
  85 C read 0.341 % against 0.245 % with 1.7 pF, the integrator's own part
  being 0.309 % and 0.292 %, so the buffers settle worse in the hold. Not
  kept.
* A Miller capacitor of 1.8 pF (cap_cmim 34.6 um square) reads 58.6 degrees
  at ff, 1.08 V and 85 C, 59.8 at fast_hot, 63.5 at ff, 1.32 V and -20 C and
  65.3 at typ on the core of section 2.23, and 0.282 % in the same inl copy.
  It is kept. The buffer term at fast_hot reads 1312 e, against 1279 e with
  1.95 pF (runs noise-1224b and noise-1224a).

Bounded holds were needed in buf_ota_loop: with unbounded DC holds the
operating point at slow_cold fell into states with the OTA gates below ground
or with op equal to on. The held input difference is limited to 20 mV and
every hold to the supplies.

3 Measurements
==============

3.1 A charge before the window is clamped away
----------------------------------------------

The first mismatch run of the wfsum bench read plateau errors of 8 % to 16 %
of peak. Its charge arrived 30 ns before the window, while the clamp still
held s, so the arrays saw almost no signal and the errors were noise on a
tiny peak. A charge before the window reaches the WF as zero by design. The
bench now injects its charge 3 ns after the first sampling instant, reads the
15 partial sums of samples 2 to 16, and compares them with targets from the
programmed weights and the nominal front-end response. The five seeds now
read 0.50 % to 1.04 % (run ci-1221).

3.2 Supply current in power-down
--------------------------------

The supply bench took the mean current over a window from 201 points
interpolated across it. In power-down the clock keeps the CMFB phases
toggling and opens the boosted switches once every 32 cycles, so the current
is a train of spikes far shorter than that grid, and the reading depended on
where the spikes fell. The same typ waveform read 0.58 uA, and one with
digital pins -0.20 uA. Both currents are now the charge through the supply
over the window, integrated over every timepoint, and ipd is taken over the
last 32 cycles of power-down, one whole period of that pattern. The two
waveforms then read 0.40 uA and 0.38 uA.

4 Simulation time
=================

4.1 Timepoints of a frame
-------------------------

A whole-channel frame first took about 40 timepoints per nanosecond, at 15 ms
each. The serial weight load through transistor pin receivers and the
100 MHz CMFB phases set that pace even in idle. The digital pins then reached
the sequencer through bridges alone, with their pad capacitance (section 4.6
makes them digital nodes), and the CMFB phases are made from ph, which the
sequencer keeps toggling outside the window. With reltol 1e-3 instead of 1e-4 a 300 ns stretch
took 40 s of CPU instead of 84 s. The 20 ns mode gain error at typ was
-1.48 % with reltol 1e-3 and -1.55 % with 1e-4 (debug runs e4 and e5 of the
first 1.9 us of the frame bench), so the benches run at 1e-3.

The sequencer's outputs reach phasegen through dac_bridges with 80 ps edges,
and phasegen's transistor gates drive every switch. These bridges are the
only non-transistor elements at the boundary between the logic and the
analog blocks.

4.2 Wrapped phase in the buffer loop bench
------------------------------------------

A reading of the benches before the stop found that buf_loop took the loop
phase with vp(), which wraps at -180 degrees, so a loop past -180 degrees at
crossover would have read as a large margin. It now uses the continuous
phase cph() and fails any margin outside 0 to 180 degrees. The margins of
run ci-1221 are unchanged (66.9, 69.2 and 62.1 degrees at typ, slow_cold and
fast_hot in single runs after the change), and the planted buffer fault still
reads 39.6 degrees at typ and 45.6 degrees at slow_cold.

4.3 Channel decks past the time budget
--------------------------------------

Run ci-1221 took 180 CPU minutes, and on a slower machine of the same kind the
wf and inl decks ran past their 40-minute time-out. A profile of the wfsum
deck at typ (ngspice's own accounting, 200 ns of the serial load) showed
90 % of the time in the device evaluation of 461 PSP transistors, at 3.1
Newton iterations and about 7 ms per timepoint. Each clock edge forces a
breakpoint and about 16 timepoints, and the serial load at a 4 ns sck period
cost about 11 timepoints per nanosecond against 6.5 in idle. A clock with
smooth edges saved only 9 % of the points and was not kept. The decks were
shortened as follows:

* ``.options xtrtol=7`` restores the truncation tolerance that ngspice lowers
  to 1 when XSPICE devices are present, and reltol goes from 1e-3 to 2e-3.
* sck runs at a 2 ns period, so the weights are in after 252 ns.
* The frames follow the load at once (section 4.4), and each deck holds only
  the frames that its figures need.

The solver settings were compared at typ on the new wf and inl decks, each
run once with every setting. The figures moved by much less than a tenth of
their limits, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Setting
     - wf error (% of peak)
     - inl (% of 0.4 pC)
     - wf timepoints
   * - trtol 1, reltol 1e-3 (ngspice default with XSPICE)
     - 1.596
     - 0.1228
     - 35740
   * - trtol 7, reltol 1e-3
     - 1.539
     - 0.1236
     - 18842
   * - trtol 7, reltol 2e-3 (kept)
     - 1.536
     - 0.1044
     - 15172
   * - trtol 7, reltol 1e-3, trapezoidal
     - 1.425
     - 0.1363
     - 15324

4.4 Operating point with the sequencer outputs low
--------------------------------------------------

With the weights loaded in 252 ns the first frame read a pedestal 3.9 mV off
the settled ones, and its integrator steps showed 44 mV between out and ref
where the settled frames show -9 mV. The d_cosim outputs are all low during
the operating point, because the sequencer is evaluated only once the
transient starts. The operating point therefore had the CSA reset, the clamp
and the integrator reset open: x sat at 0.03 V, s at 0.82 V, and the CMFB
node floated at 0.91 V, which put op and on at 0.04 V. The channel then took
more than 1 us to settle, which the 500 ns serial load of run ci-1221 partly
hid. The harness now sets the phase generator outputs of the reset, clamp
and integrator reset and both CMFB phases to their idle levels with ``.ic``
for the operating point only. x then starts at its rest level, s at ref and
op and on near VOCM, and the first frame at 285 ns reads its pedestal within
0.05 mV and its integrator steps within 0.7 mV of the next frame, about the
spread between settled frames (debug decks of eight pedestal frames at typ).
Holding the clock low through the serial load, to save its timepoints, left
the CMFB unrefreshed and the clamp open, and was dropped again.

4.5 Pin edges
-------------

In the 160 ns mode a frame took 4.4 timepoints per nanosecond although
nothing but the clock moved. Each corner of a 0.1 ns source edge is a
breakpoint that restarts the time step at a tenth of the last one, so every
clock edge cost about 16 timepoints. The clock now has 1 ns edges and the
other pins 0.5 ns edges, each centred on its former time. The frame deck at
typ then took 28146 timepoints and 5.40 CPU minutes against 32903 and 6.25
(debug runs frame-e1 and frame-base, run side by side). The table below gives
the frame figures of both runs. The speed change figure fell from 0.42 % to
0.05 %, and its cause was not analysed. A largest time step of 5 ns in place
of the 1 ns print step saved 4 % more but moved the 20 ns mode gain error by
0.2 points, so it was not kept.

In the whole run ci-1222b the softer edges moved the other figures too: inl
at slow_cold from 0.264 % to 0.309 %, wf at typ from 1.10 % to 0.40 % and at
slow_cold from 3.79 % to 3.37 % of peak, wake at slow_cold from 0.60 % to
0.25 %, and ipd at fast_hot from 0.57 uA to 1.37 uA (against runs full-1222
and the single supply run before the change). The whole run took 71.9 CPU
minutes with nothing beside it, and its longest deck 4.81. The commit before
it, with the same channel decks, read 102.7 CPU minutes beside other runs
(ci-1222a, up to 14 ngspice runs on 8 cores in its first minutes), so the CPU
figures hold only for a machine that runs nothing else.

.. list-table::
   :header-rows: 1

   * - Figure at typ
     - 0.1 ns edges
     - 1 ns and 0.5 ns edges
   * - gain error, 20 ns mode (%)
     - -1.045
     - -1.036
   * - gain error, 160 ns mode (%)
     - -1.938
     - -1.993
   * - speed change (%)
     - 0.423
     - 0.049
   * - pedestal, 160 ns mode (mV)
     - 0.442
     - 0.076
   * - CPU minutes
     - 6.25
     - 5.40

4.6 Digital pins and the idle CMFB rate
---------------------------------------

On the machine of this session the frame deck at typ took 6.17 CPU minutes
and 27451 timepoints (debug run base-frame, commit ebb3f5c), where run
ci-1222b had read 4.81, so the whole run stood near 90 CPU minutes here. A
profile of the wf deck (perf, first 500 ns) put 45 % of the time in the PSP
evaluation and 13 % more in its pow, log and exp calls, at 5.3 Newton
iterations per accepted timepoint. The solver settings give nothing more. On
the wf deck at typ, vntol 1e-5, abstol 1e-10 or both removed at most 1.2 % of
the iterations and moved the figure from 0.52 % to 1.02 % of peak with both,
itl4 30 and maxord 3 or 4 changed no iteration, and trapezoidal integration
saved 20 % of the iterations but moved the figure to 1.59 %. A largest step
of 2.5 ns cut the frame deck's timepoints by 25 % but its CPU time by 4 %, and
moved the 20 ns mode gain error from -0.80 % to -0.14 %. None was kept.

The time goes where the circuit switches. A 20 ns mode frame takes about
1760 timepoints, mostly in the 2 ns after each phase edge, a 160 ns mode frame
about 4420, and an idle cycle about 25. Two changes remove the timepoints that
carry no signal:

* The digital pins are digital nodes, driven by a vector file that
  benches/frames.py writes beside each stimulus. An analog clock source put
  four breakpoints into every period, each restarting the time step, and the
  bridges at the pins added nothing to the circuit. The wf deck at typ fell
  from 13076 to 7787 timepoints and from 50102 to 41255 iterations, and the
  frame deck from 6.17 to 4.24 CPU minutes (debug runs wf-0, wf-b and
  frame-b). EN stays analog, because it switches the bias.
* In idle, ph toggles every second cycle instead of every cycle, so the CMFB
  refreshes the integrator's common mode at 25 MHz (it runs at 6.25 MHz in the
  160 ns mode window). This halves the switching in idle, and took the wake
  deck at typ from 10847 to 9344 timepoints, 4064 of them before its first
  frame against 5502.

With the digital pins alone, wf, inl and wf_steep stopped at slow_cold at
356.6 ns, 1.5 ns after the CSA reset opens, with "timestep too small" at node
en (run wt-1222a, the whole run in the work tree of commit b9d57d3). The EN
pin had only the gates that it drives. With 30 fF of pad and wire capacitance,
as the digital pins had before, the three decks ran at every corner, but inl
at the fast crossing (ff, 1.32 V, -20 C) then stopped in the same way at
806.3 ns, 1.3 ns after the CSA reset opens in its second frame (run
cross-1222b, ``make crossings`` on commit 3c7881a). With 200 fF, with 1 pF or
with EN driven without its 100 ohm source, that deck ran past the point (debug
runs xf). With 200 fF (commit 1dfe6e7) the clean-clone run passed, but inl at
the slow crossing stopped at 356.6 ns and wfsum at seed 16 of ``make
mismatch`` at 647.0 ns, again at node en (runs cross-1222c and mm-1222b). The
step had fallen to 1.25e-21 s, so the Newton iterations failed at any step,
and the cause inside the devices on en was not found. Driven directly by its
source, without the 100 ohm, EN let both decks run past those points (debug
runs xg), and the benches now drive it so. With
reltol 1e-3 the operating point at slow_cold still fails (gmin and source
stepping both give up) where the analog pins of commit ebb3f5c found it; the
decks run at 2e-3 and the cause was not analysed. A 0.5 ns sck period, which
would have moved every first frame 170 ns closer to the operating point, read
wf_steep at slow_cold 5.60 % against 4.37 % with 2 ns (debug runs t2 and t3),
so the load keeps its 2 ns period.

Run wt-1222b (the whole run in the work tree of commit 1d8f6e2, four ngspice
runs at a time) took 56.6 CPU minutes, its longest deck frame at fast_hot
4.06. The table below compares its figures with run ci-1222b. The changes
moved several figures by more than a tenth of their limits. The
weighting-function figures read the pedestal frame that follows the serial
load at once, and the idle CMFB rate alone moved wf at slow_cold from 4.06 %
to 4.71 % (debug runs with and without it); the margin of wf at slow_cold is
now 0.3 points, which the extracted core must keep. The ipd figure is also
measured differently now (section 3.2).

.. list-table::
   :header-rows: 1

   * - Figure (typ / slow_cold / fast_hot)
     - ci-1222b
     - wt-1222b
   * - wf error (% of peak)
     - 0.40 / 3.37 / 2.00
     - 0.98 / 4.71 / 1.66
   * - wf error, steep set (% of peak)
     - 1.20 / 3.88 / 2.47
     - 1.78 / 4.37 / 1.81
   * - inl (% of 0.4 pC)
     - 0.137 / 0.309 / 0.128
     - 0.129 / 0.321 / 0.129
   * - wake (%)
     - 0.017 / 0.252 / 0.072
     - 0.045 / 0.586 / 0.060
   * - function (%)
     - 2.01 / 12.0 / 9.29
     - 1.85 / 11.7 / 9.27
   * - mismatch, 5 seeds at typ (% of peak)
     - 0.14 to 0.50
     - 0.24 to 0.67
   * - ipd at fast_hot (uA)
     - 1.37
     - 1.15

4.7 Truncation tolerance
------------------------

Run ci-1222e (``.ci/run`` on a clean clone of commit 1d8f6e2, with the
changes of section 4.6) read 60.2 CPU minutes, so the decks needed a further
cut. Three solver settings were tried on copies of its decks, each run once:
reltol 3e-3 moved wf at typ from 0.98 % to 2.15 % of peak and function from
1.85 % to 2.30 %, and a largest step of 2 ns moved inl at typ from 0.129 % to
0.222 %, so neither was kept. A truncation tolerance of 12 instead of 7 cut
the timepoints of the wf deck by 28 % and the CPU time of the frame deck at
typ from 3.89 to 2.96 minutes. Its figures are compared in the table below.
At typ every figure stayed within a tenth of its limit except wake, so the
wake deck keeps trtol 7 and every other channel deck runs at 12.

At slow_cold the figures move more, and not in one direction. Between trtol
7, 10 and 12, wf read 4.71 %, 3.84 % and 4.15 % of peak and inl 0.321 %,
0.404 % and 0.234 %. Numerical error of this size (about half a point of wf
and a tenth of a point of inl) is present at the default too, so the margins
at slow_cold should be read with it, and the extracted core needs them.

Run ci-1222f (``.ci/run`` on a clean clone of commit 3c7881a, with nothing
beside it) took 52.4 CPU minutes for the whole run, its longest deck wake at
fast_hot 3.86. Run ci-1222g on commit 1dfe6e7, with 200 fF on the EN net
(section 4.6), took 50.8 CPU minutes, longest deck 3.54. Between the two runs
wf at slow_cold moved from 4.15 % to 3.34 %, wf_steep at slow_cold from 4.45 %
to 4.72 % and wake at typ from 0.045 % to 0.217 %, through nothing but the EN
net's 20 ps time constant, which is the numerical spread of these figures
once more.

.. list-table::
   :header-rows: 1

   * - Figure
     - trtol 7 (ci-1222e)
     - trtol 12
   * - wf error, typ / slow_cold (% of peak)
     - 0.98 / 4.71
     - 1.04 / 4.15
   * - wf error, steep set, typ / slow_cold (% of peak)
     - 1.78 / 4.37
     - 1.71 / 4.45
   * - function, typ / slow_cold (%)
     - 1.85 / 11.72
     - 2.07 / 12.28
   * - inl, typ / slow_cold (% of 0.4 pC)
     - 0.129 / 0.321
     - 0.154 / 0.234
   * - wake, typ (%)
     - 0.045
     - 0.202
   * - wfsum plateau error, seed 1 at typ (% of peak)
     - 0.50
     - 0.99
   * - iactive and ipd at typ (uA)
     - 1294.9 and 0.39
     - 1295.9 and 0.42
   * - CPU minutes at typ: frame, inl, wf_steep, supply
     - 3.89, 3.29, 2.15, 1.45
     - 2.96, 2.82, 1.63, 0.91

4.8 WF error at slow_cold
------------------------

With EN driven directly (commit 28fe33f), run ci-1222h read wf at 3.38 %,
5.09 % and 1.59 % of peak at typ, slow_cold and fast_hot, and wf_steep at
3.08 %, 4.58 % and 1.90 %, against 1.01 %, 3.34 % and 1.59 %, and 1.03 %,
4.72 % and 1.90 % in run ci-1222g. EN is constant in these decks, so the
source impedance of EN should not move them. Over this session wf at
slow_cold read 3.34 % to 5.09 % and wf at typ 0.40 % to 3.38 %, in runs of
one circuit that differed in solver settings, pin drive or the idle CMFB
rate. The largest error sits at the partial sums next to the sign change of
the weights, where the front end's response is steepest. How much of the
spread is the solver and how much a real sensitivity of the first frame to
the state after the serial load was not separated. The row wf_error at
slow_cold is therefore pending with 5.09 %, and no circuit change has been
tried for it yet. The INL, function and loop rows moved far less.

4.9 Solver setting of the WF decks
----------------------------------

Most of the spread of section 4.8 was numerical. The charge on the floating
nodes of the channel (s behind Cc, the held bias gates and the top plates) is
integrated with errors of the order of ngspice's charge tolerance (chgtol,
1e-14 C by default, 5 % of a 0.2 pC charge), and at a loose reltol the settled
step that the later samples see moves with the injection time. Such an error
is found only by a fine sweep of the injection time, so ``make sweep`` runs
four sweep decks: a 0.2 pC charge at ten times 2 ns apart over one sampling
period (from 10 ns before to 8 ns after a sampling instant, one charge per
frame), after a pedestal frame and a peak frame, around the sign change and
around the latest of the largest weights of each weight set. Their figures
are the largest error of every partial sum and output and the error of each
point.

The sweep around the sign change of the reference weights (around sample 8)
was run on commit d499f9b at the settings below, each once. The settings
that are converged agree at every point within 0.2 points, and the worst
point sits 6 ns before the sampling instant at slow_cold and 2 ns before it
at typ. A truncation tolerance of 12 moves single points by up to 3.5 points,
and reltol 2.5e-4 stops in the transient operating point with "timestep too
small". The WF decks (wf, wf_steep, wfsum and the sweeps) therefore include
``benches/wf_solver.sp`` with reltol 5e-4 and trtol 7, the cheapest of the
converged settings, which the tighter charge tolerance confirms.
Run ci-1223a (``.ci/run`` on a clean clone of commit a406cdc) read wf at
0.82 %, 3.88 % and 1.64 % of peak at typ, slow_cold and fast_hot, and
wf_steep at 1.48 %, 4.24 % and 1.84 %. Each WF deck took 4.4 to 4.8 CPU
minutes, against 1.4 to 2.1 at the looser setting.

Every other channel deck was compared with reltol 5e-4 and trtol 7 at the
corner where its row is tightest, each run once on commit a84c1e4 (CF of 194
units and the OTA of section 2.20). The table below gives the figures. inl
at slow_cold moved by a fifth of its limit, so the inl deck now runs at
reltol 1e-3 and trtol 7, which agrees with reltol 5e-4. The other decks keep
reltol 2e-3 and trtol 12 (wake trtol 7), since each of their figures stays
within a tenth of its limit. The stress figure reads 1.43 V at the tighter
setting, which the pending row gate_stress carries.

.. list-table::
   :header-rows: 1

   * - Figure
     - channel setting
     - reltol 1e-3, trtol 7
     - reltol 5e-4, trtol 7
     - a tenth of the limit
   * - inl, slow_cold (% of 0.4 pC)
     - 0.069
     - 0.171
     - 0.177
     - 0.05
   * - function, slow_cold (%)
     - 12.15
     -
     - 11.63
     - 1.5
   * - wake, typ (%)
     - 0.147
     -
     - 0.060
     - 0.1
   * - iactive, typ (uA)
     - 1299.6
     -
     - 1298.8
     - 140
   * - ipd, fast_hot (uA)
     - 1.19
     -
     - 1.16
     - 0.2
   * - stress, fast_hot (V)
     - 1.370
     -
     - 1.425
     - 0.132

.. list-table::
   :header-rows: 1

   * - Setting
     - worst point, typ (% of peak)
     - worst point, slow_cold (% of peak)
     - CPU minutes, slow_cold
   * - reltol 5e-4, trtol 7 (kept)
     - 0.87 at -2 ns
     - 3.17 at -6 ns
     - 11.5
   * - reltol 5e-4, chgtol 1e-16, trtol 7
     -
     - 3.28 at -6 ns
     - 32.8
   * - reltol 1e-3, chgtol 1e-15, trtol 7
     - 0.88 at -2 ns
     - 3.22 at -6 ns
     - 16.4
   * - reltol 5e-4, trtol 12
     -
     - 5.67 at +6 ns
     - 12.1
   * - reltol 2.5e-4, trtol 7
     -
     - no operating point
     -

4.10 Full-scale zero point of wf
--------------------------------

The first wf deck with a 0.4 pC zero point kept it in one frame with the
0.2 pC charge before the peak, as the 0.2 pC zero point had been. That frame
carried 0.6 pC, and node s fell below the input range of driver A at
fast_hot, where wf read 14.8 % of peak (a debug run at fast_hot on commit
a088c68) with the integrator steps after the second charge 4 % to 5 % low.
The zero point now has its own frame, so wf holds four frames and no frame
carries more than the 0.4 pC full scale. The zero point alone then read
5.84 % at slow_cold on commit 677a458, because the charge 5 ns after the
window opens is half delivered when sample 1 samples it, and the front end
at slow_cold was slow (section 2.22). With the bias core of that section wf
reads 3.95 % there (run ci-1223b).

5 Noise budget
==============

The 20 ns mode noise of the channel is budgeted below term by term, in
electrons rms at the CSA output for the reference weights. The CSA term is
csa_noise, and the driver, OTA and buffer terms come from noise_blocks: each
is a ``.noise`` spectrum on Sparse 1.3, so each is an estimate from
``.noise``. Every term is referred to the charge through the CSA's charge
gain at x, which noise_blocks simulates at its corner as csa_noise does
(0.0996, 0.0906 and 0.1079 uV per electron at typ, slow_cold and fast_hot,
against 0.100 from the nominal Cf), and through the simulated driver gain.

The terms are summed as follows.

* The drivers' noise rides on the sampled signal, so it is integrated
  through the transfer of the signed weights.
* Every transfer leaves abs(w) Cu vn on CF, with vn the OTA's gate
  difference in a transfer of that code, whichever array reaches ip. The
  OTA's noise therefore enters with the magnitude of each weight, its 1/f
  part does not cancel in the zero-sum weights, and it adds coherently with
  the hold term (the OTA's output noise in the buffers' band) at low
  frequency. The deck runs the gate spectrum for every code from 1 to 63
  with the code's units and bottom-plate junctions on each input, and the
  budget sums the 16 transfers and the hold as correlated samples of one
  source, each with its own spectrum.
* The bottom-plate kT/C (2kT Cu sum abs(w) on CF), the kT/CF left by the
  integrator reset and the shot noise of the 100 pA leakage are closed
  forms.
* The pedestal frame before each charge frame is subtracted, which removes
  noise much slower than the 440 ns frame spacing. For 1/f noise that
  difference passes the same variance as a sharp limit at exp(-gamma)/(2 pi
  T), 203 kHz, so every spectrum is integrated from 203 kHz up. The budget
  counts the noise of one frame.

The table below gives three runs of csa_noise and noise_blocks through
``signoff sim``, each at the three corners: noise-1223a on commit 1f29347
(CF of 252 units and the first OTA, the circuit of run ci-1223a),
noise-1223b on commit 88e2190 with the OTA of commit a406cdc put back (CF of
194 units, section 2.19), noise-1223c on commit 88e2190 (the OTA of
section 2.20), noise-1223d (``make noise`` on commit 92b3b60, the bias
core of section 2.22) and noise-1224b (``make noise`` on the circuit of
sections 2.23 and 2.24). The buffers are unchanged throughout (section 2.21).
Each cell gives typ / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1

   * - Term
     - noise-1223a
     - noise-1223b (CF 194)
     - noise-1223c (CF 194, OTA 1/f)
     - noise-1223d (bias core)
     - noise-1224b (CF 220, Miller 1.8 pF)
   * - CSA, with its bias held
     - 1371 / 1319 / 1437
     - 1371 / 1319 / 1437
     - 1371 / 1319 / 1437
     - 1372 / 1279 / 1451
     - 1371 / 1277 / 1449
   * - Sampling drivers and top plates
     - 866 / 866 / 876
     - 866 / 866 / 876
     - 866 / 866 / 876
     - 866 / 863 / 877
     - 864 / 859 / 876
   * - Bottom-plate kT/C of the arrays
     - 436 / 440 / 440
     - 436 / 440 / 440
     - 436 / 440 / 440
     - 436 / 440 / 439
     - 436 / 440 / 439
   * - OTA, transfers and hold together
     - 872 / 798 / 946
     - 823 / 755 / 892
     - 620 / 587 / 657
     - 620 / 592 / 652
     - 631 / 601 / 664
   * - Integrator reset on CF
     - 231 / 233 / 233
     - 203 / 205 / 205
     - 203 / 205 / 205
     - 203 / 205 / 204
     - 216 / 218 / 218
   * - Output buffers
     - 1418 / 1295 / 1577
     - 1092 / 997 / 1214
     - 1092 / 997 / 1214
     - 1089 / 1019 / 1182
     - 1211 / 1133 / 1312
   * - Detector leakage
     - 9 / 9 / 9
     - 9 / 9 / 9
     - 9 / 9 / 9
     - 9 / 9 / 9
     - 9 / 9 / 9
   * - Total (root sum of squares)
     - 2376 / 2248 / 2542
     - 2175 / 2071 / 2310
     - 2106 / 2016 / 2230
     - 2106 / 2001 / 2221
     - 2174 / 2063 / 2295

The earlier method (run noise-1222b) took the OTA through the signed weights
with one half-scale spectrum and referred the back end through the nominal
Cf, and read 2405, 2142 and 2724 e. The OTA term depends on the low-frequency
limit: in run noise-1223a it reads 1246 e at fast_hot from 1 kHz, 992 e from
100 kHz and 946 e from 203 kHz. The CSA term moves by less than 0.1 % when it
is cut at 203 kHz as well.

The total reads 2295 e at fast_hot (noise-1224b) against the 1800 e that the budget
allows, and it is pending with that figure. The output buffers drive the
1 pF ADC capacitor, and the second stage and nulling resistor of a Miller
buffer each add about kT/CL above the loop's unity-gain frequency, so their
term falls only with a larger signal at the output (sections 2.13 and 2.21).
Three attempts on the largest terms are recorded in sections 2.6, 2.13 and
2.16 (CSA 9302 e to 1437 e, buffers 1974 e to 1698 e, drivers 1000 e to
737 e in a redesign that was not kept), and CF and the OTA in sections 2.19
and 2.20. About half of the CSA's white noise at fast_hot comes from neither
its input device nor its sink, and that source has not been found yet.

6 Range crossings
=================

``make crossings`` runs frame, inl and the four loop benches at the slow
corner at 85 C and at the fast corner at -20 C, where the process and the
temperature pull against each other, and at the fast corner at 1.08 V and
85 C, where the swing has the least headroom. The last keeps VDDD at
1.32 V, because buf_loop has no digital supply; the own rows
inl_low_supply_hot and buf_ota_pm_low_supply judge that corner with both
supplies at 1.08 V in every sign-off run. The table below gives run
cross-1224b (``make crossings`` on commit 06f652a, the extracted core).
Every figure meets its row. An earlier run on the circuit with CF of 252
units (cross-1222d) never covered the fast corner at 1.08 V, where that
circuit failed inl (section 2.23).

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 1.08 V, 85 C
     - fast, 1.32 V, -20 C
     - fast, 1.08 V, 85 C
     - Limit
   * - function, gain error (%)
     - 14.22
     - 13.53
     - 12.06
     - 15
   * - lowest s in the 160 ns mode (V)
     - 0.242
     - 0.301
     - 0.197
     -
   * - inl (% of 0.4 pC)
     - 0.193
     - 0.111
     - 0.309
     - 0.5
   * - ota_pm (degrees)
     - 64.4
     - 64.3
     - 63.6
     - 55
   * - ota_cm_pm (degrees)
     - 73.9
     - 75.0
     - 75.5
     - 45
   * - buf_pm (degrees)
     - 69.0
     - 68.8
     - 63.1
     - 55
   * - buf_ota_pm (degrees)
     - 65.8
     - 63.5
     - 58.7
     - 55
   * - csa_pm (degrees)
     - 64.4
     - 64.7
     - 65.2
     - 55

The gain spread at the first two crossings sits within a point of the
function row's 15 %. The target ends in an error all the same, because
signoff also prints function_typ and inl_stretch at these corners, which are
rows of typ alone and a stretch row.

7 Mismatch
==========

``make mismatch`` runs wfsum at typ with 30 fixed seeds. Run mm-1222c (commit
28fe33f) read a plateau error of 0.69 % mean, 0.38 % sigma and 1.73 % worst
(limit 5 % of peak), and a gain error of 1.02 % mean, 2.38 % sigma and 4.30 %
worst. Run mm-1222 (commit 7bdedff, with analog pins and trtol 7) had read
0.69 %, 0.28 % and 1.33 %, and 2.06 %, 1.29 % and 4.96 %. Run mm-1222b stopped
at seed 16 (section 4.6).

Run mm-1223a (commit f8369f2, CF of 194 units and the OTA of section 2.20,
wfsum at reltol 5e-4 and trtol 7) read a plateau error of 0.45 % mean,
0.20 % sigma and 1.08 % worst, and a gain error of 1.36 % mean, 0.90 %
sigma and 0.03 % to 3.96 % over the 30 seeds. The gain spread is less than
half of run mm-1222c's 2.38 % sigma, which was mostly solver error (section
4.9). A sigma of 0.90 % leaves about 2.7 % of untrimmed gain spread between
channels at three sigma, on top of the corner gain that the function row
reads at slow_cold. The source of this spread was not separated; the two
sampling drivers' gains are the first suspects.

Run mm-1223b (commit 92b3b60, with the bias core of section 2.22) read a
plateau error of 0.52 % mean, 0.20 % sigma and 1.11 % worst, and a gain
error of 1.66 % mean, 0.81 % sigma and 0.61 % to 3.91 %. Every seed found
its operating point at typ.

8 Injection sweeps
==================

``make sweep`` runs the four sweep decks of section 4.9 at typ, slow_cold and
fast_hot. Each figure is the largest WF error of a sweep over the 16 partial
sums and the output (in % of peak), with the offset of its worst point from
the sampling instant that the sweep is centred on: sample 8 at the sign
change of both sets, sample 16 for the largest reference code and sample 9
for the largest steep code. The table below gives run sweep-1223a on commit
63a30d8 (CF of 252 units and the first OTA, the circuit of run ci-1223a).
Each cell gives typ / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1

   * - Sweep
     - worst point (% of peak)
     - its offset (ns)
     - output alone (% of peak)
   * - reference, sign change
     - 0.87 / 3.17 / 1.86
     - -2 / -6 / -10
     - 0.53 / 2.09 / 1.63
   * - reference, largest code
     - 0.66 / 1.97 / 2.09
     - -2 / -8 / -10
     - 0.66 / 1.97 / 2.09
   * - steep, sign change
     - 1.65 / 5.98 / 4.88
     - -2 / -10 / -8
     - 1.25 / 5.97 / 4.88
   * - steep, largest code
     - 1.27 / 2.47 / 3.47
     - -2 / -4 / -10
     - 1.26 / 1.82 / 2.67

The errors change smoothly with the offset, which a numerical error would
not do (compare the trtol 12 row of section 4.9), so they are the circuit's.
They peak for charges that arrive 6 ns to 10 ns before an instant, where the
front end (a nominal 5.49 ns, two damped poles) has delivered only part of
the charge when the instant samples it, and its speed at slow_cold and
fast_hot differs from the nominal response that the targets assume. The
steep set has codes of 63 on both sides of the sign change, so the part that
moves from one sample to the next changes the output by 126 code units per
unit of charge, against 82 for the reference set. The wf and wf_steep decks
sampled none of these phases: they read 3.88 % and 4.24 % at slow_cold in run
ci-1223a, where the steep sweep reads 5.98 %. Each sweep deck took 15 to 22
CPU minutes beside about eight other runs.

Run sweep-1223b (``make sweep`` on commit 677a458, CF of 194 units and the
OTA of section 2.20, run as two calls of the target, the sign-change sweeps
first) gave the figures below. The errors barely moved with CF and the OTA,
as expected of a front-end error. The worst phase of both sign-change
sweeps at slow_cold is now 10 ns before the instant of sample 8, so the
charge before the peak in wf and wf_steep sits there. The steep set missed
the 5 % of its own row at slow_cold at that phase, and so did the 0.4 pC
zero point of wf (5.84 %), until the bias core of section 2.22 took the
spread of the front-end speed down. The steep largest-code sweep at typ stopped at 4.046 us, 1 ns
after a top-plate switch closed, with "timestep too small" at node pad,
another case of section 4.6.

Run sweep-1223d (``make sweep`` on commit 92b3b60, with the bias core of
section 2.22) is tabulated below. Every sweep now meets 5 %, the worst
points move to 6 ns (reference) and 4 ns (steep) before the instant of
sample 8 at slow_cold, and wf and wf_steep now sample those phases (run
ci-1223c: wf_steep 1.54 %, 3.06 % and 0.52 % at typ, slow_cold and
fast_hot). Every sweep deck ran through, each in 12 to 14 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Sweep
     - worst point (% of peak)
     - its offset (ns)
     - output alone (% of peak)
   * - reference, sign change
     - 0.82 / 2.12 / 1.15
     - -2 / -6 / -10
     - 0.53 / 0.97 / 1.00
   * - reference, largest code
     - 0.66 / 1.45 / 1.27
     - -2 / -10 / -10
     - 0.66 / 1.23 / 1.27
   * - steep, sign change
     - 1.71 / 3.03 / 2.91
     - -2 / -4 / -10
     - 1.31 / 2.61 / 2.91
   * - steep, largest code
     - 1.42 / 1.57 / 2.14
     - -2 / -4 / -10
     - 1.42 / 1.54 / 1.77

.. list-table::
   :header-rows: 1

   * - Sweep
     - worst point (% of peak)
     - its offset (ns)
     - output alone (% of peak)
   * - reference, sign change
     - 0.84 / 3.07 / 1.74
     - -2 / -10 / -10
     - 0.53 / 2.12 / 1.64
   * - reference, largest code
     - 0.66 / 1.90 / 2.05
     - -2 / -8 / -10
     - 0.66 / 1.90 / 2.05
   * - steep, sign change
     - 1.48 / 6.04 / 4.91
     - -2 / -10 / -8
     - 1.25 / 6.00 / 4.91
   * - steep, largest code
     - stopped / 2.48 / 3.50
     - - / -6 / -10
     - - / 1.73 / 2.65

9 Drawn core
============

``layout/core.py`` draws the OTA, the CMFB and the capacitor arrays with the
kit's PCells. Each device gets a poly strap with contacts, its even
diffusion stripes joined on Metal1 and its odd stripes on Metal2, and every
terminal rises on Metal4 to one Metal3 track of its net in a channel between
an NMOS row and a flipped PMOS row. The arrays share one grid of 8 x 16
units in columns P N N P, whose units are assigned to bits in point-mirror
pairs about the centre, inside a ring of 52 dummy units tied to vss. Bit 0
has one unit, and its mirror is an inner dummy shorted to the top plate, so
its centroid misses the centre by half a unit pitch in array P and by half a
row and 1.5 columns in array N. The OTA's input pairs are split into halves
in the order 1b 2b 1a 2a 2a 1a 2b 1b, its recycling mirrors into quarters in
the order 3a 4a 3b 4b 3a 4a 4a 3a 4b 3b 4a 3a, and its cascodes and
CMFB-driven sources into mirror-symmetric halves.

9.1 Finger counts for the common centroid
-----------------------------------------

The direct input halves had 11 fingers and the mirror outputs 15, which no
mirror-symmetric split holds. They now have 10 fingers of 11 um and 16 of
2.345 um. The mirror output width is 37.52 um rather than 37.5 um, because
a quarter of 9.375 um puts the finger width off the 5 nm drawing grid
(off-grid errors on every layer of the first OTA layout).

9.2 Rules of the kit's full deck
--------------------------------

The first CMFB layout met rules that the kit's minimal deck does not hold.
A contact 0.16 um wide on the poly strap of a 0.13 um finger stood outside
the poly (Cnt.g), so the strap is now 0.30 um wide around each contact.
Square via pads of 0.26 um broke the endcap enclosure (M2.c1, V2.c1, V3.c1)
and the minimum area of 0.144 um2 (M2.d, M3.d), so the Metal2 and Metal3 pads
are now 0.29 um x 0.50 um, stretched away from the neighbouring bar, and the
Metal4 rises run 0.25 um past their vias. The via pads of the source and
gate bars came within 0.175 um of the diffusion stripes (M1.b), so both bars
moved 0.03 um further out. The first channel overlapped the PMOS row, which
shorted vocm, vbp, cmf1b and cmf2b to vdda in LVS. The rows are now placed
from the number of tracks.

9.3 Buried layer slivers at the well ends
-----------------------------------------

The DRC deck generates a buried layer from every NWell shrunk by 1.5 um and
grown by 0.5 um, and joins it with the ntap's own nBuLay. Where a well ended
close to its last tie, the two edges nearly met and left a step narrower
than 1 um (NBL.a at each end tie of the OTA's wells). Every NWell of the OTA
now reaches 1.5 um past its end ties, and the wells stand 2 um apart, more
than the 1.8 um that wells on different nets need.

9.4 Tie distance
----------------

The tail source (52 fingers) and the input pairs had ties at their ends
only, so parts of their P+ diffusion were more than 20 um from a well tie
(LU.a). The tail is now drawn in two halves with a tie between them, and the
input and cascode groups have a tie at their centres. Moving the mirrors
under the input pairs left bias devices more than 20 um from a substrate
tie (LU.b), which an extra tie fixed.

9.5 Extracted fingers
---------------------

Magic writes one MOS per finger, so the extracted OTA held 222 devices
against 35 in the schematic, and ota_loop at typ took 31.8 s of analysis
against 14.6 s. ``layout/merge.py`` joins the fingers that share gate, bulk,
length and diffusion nets into one device with the summed width, ng, areas
and perimeters, and the benches simulate that netlist (the ``extracted``
key), which keeps every capacitor of Magic's extraction. Once that key is
set, ``signoff extract`` on ``core.toml`` returns the merged netlist, so
Magic's own is taken from ``layout/extract.toml``, which names the layouts
alone.

9.6 OTA loop bench on the extracted core
----------------------------------------

With the extracted OTA and CMFB the step test of ota_loop stopped at its
first time step at typ ("timestep too small" at the CM probe) with hold
inductors of 10 mH, and ran at every corner with 20 mH. With the extracted
arrays too, the operating points held at full scale failed at fast_hot
(gmin and source stepping both failed) and, with a first guess on the
outputs only, at slow_cold. A nodeset on the held outputs and the OTA gates
lets every corner converge. These are solver failures at the bench's held
levels, and the loop margins measured before and after the nodeset agree.

9.7 Coupling onto the bottom plates and the OTA inputs
------------------------------------------------------

The first run of the whole channel with all three cells extracted (run
ext-1223a, ``signoff run`` of shaper.toml on commit 694b2f6) read a WF error
of 5.41 % of peak at slow_cold against 3.95 % on the schematic. Magic's netlist showed why. Any
capacitance from a bit's bottom-plate net to its array's top plate acts as
part of that bit, and the first layout gave bit 0 of array P 14.8 fF (three
quarters of a unit) and bit 0 of array N 18.7 fF, against about 0.7 fF per
unit for bit 5. The main channel ordered its tracks by name, so the top
plates lay next to the bit-0 tracks over 200 um, and the control line cm5
lay next to the OTA input in (24.4 fF, with no partner on ip). The top-plate
strips on TopMetal1 also crossed the bottom-plate lines in every gap between
unit rows.

Metal5 strips on vss now fill the gaps between the unit rows, the OTA inputs
and the bit tracks lie between static tracks (vss, vcmi, vdda) in the main
channel, and a spare track separates the top plates from them there and in
the array channel. Bottom-plate coupling to the own top plate is now 0.5 to
0.9 fF per unit for bits 1 to 5 and 2.1 fF and 0.6 fF for bit 0 of P and N,
and cm5 no longer couples to in.

The strips keep 0.24 um from the unit plates, which are wider than 0.39 um
and run beside them over more than 1 um (rule Mn.e). The kit's DRC deck, as
signoff runs it, does not report Mn.e for this geometry: it passed the
strips at 0.21 um, where a KLayout space check with projection metrics,
run apart from the project, finds 237 pairs. That check reads no Mn.e or
Mn.f error on Metal1 to Metal5 of the three drawn cells of commit b82fa1a,
whose run ci-1225a moved wf_error at slow_cold from 4.75 % to 4.77 % and
inl at ff, 1.08 V and 85 C from 0.282 % to 0.316 % against ci-1224b.

9.8 Operating point and solver with the extracted core
------------------------------------------------------

In run ext-1223a the inl deck at slow_cold found no operating point (gmin,
source and transient stepping all failed, with "timestep too small" at node
pad), and the wake deck read 1.01 % at typ, over its 1 % limit, at reltol
2e-3. A 1 Tohm shunt on every node (``rshunt``) let inl converge on that
layout, but in run ci-1223f, on the layout of section 9.7, it cost wf and
wf_steep their operating points at slow_cold. Without the shunt, on that
layout, the first 0.2 ns of every channel deck (frame, wf, wf_steep, wfsum,
inl, wake, supply and stress) found its operating point at every corner, so
the harness has no shunt. The operating point at slow_cold stays fragile,
and a change of the core's wiring can break it again. The wake figure at typ
was solver error: with the shunt it read 0.015 % at reltol 5e-4 and
0.038 % at 1e-3, so the wake deck now runs at 1e-3.

9.9 Figures before and after extraction
---------------------------------------

The rows below compare run ci-1223c (schematic with estimated wire loads)
with run ci-1223g (OTA, CMFB and arrays extracted, capacitance only, the
other blocks as schematics), each at typ / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - schematic, ci-1223c
     - extracted, ci-1223g
   * - function_typ: gain error, both modes (3 %)
     - 1.77
     - 0.81
   * - function: gain spread, both modes (15 %)
     - 1.77 / 10.75 / 9.08
     - 0.81 / 12.89 / 12.08
   * - wf_error: WF error over injection time, reference weights (x) (5 % of peak)
     - 1.59 / 3.95 / 1.47
     - 2.80 / 4.74 / 1.02
   * - wf_error_steep: WF error, steep weights (own row) (5 % of peak)
     - 1.54 / 3.06 / 0.52
     - 1.96 / 3.14 / 1.03
   * - inl (x) (0.5 % of 0.4 pC)
     - 0.126 / 0.117 / 0.197
     - 0.129 / 0.053 / 0.168
   * - inl_stretch (0.1 % of 0.4 pC)
     - 0.126 / 0.117 / 0.197 (missed)
     - 0.129 / 0.053 / 0.168 (missed)
   * - wake: gain 2 us after enable (1 %)
     - 0.016 / 0.128 / 0.008
     - 0.041 / 0.175 / 0.024
   * - ota_pm: OTA differential margin (x) (55 deg)
     - 63.7 / 63.9 / 61.9
     - 64.70 / 64.37 / 63.16
   * - ota_cm_pm: CMFB loop margin (x) (45 deg)
     - 69.8 / 71.8 / 69.3
     - 73.95 / 75.79 / 73.84
   * - csa_pm: CSA loop margin (55 deg)
     - 64.2 / 64.5 / 64.3
     - 64.20 / 64.54 / 64.34
   * - buf_pm: output buffer margin (55 deg)
     - 67.3 / 69.6 / 61.0
     - 67.28 / 69.56 / 61.03
   * - bias_start: latest of three cases (1000 ns)
     - 301 / 498 / 242
     - 300 / 497 / 242
   * - csa_enc20: CSA alone, estimate from .noise (own row) (1500 e)
     - 1372 / 1279 / 1451
     - 1372 / 1279 / 1451
   * - wf_error_mismatch: 5 seeds at typ (x) (5 % of peak)
     - 0.23 to 0.57
     - 0.54 to 0.95
   * - iactive: mean supply current over a frame (1400 uA)
     - 1291
     - 1312
   * - ipd: analog power-down current (fast_hot) (2 uA)
     - 1.21
     - 1.67
   * - gate_stress: boosted switch pairs, fast_hot (own row) (1.32 V)
     - 1.37 (pending)
     - 1.43 (pending)

Three figures moved by more than a tenth of their limit. The gain spread
(function) moved from -10.75 % to -12.89 % at slow_cold and from 9.08 % to
12.08 % at fast_hot. With only the arrays extracted (OTA and CMFB as
schematics without wire loads) frame read -13.39 % and 12.19 %, and with
only the OTA and CMFB extracted it read -11.31 % at slow_cold, so the
arrays carry most of the move. Removing every capacitor on the top-plate
nets tp and tn from the extracted array moved slow_cold only from -12.96 %
to -12.69 %, so the top plates are not the source. A copy without the
bottom-plate capacitors was refused by signoff (it held under half of
Magic's capacitance), so the share of the bottom-plate nets bp0 to bp5 and
bn0 to bn5 (259 fF on bp5 alone) and of the OTA inputs ip and in (about
120 fF each, against 45 fF in the schematic's switch junctions) is not yet
separated. The WF error at slow_cold moved from 3.95 % to 4.74 % (3.63 %
with only the OTA and CMFB extracted), again from the arrays. The stress on the
bootstrapped switches rose from 1.37 V to 1.43 V at fast_hot and stays
pending. These attribution runs are design runs named attr and attr2, made
beside other simulations, and they are not part of CI.
