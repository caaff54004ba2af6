# Design failures

Each failure met while building the channel, with its cause and fix.

## loops bench: second AC run lost its operating point
The first version of the loops bench ran two AC analyses, one with voltage injection and one
with current injection, changing the sources with alter in between. ngspice recomputes the
operating point for every AC run, and the second one failed (gmin and source stepping, then
the transient fallback, all failed; the npn13G2 self-heating limiter received NaN). Fix: each
opened loop is instantiated twice, once per injection, so one operating point serves both and
a single AC run measures all four loops.

## gm_stage: operating point at fast with self-heating
On its own test bench the gm_stage and switch_quad pair did not converge in `.op` at the fast
corner with npn13G2 self-heating on (it did with selft=0). That bench ramped the supply
instead. Inside the whole channel the operating point converges at every corner with
self-heating on, so no device carries selft=0.

## gm_stage: conversion gain about 4 dB under the ideal
The block bench measured 24.0 dB at tt, about 4 dB under (2/pi) R_L / (r_e + R_E), and the
channel 21.06 dB at ff, bcs, 3.0 V, 105 C. An AC run at that crossing with the LO held static
gave a differential transconductance of 34.0 mS at 5.25 GHz, 29.4 ohm a side against 20 ohm of
r_e + R_E. The remaining 9 ohm is the npn13G2's own emitter and base resistance at Nx=1. The
rest of the loss is the sine LO's finite switching (0.4 dB), the common-mode PMOS output
conductance across R_L (about 0.7 dB) and the input coupling capacitors (0.25 dB). Fix: the
gm_stage devices are Nx=2, which gave 22.06 dB at that crossing. Halving the ballast as well
gave 22.97 dB but took the quad's Vbc at slow, 3.0 V to 0.61 V, so the ballast stayed at 20 ohm.

## offset_core: input noise 14.4 nV/rtHz against a target of 8
The input pair runs at 30 uA a side (gm1 0.2 mS) and the first-stage loads add a third of the
noise power. Doubling the tail current and Cc gives about 11.7 nV/rtHz on a hand estimate.
The loop's share of the output noise at 1 MHz is still 0.2 dB (noise bench), within the 0.5 dB
stretch row, so it was left as it is.

## bias_cell: VCMREF from IREF times rppd
VCMREF made as an IREF-derived current through an rppd from VDD moved by about 68 mV over
corners, because rppd moves 10% between res_wcs and res_bcs. Fix: a small current-mode bandgap
sets the 0.8 V drop as a resistor ratio times Vbe and Vt (within 8 mV over corners, supply and
temperature).

## switch_quad: output decoupling broke the common-mode loop's margin
To cut the 2 f_LO common-mode ripple at the outputs, 0.5 pF was placed from each output to
VDD. The ripple fell from 91 to 63 mV peak to peak at fast, but the mixer's common-mode loop
gain, which stays near 0 dB from 200 MHz to several GHz, then crossed unity last at 560 MHz
and the loops bench read -226 deg of margin at slow. Fix: the capacitors were removed and the
LO pins' common mode was decoupled instead (0.2 pF from each pin to VQB, 1 pF on VQB), which
also lifted the common-mode margin at slow from 54.5 to 63.1 deg.

## cm_loop: resistor common-mode sense cost the loop its margin
The sense pair, one gate on each output, reads the common mode high by v^2 / (2 Vov) at a
baseband peak, so with a 20 mV RF input the outputs dip by about 70 mV at twice the baseband
frequency, which adds to the quad's Vbc at slow. Sensing the midpoint of two 50 kohm rhigh
resistors cut the quad's Vbc at slow, 3.0 V from 0.61 to 0.44 V, but the midpoint's pole
(25 kohm with about 150 fF) left 10 deg of common-mode margin at slow, and 0.5 pF across each
resistor did not restore it. Fix: the sense pair was kept as it was; the dip stays in the
printed Vbc.

## Benches: a vector of an earlier analysis is out of scope
The suppress bench read its +50 mV result after the -50 mV operating point as plus_db, which
belongs to the previous plot, and ngspice stopped. Fix: the result is read through the plot's
name (op3.plus_injected) in the last plot.

## Loops bench: operating point of twelve channels stalls
With the two bias-cell loops added, the loops bench holds twelve copies of the channel, and its
operating point at slow sat in dynamic gmin stepping for over 15 minutes. Fix: `.options
rshunt=1e12` in the deck, which leaves every margin within 0.02 deg.

## Loops bench: copies coupled through the fixture's LO and RF nodes
With twelve copies, the mixer's common-mode loop read -215 deg of margin at slow and -211 deg at
fast, with a notch near 20 MHz and a second 0 dB crossing near 90 MHz, while a common-mode current
step on one channel at slow settled in 5 ns with 5% overshoot. Every copy had its LO pins and RF
port on the fixture's shared nodes, so the copies coupled through the quads' junction
capacitances and the 3 kohm LO feeds, and the result depended on how many copies the deck held
(78.8 deg at fast with eight). Fix: each copy has its own RF termination and floating LO source
(71.9, 63.7 and 78.9 deg at tt, slow and fast). Before this was found, the loop was opened at
the PMOS gates instead of the drains, which gave a loop gain of the wrong sign at DC from the
same coupling; that change was dropped.

## bias_cell: start-up branch turned off too early
XMP19 mirrored the whole bandgap core current, so the R6/R8 current switched the start-up branch
off while Q1 was still off, and on a 100 us ramp sample 1 stayed dead at every corner (VCMREF
near VDD). Fix: four npn13G2 (XQS, half of Q1) on Q1's base, cascoded from IREF, are compared
against a fixed 0.5 uA, so the branch stays on until Q1 carries about 1 uA and is off (pA)
afterwards.

## bias_cell: VCMREF spread against the 30 mV start-up band
The first bandgap gave 27.6 mV sigma on VCMREF, from one Q1 instance (the kit draws 10% of area
per instance), 2.7 mV of amplifier offset and short mirrors. Fix: Q1 is 8 instances and Q2 64,
the amplifier and mirrors are long, and R4, R6 and R8 were set at the three corners (7.6, 6.5
and 9.2 mV sigma at tt, slow and fast over 20 samples of an operating-point bench). Q2 banks of
128, or 64 with Nx=2 or 4, made the slow operating point fail in 1 to 4 of 20 samples.

## bias_cell: operating point at 105 C with self-heating off
With selft=0 on the eight Q1 and 64 Q2 instances, the trim's operating point at 3.0 V, 105 C
failed on two of three slow samples (a singular matrix at the devices' internal collector
nodes, then a failed transient op). Fix: Q1 and Q2 keep the model's self-heating, and only the
start-up sense devices XQS, which must track Q1 at microamperes during the ramp, have selft=0.

## trim_dac: step drifted with temperature
The unit currents copied the OTA tail, which comes from IREF and is flat over temperature,
while gm1 falls with mobility, so the step moved -17% at -40 C and +24% at 105 C (0.148 mV a
code hot). Fix: the unit current is gm of an input-pair replica at the same density times a
fixed 75 mV, so the step moves -1.3% and +2.1% (sweep on one part at tt). The replica's own
mismatch gives the step a 3 to 4% sigma, and across process it follows rppd by about 9%.

## trim_dac: operating points fell back to transient op at -40 C
With the replica, the unit-current node could swing to VDD during Newton steps, so all 33 units
pulled DACP and DACN down, and operating points at -40 C fell back to transient op 11 times in
9 samples. Fix: the clamp XMCL keeps that node below about 2 V and carries under 2e-8 of the
diode current in operation.

## offset_core layout: off-grid vias and coupling onto the CMFB
Fingers of 6.75 um put via rows off the 5 nm grid (rule 3.1); every drawn coordinate is now
snapped to 5 nm. Placing the capacitor block over the device rows cut the area from 30854 to
17582 um2 but coupled the OTA outputs' plates onto the CMFB gates, and the extracted CMFB margin
at tt fell from 72.2 to 68.6 deg. The first-stage loads and CMFB diodes were moved out from
under those plates and VTAIL away from OTAP (70.2 deg).

## startup bench: late IREF at fast stops on a timestep error
With IREF arriving 10 us after VDD, 3 of 10 runs at fast stop with "timestep too small" as IREF
arrives at 11 us, after ngspice reports a NaN in an npn13G2's thermal node. Three tries, none
kept: self-heating off in XQR moved the stop to the quad's XQ4; off in the whole quad as well
moved it to the gm_stage's XQN4; a 100 ns IREF edge in place of 10 ns let sample 3 finish
but sample 4 still stopped (3 of 10 again). The stretch row bias_startup_late_iref prints no
figure for those runs.

Cause, found with the wake-up bench (`signoff sim signoff/channel.toml startup --corner fast
--schematic --samples 10 --at iref_delay=10u`, and a scratch copy of sample 1's run folder).
About 110 ns after IREF arrives, the tail current (ITAIL) comes up while the quad's base bias
(VQB) is still at 0.2 to 0.4 V, because the quad's own PMOS mirror has 240 um by 2 um of gate
to slew from its 20 uA reference. The quad cannot carry current yet, so the gm_stage's
transistors saturate. Within 10 ns their emitters fall from 0.5 to 0.01 V and CP and CN from
0.51 to 0.02 V, and a timestep collapse follows there. With self-heating off on all 90
npn13G2 the run still stopped, at 11.147 us in place of 11.148 us, on the gm_stage's XQP1, so
the NaN in the thermal node is a consequence, not the cause. The same run folder finished
with reltol 1e-5 (settling 2.031 us, 14 CPU-seconds) and with a 2 ns largest step at
reltol 1e-4 (2.046 us, 212 CPU-seconds), and method=trap stopped as gear did. The saturation
lasts about 100 ns, is bounded by the tail current and puts no device over its ratings, so the
circuit was not changed. The start-up and wake-up benches now run at reltol 1e-5: all 20
late-IREF runs at fast finished (1.958 to 2.074 us), where at 1e-4 3 and 5 of 10 stopped,
and the wake-up at fast finished 10 of 10, where at 1e-4 6 of 10 stopped 110 ns after PD fell
on the same device.

## bias_cell: the power-down receiver lost the channel's first operating point
With the power-down pulls in place, the idd bench's supply sweep failed its first point at
2.5 V at tt (gmin stepping, source stepping and the transient op all failed, on the bandgap's
XQA1). Without the pull on BOG it converged. The cause was the first PD inverter's PMOS
(0.5u/20u, about 2 uA): under gmin stepping's large shunts PDN was the last node to rise, so
at the middle of the homotopy the channel sat in power-down with its bandgap at zero current,
then had to start. A 2 um long pull on BOG passed at tt and fast but failed at slow. The PMOS
is now 0.5u/2u (14 to 39 uA with the pin low); the pin's level when undriven (2.07 to 2.85 V)
keeps it at 0.7 uA at most. idd then converged at all three corners on the schematics
(4.2201, 3.3821 and 5.7084 mA at tt, slow and fast, `signoff sim signoff/channel.toml idd
--schematic`).

The first `make crossings` with the modes then lost operating points at three crossings: idd
and flat at ss, wcs, 3.0 V, 105 C and loops at ss, bcs, 3.6 V, -40 C, each in the reloaded
deck's gmin stepping on the bandgap. PDI's pull-up (2u/0.5u) was still stronger than PDN's,
so gmin stepping lifted PDI first and the channel again passed through power-down. With PDI's
PMOS at 0.5u/10u, weaker than PDN's, all three converged (4.4347 mA, 0.2101 dB, offset loop
89.81 deg). Leaving the npn13G2 thermal nodes out of the reload's nodeset also made idd converge
there, but any other small change in the bias cell did as well, so that was not kept.

## Supply sweep: a 50 mV step lost at ff, bcs, 3.0 V, 105 C
The suppress bench's two channels lost the sweep's step from 2.75 to 2.8 V at that crossing
(Newton, then every homotopy, failed on the bandgap), where 10 mV steps reached 3.0 V with no
jump in any node. itl2 = 200 did not help. At 25 mV it passed, with the suppression and range
of 10 mV steps to 1e-8 (82.2611 and 82.0601 dB, 139 and 146 CPU-seconds), and benches/
solve.ngspice now steps 25 mV. The trim's and the model's sweeps keep 50 mV.

## Wake-up: the trim DAC's bias settled in 30 us
At slow, one part of two in the wake bench read 15.6 us against 10 us: 10 us after FAST fell
its output offset drifted from -0.08 to -1.41 mV and back. With every npn13G2's self-heating
off the trace was the same. A dump of every node showed the trim DAC's VUNIT at 0.61 V 4 us
after PD fell, 1.05 V at 10 us and 1.17 V at 30 us, against 1.22 V settled: one XMPD (about
0.26 uA) charged the 35 long unit gates through a four-unit diode, so the DAC's correction
current was still rising when FAST fell. With six XMPD units and 24 diode units each unit
still carries gm Vd / 40 (LSB 0.62896 mV against 0.62888 mV, model bench at tt), and the wake
bench read 1.72 to 3.11 us at tt, slow and fast on 10 parts each, with the offset within
0.19 mV of its final value after FAST fell.

## bias_cell: VCMREF mismatch at fast against the start-up band
In the sign-off run, sample 6 of 10 at fast settled with the outputs 33 mV below VDD - 0.8 V on
both ramps, outside the 30 mV band of row bias_startup, although its start-up completed in under
1 us. The bandgap's VCMREF spread was the cause: 9.3 mV sigma at fast over 30 samples of the
bias cell alone, of which the npn13G2 area draw gave 8.7 mV and the amplifier 5.2 mV (each with
mismatch on that group alone). Those figures come from scratch operating-point runs of the bias
cell that are not committed. Both reach VCMREF through R4/R7, the ratio that the PTAT share of
the 0.8 V drop needs, which is about 5.6 with Vt ln 8 across R7.

The fix runs Q1 at 8x Q2's current (XMP15 eight units of XMP16, R6 = R8/8), so Vt ln 64 lies
across R7 and R4/R7 halves. Resistors went to 2 um width. The first cut of that (mirror units
10u/10u, amplifier pair 80u/8u) brought the spread to 4.0 mV but left the bandgap loop with
9.8 deg at fast and -6.9 deg at slow: the ten mirror gates on BD behind XMP14's 1/gm, the
larger pair's gate on NB and the longer amplifier loads each added a pole under 5 MHz. Running
XMP14 at 8x current moved that pole up but the operating point at slow, -40 C no longer
converged. The kept cell has 5u/5u mirror units, the 40u/4u pair and a 4x larger XC2: 5.0 mV
sigma at fast in the same scratch runs, 64.1 deg (slow) to 70.3 deg (fast) in the loops bench,
and the startup bench (10 samples) meets bias_startup at tt, slow and fast, with the outputs
19.7 mV from VDD - 0.8 V at worst (second recorded attempt). With R6 now about 12 kohm, the
start-up branch's 2 uA lifted NA by only 21 mV and the amplifier took 4 us to slew XC2, so
start-up went from 0.9 to 3.9 us; the branch now pushes 8 uA (1.56 us at worst).

## model: the trim step of a nominal DAC against a mismatched part
make model-check compares the model's offset against code with make sweep's part (seed 1 at tt).
The block runs have no mismatch, so the model's step is the nominal 0.626 mV a code while that
part's is 0.596 mV (its DAC replica's own mismatch, 3 to 4% sigma), and the readings part by up
to 0.88 LSB at the end codes. The model takes the part's own offset at code 16 from its first
production reading; the step is left at the nominal value, since a per-part step would have to
come from the same transistor sweep that it is compared with.

## Second circuit fault: a thin margin
The swapped digits in the mixer loads (l=4.28u for 2.48u) raise R_L by 1.64x at tt (885 to
1448 ohm in the model bench), move the loop's corner from 30.0 to 49.1 kHz and bring the output
pole R_L C_L down to about 17 MHz at slow, where the flatness reads 1.09 dB against the 1 dB
limit. The fault is caught, but by 0.09 dB.

## make crossings: a trim sample reported failed by signoff sim
At ff_wcs_3v6_hot, with trim and startup in one `signoff sim`, sample 1 of the trim was reported
as "the command of bench trim exited with 1: NameError: name 'deck' is not defined", twice, while
that run's own command.log ends with its complete report (residual 0.0662 mV) and holds no
traceback. The same sample passes with trim alone in `signoff sim`, and a run of the script with
the same header and netlist exits 0. The NameError is not in the project's code. make crossings
now runs each sampled bench in its own sim; the sign-off runs, which judge trim and startup at
tt, slow and fast, have not shown it.

## Power-up settling on the model: 49.5 us at one crossing
The settle bench gives 37.0 us at tt, 40.0 us at slow and 34.5 us at fast, but 49.5 us at ss with
wcs passives, 3.0 V and 105 C (make crossings), against the 50 us stretch limit. The case starts
with the integrator wound up to an output limit, so most of the time is the integrator leaving
that limit through R_in and C_int, which are largest at wcs.

## Channel at fast: no operating point with the RF core extracted
With the gm_stage and the switching quad both extracted, the channel's operating point at fast
(ff, bcs, 3.6 V, 105 C) failed with the Sparse 1.3 solver, with or without the gm_stage's wire
resistance: dynamic and true gmin stepping, source stepping and the
transient fallback all failed, with the npn13G2 self-heating limiter receiving NaN. Either
block extracted alone converged, as did tt and slow with both, and so did fast at 27 C, at
3.3 V or with selft=0 on every npn13G2. A DC sweep of VDD from 0 V reached the same circuit
without trouble (BBP 2.8049 V at 3.6 V), so the operating point exists and the homotopies
lose it. Nodesets were tried and rejected: 39 channel nodes converged when rounded to 0.1 V and
failed when rounded to 0.01 V. A transient operating point with the supplies ramped over 10 us
and held to 200 us (ngspice's optran) gave BBP within 1 nV of the DC sweep, but only once IREF
came up with the supply: the fixture's ideal 50 uA source pushed its current into IREF while
VDD was near 0 V and stopped the ramp on a timestep error. IREF was then given the compliance
of a PMOS source (50u tanh(V(VDD, IREF) / 0.1 V), within 0.01 ppm of 50 uA at every bench's
operating point). With it, and the gm_stage's wire capacitance alone (below), the fast
operating point converges in gmin stepping again. The ramped transient stayed in the
configurations for one run and was taken out: in the trim bench, after it failed on a timestep
at 3.6 V and 105 C and the retry solved the point, every later reading of the part was
0.0000 mV. Only make gain-views uses it, for its view with the gm_stage's wire resistance.
With the compliance IREF the loops bench (twelve channels) still found no operating point at
fast, in any homotopy or in the transient fallback, after 17 minutes, and the trim's readings at
3.6 V and 105 C still failed (below). The channel's configuration therefore lists the offset
core's layout alone again, and the channel with the RF core extracted is not signed off; make
gain-views records what its layout costs in gain. On the schematic RF core the compliance IREF
then lost the suppress bench's operating point at fast in a CI run, so the fixture's IREF is the
ideal source again, as in the last landing.

## Gain bench: 28 minutes at fast with the gm_stage extracted with wire resistance
The gain bench ran 300 ns and read two periods from 100 ns. With the gm_stage's rc extraction
it took 28 minutes at fast against the 30-minute limit of a run. Fix: one settled period from
20 ns, which read 22.248 dB against 22.249 dB for the two later periods at fast on the
schematics (and 22.249 dB from 30 and from 40 ns).

## Quad fault: a base on the wrong LO line passed the Vce row
A planted layout slip that straps Q4's base to LON read a largest Vce of 1.411 V at fast on the
quad bench (1.328 V drawn correctly), under the 1.5 V limit: a quad that stops commutating
half of its current does not stress its devices. The bench also failed at first under the
fault, because signoff names an extracted net after a layout label when LVS does not match, and
the bench's probes of X and MID inside the quad were gone. Fix: X and MID are labelled in the
layout, and the quad bench prints the conversion gain through the drawn quad, held by a row of
the project's own at the specification's 20 dB: 22.21 dB drawn correctly at fast, 15.81 dB
with the slip. The fault is now aimed at a static-LO DC bench (steer, row quad_steering, at
least 90%): with the LO held in each state the drawn quad steers 99.7 to 99.8% of a
differential change in its emitter currents to the selected side, and 2.8 to 4.5% with the
slip, in 5 to 9 s a run against 165 s for the quad bench's transient at fast.

## Load-length fault after the quad was drawn
The planted load-length fault changed only the schematic. With the quad listed with its layout
in the channel, the channel benches simulate its extraction, so the patch would have failed LVS
and left every bench unchanged. The layout script also drew the loads' upper Metal1 strap at a fixed height, so a
longer load would have left its upper head unwired. Fix: the strap follows LOAD_L, and the
patch changes the length in the schematic and in the layout script alike. At slow, with the
quad extracted, the fault read 1.082 dB of flatness against the 1 dB limit (0.427 dB drawn
correctly), caught by 0.08 dB (0.09 dB before the quad was drawn).

## Channel run time with the gm_stage's wire resistance
With the gm_stage extracted with wire resistance (1352 resistors) in every channel bench, an
operating point at tt took 23.6 s against 10.0 s with the RF core on its schematic, and a trim
sample, whose 23 operating points each needed gmin stepping, took 18 minutes on a loaded
machine. The channel's spec check took 1054 s before, so it would have taken about 42 minutes,
past the 30 minutes CI may take. The channel's benches were then run with the gm_stage's wire
capacitance alone, which met the run time at tt, while the wire resistance was simulated on the
gm_stage's own bench (rows gm_vce_max and gm_gain) and by make gain-views. KLU was tried as the
solver (19.3 s against 23.6 s for Sparse 1.3 on one operating point with resistance), but with
the trim deck's reltol of 1e-6 its first operating point had not finished after 17 minutes, so
the channel stays on Sparse 1.3.

## Trim: no operating point at 3.6 V and 105 C with the RF core extracted
With all three blocks extracted, the trim bench's reading at 3.6 V and 105 C failed at tt and at
fast: gmin stepping, source stepping, the transient fallback and both retries (reltol 1e-5,
gmin 1e-10) all failed at the trim deck's tolerances (reltol 1e-6, vntol 1 nV), on both
samples tried. A DC sweep of the temperature from 27 C failed at its first point, 3.6 V and
27 C. The trim now reaches such a point by continuation, a DC sweep of the supply from 3.0 V
(where every held point converged) in 10 mV steps at the point's temperature and code, each
step starting from the last one's solution, and reads the output offset at the sweep's last
point; the sweep must reach the point's supply, or the trim fails. tests/test_reader.py covers
it on a stand-in session; on ngspice it was not run to its end here, since the runs were
stopped when the RF core came out of the channel's configuration.

## make gain-views at fast with the RF core extracted
doc/gain_views.md was made at commit 6ed23db, when signoff/channel.toml listed the RF core with
its layouts and solved with KLU. Run again with the generator that builds its own extracted
views (Sparse 1.3), eight of its nine figures came out the same to 0.01 dB, but the gain bench
at fast with the RF core extracted (wire capacitance alone) found no operating point: gmin and
source stepping and the transient fallback failed, as in the other channel benches at fast
(above). The record is left as made at 6ed23db.

## Channel with the RF core extracted: the operating point by a supply sweep
The fix for the two sections above. Every channel deck sources benches/solve.ngspice before its
first analysis. It sweeps vsupply up from 2.5 V to the deck's supply in 50 mV steps at loose
tolerance (reltol 1e-4, vntol 1 uV, abstol 1 pA), each step starting from the last one's
solution, writes every node of the last point with wrnodev, and loads the deck again with those
values as a nodeset (scripts/solved_deck.py drops the control block). The deck's own analyses
then converge from the nodeset at its own tolerances, with no homotopy. The trim reads each
point at the last point of such a sweep in its own session, since reloading would reset its
alters (dufel/nodeset.py). The route changes no device, source value, supply, temperature or
corner. A transient operating point is never used, so the unclamped optran ramp that gave the
trim's 0.0000 mV readings is gone (make gain-views no longer sets optran either).

Runs of signoff sim on a configuration that lists all three drawn blocks (wire capacitance),
at 6dbed42: idd, flat, noise, loops, suppress, model and settle at tt, slow and fast, and the
trim with two samples at each, all solved. The fast figures
are 5.711329 mA, 0.0289 dB, 82.40 and 82.17 dB, 0.191 dB, 89.86 deg for the offset loop and
1.11% for the model, and the trim's two parts read 0.184 and 0.265 mV after trim at fast, with
the readings at 3.6 V and 105 C and at -40 C solved.

With and without the route, at tt and slow, where gmin stepping still converges on the same
netlists (the decks of fae4875 for idd, flat, noise and suppress, and the one-channel loops
deck below with the two solve lines taken out), the figures agree: supply current, flatness
and all six phase margins to every printed digit, the noise penalty to 1.2e-9 dB, and the
suppression and range to 7.2e-6 dB. One trim reading at fast, 3.3 V and 27 C, read
-0.3788085552 mV by op and -0.3788085516 mV at the end of a sweep.

Attempts on the way, at fast on the idd bench unless named:
- A nodeset from an operating point with gshunt = 1 uS (which converges) failed: that point
  lies on the other branch of the fold, with the bias cell off (VCMREF 1.68 V against 2.81 V).
- A sweep from 0 V stopped at 0.01 V at slow (a bias-cell npn13G2 at zero current and -40 C).
  From 1.0 V, the trim's sweep at tt and 105 C failed its first point. 1.5 V and 2.5 V passed
  everywhere they were tried; 2.5 V was kept because the suppress bench at slow took 4.4
  minutes from there against 6.9 minutes from 1.5 V.
- The suppress bench's sweep at its own tolerances (reltol 1e-6, abstol 1e-14) failed at 2.27 V
  at fast. The cause is the open reference channel (its integrator open, its input at zero):
  the same sweep without that channel passed, and the open channel alone failed at the same
  supply. Tolerances set in the deck's text override a control block's option, so the deck now
  sets its tolerances in the control block after each solve.
- The suppress bench's load states (20 mV, +50 mV, -50 mV) did not converge from the nodeset of
  the balanced state, because the open channel's integrator swings to a rail, so each state
  is solved from its own sweep.
- The sweep's files are written by a Python script called with ngspice's shell command, since
  ngspice takes a '>' in a shell line as its own redirection and splits quoted sed expressions.

## Loops bench: twelve channels coupled through their trim pins
The loops bench opened each of its six loops in a channel of its own, two channels a loop.
With the RF core extracted its supply sweep took 5 to 6 minutes at a corner, so the bench now
opens every loop of one channel with a 0 V source in series and a 0 A source at the sense side,
and runs twelve AC analyses, each driving one source. At tt the one-channel bench read the
mixer common-mode loop 0.11 deg lower, the OTA's CMFB 0.005 deg higher and the integrator loop
0.14 deg higher than the twelve channels. Giving each of the twelve copies its own 1 kohm
trim-pin resistors, in place of the fixture's five shared ones, made the twelve-channel bench
read exactly the one-channel figures (72.3141, 70.3155 and 74.8122 deg), so the difference was
coupling between the copies through their shared trim-pin nets. The bench now takes 12 to 14 s
a corner against 30 to 37 s for the twelve channels by gmin stepping.

## LO leakage offset: 2.03 mV before the RF core was drawn, 0.69 mV after
The stretch row lo_leakage_offset read 2.031 mV at tt at 752ee8e and 0.689 mV at fae4875.
The change was a18532e, where the gm_stage and switching quad schematics lost their wire-load
capacitors. Putting elements back one group at a time in the fae4875 netlist: the gm_stage's
base loads CWBP/CWBN (20 fF) alone gave 1.308 mV, 40 fF on CP/CN alone 1.492 mV, the emitter
loads 0.714 mV and the LO-pin loads 0.658 mV; the fixture's IREF, the leak deck and the rppd
shapes moved nothing. The leaked LO reaches RFP almost in quadrature with the LO at the quad's
bases, so the offset is about 21 mV (the response to an in-phase leak of the same size) times
the sine of a small phase error, and each of those loads adds about 2 degrees of delay in the
RF path: 1.9 deg off the null at fae4875 against 5.8 deg at 752ee8e. The figure therefore
follows the wiring delay. With the RF core extracted it read 2.90 mV (wire capacitance) and
3.74 mV (with the gm_stage's wire resistance) at the commits that simulated it.

## Suppress bench at ss, bcs, 3.0 V, -40 C: no operating point at abstol 1e-14
In make crossings the suppress bench's supply sweep reached 3.0 V, but the reloaded deck's first
operating point at its own tolerances (reltol 1e-6, vntol 1 nV, abstol 1e-14 A) did not converge
from the nodeset, and gmin and source stepping and the transient fallback ran past 30 minutes.
With itl1 = 400 it failed the same way. With abstol 1e-12 A, the trim deck's value, it converged
directly and read 89.139 and 88.969 dB, the figures of that crossing before the RF core was
drawn. At tt, slow and fast abstol 1e-12 A gave the suppression and range of abstol 1e-14 A to
1e-5 dB (89.08665 and 88.9164, 93.16213 and 93.00195, 82.39921 and 82.17323 dB), so the
bench now uses it.

## CI run time: 174 CPU-minutes against 150
The clean-clone CI run of db90b92 took 25.0 minutes and 174 CPU-minutes on 8 cores, all four
configurations SIGNOFF PASS. Attempts to bring it to 150 CPU-minutes:
- The vce bench reads one settled 10 MHz period from 20 ns (120 ns in place of 200 ns), the
  leak bench 25 ns from 20 ns (45 ns in place of 150 ns), the gm bench solves with KLU, and the
  quad's planted fault runs on a DC bench (steer): about 59 CPU-minutes less by the benches'
  own runs, with every row's figure within 0.1 mV and 0.43% of ripple of the old windows.
- KLU in the vce and leak decks saved a quarter and a third of their time, but at ff, wcs,
  3.0 V, 105 C the vce bench's supply sweep then failed its first point (singular matrix), where
  Sparse 1.3 solves it, so both are back on Sparse 1.3.
- A largest time step of 8 ps in place of 4 ps in the gain, vce, gm and quad transients saved
  5 to 20% of their time but moved the conversion gain by 0.09 to 0.10 dB (24.846 against
  24.942 dB at tt), over the 0.05 dB allowed, so it was not kept.
- noopiter in the trim's sweeps saved a fifth of the trim (two parts at fast: 138 against 177
  CPU-seconds, run side by side).
The trim (32% of the run) is the largest share. Its cold sweeps take about 6 s each against
1.3 s at 27 C. A nodeset per held point, with an operating point in place of each sweep, read
the same offset to 0.1 nV in a third of the time in a scratch run, but needs a reload of the
deck at each held point; it is not built.

## Power-down and fast-mode pins: pulls over 1 uA
The PD pull-up, 0.5u/40u, drew 1.15, 1.05 and 1.20 uA at tt, slow and fast with PD driven low
(pd bench) and 1.81 uA at ff, 3.6 V, -40 C on the device alone. At 0.5u/80u it draws 0.57,
0.52 and 0.60 uA, and 0.91 uA at ff, 3.6 V, -40 C; the undriven pin then sits lower, and the
undriven power-down current at fast rose from 1.62 to 2.53 uA. The FAST pull-down, 0.5u/40u,
drew 3.93, 3.65 and 4.00 uA with FAST driven high, and 7.1 uA at ff, 3.6 V, -40 C. It is now
four 0.5u/100u gates in series, 0.41 uA at ff, 3.6 V, 105 C and 0.71 uA at ff, 3.6 V, -40 C
(a DC deck of the device alone at each corner).

## FAST switches: 3.2% of R_f at fast
At 21u/0.45u the switch's on-resistance was 3.19% of R_f at fast (ff and bcs passives take R_f
to about 10 kohm). At 27u it is 1.80, 1.51 and 2.49% at tt, slow and fast and 2.69% at ss,
wcs, 3.0 V, 105 C (fast bench).

## Fast bench: a third supply sweep in one run
The first fast bench solved FAST high, then FAST undriven, then FAST low, each through the
supply sweep, in one ngspice run. The third sweep stopped at its 2.5 V start at tt, and at ss,
wcs, 3.0 V, 105 C the FAST-low point, reached from the undriven one by moving the pin, fell
into a failed transient operating point. The undriven comparison is now a run of its own
(`.param undriven=1`): it solves FAST low through the supply sweep, then sweeps the pin's level
to mid-rail and loads the last point as a nodeset. It read 3.7e-5 and 1.1e-4 % at tt and at
ss, wcs, 3.0 V, 105 C.

## Leaving fast mode kicked the outputs' common mode by 120 mV
In the wake bench at fast, the output common mode left its 30 mV band for a few nanoseconds
as FAST fell (108.6 to 129.7 mV, 10 samples), so the wake-up time read 5.005 us, the moment
FAST fell, on every part. The last inverter of the FAST receiver (4u/0.5u PMOS) switched the
two 27 um PMOS gates in a few nanoseconds, and their gate charge reached BBP and BBN, whose
common mode has only its wire and device capacitance. With a 0.5u/10u PMOS FASTB rises in
80 ns (10 to 90%, fast) and the kick is 7.0 to 8.6 mV; the wake-up then reads 2.49 and 2.76 us
(two samples) and the release step 0.013 to 0.015 mV.

## Model: the fast high-pass corner 9 to 10% low
The model's one-pole OTA adds 1/(2 pi f_unity), about 14 ns, to the integrator's time
constant: 0.7% of R_in C_int, but 11% of the fast-mode constant. The transistors show no such
delay (the integrator's capacitance reads 7.511 pF at 10 kHz in both modes, and the corner
rises 17.2 times, the resistance ratio), so the OTA's phase lag comes from a higher pole. The
model reads the fast corner 9.1% low at tt on the schematics and 10.2% low with the drawn
blocks extracted (model bench), inside the 15% row. A two-pole OTA model would remove it but
would move the normal-mode figures; it is not built.

## Model parameters at 105 C: a singular matrix
`make model-check` failed after the mode pins were added: at tt, 3.3 V, 105 C the servo deck's
first operating point printed "singular matrix" on a bandgap transistor during gmin stepping,
which the parameter reader treats as a failure (a batch run of the same deck converged). The
servo deck is now solved from a nodeset of its supply sweep, as the channel decks are, and its
load level follows the supply. The parameters at 105 C then read directly, and the model bench
at tt read 0.65% and 10.2% (normal and fast corners, drawn blocks extracted).

## CI run time with the modes
The clean-clone CI run of 140ac6f took 32.9 minutes and 253 CPU-minutes on 8 cores, over the 30
minutes and 150 CPU-minutes that CI should take. By the channel's run folders the start-up
bench had doubled to 62 CPU-minutes at reltol 1e-5, the wake bench took 27.5 and the trim 80.
Two attempts so far:
- The start-up bench runs at reltol 1e-5 only with a late IREF; the ramps with IREF present
  stay at 1e-4 (20 runs at fast on two samples finished, late IREF 1.97 to 2.03 us as at 1e-5).
- The wake bench's power-down phase is 3 us in place of 9 us before PD falls.
The CI run of 748ed8a with both took 41.8 minutes and 325 CPU-minutes, but the switching quad's
unchanged spec check took 712 s there against 528 s in the run before, so the machine was about
a third slower and the two runs do not compare; by its run folders the start-up bench's share
fell from 25% to 23% of the channel. The trim (37%, about 4 CPU-minutes a part in that run) is
the next place to look: its part took about 70 CPU-seconds before the modes. The run of 8211d65, with
the power-down pull-ups and the pd bench's Vce row, took 41.5 minutes and 319 CPU-minutes.
The run of 273a036, with the RF core's release sequence and the wake_vce_max and
startup_vce_max rows, took 63.0 minutes and 447 CPU-minutes. By its run folders the start-up
bench is 31% of the channel (93 runs), the trim 23% and the wake bench 20% (33 runs): while the
stack takes its current saturated with its bases at VDD, ngspice steps at 10 to 20 ps, and a
wake-up at slow took 8.4 to 17.7 minutes. Not yet tried: a shorter saturated phase at slow, and
reltol 1e-4 for the wake-up, which has not run since the release sequence changed the order
in which the tail current and the bases come up.

## Modes at the corner crossings: one release run without an operating point
`make crossings` was not run again after the modes were added. The pd, fast and wake benches
alone ran at the eight crossings of scripts/crossings.py with two samples (`signoff sim
build/crossings/crossings.toml pd fast wake --samples 2`, at 3c2e090, 53 CPU-minutes). Every
figure met its row: FAST-high corner 367 to 660 kHz, step settled in 0.72 to 1.31 us, phase
margin 86.9 deg at least, wake-up 1.93 to 3.58 us, power-down current 0.066 uA and 2.48 uA
undriven at most, release step 0.013 to 0.038 mV. One release run, ff, wcs, 3.6 V, 105 C,
sample 2, found no operating point in its reloaded deck (gmin and source stepping and the
transient op failed after the supply sweep), so that row gave no value there. Not fixed.

## Power-down: up to 2.55 V collector-emitter on the gm_stage
With PD high no current flows in the RF stack. The rhigh loads hold BBP and BBN at VDD, but the
gm_stage's base bias VB (its follower and sink both off) and the quad's VQB (XMP2 and the
follower XMPF both off) were held by nothing, so the emitters, CP and CN floated on leakage and
stored charge. On the pd bench at 3.6 V the gm_stage read 2.34, 2.01 and 2.55 V at tt, slow and
fast 20 us after the pin was released (drawn blocks extracted, at 51f1413), and a DC point of
the whole channel with PD high put 3.51 V on the quad at tt. The vce bench and the blocks' own
Vce rows read the channel only in operation, and the pd bench read only the supply current.

A PMOS on PDB now lifts VB to VDD in power-down, and another lifts VQB. The first fix held VQB
alone, and after a supply ramp with PD high (the wake bench's power-down phase) the follower's
gate Y sat low, so XMPF drew 65 uA through the VQB pull-up at fast and VQB stopped at 3.42 V.
A third PMOS holds Y at VDD.

With the pull-ups the quad bench (signoff/switch_quad.toml) lost its operating point at fast:
gmin stepping, source stepping and the transient fallback all failed on the extracted quad,
which passed on its schematic and before the pull-ups. The quad and gm benches still solved by
gmin stepping alone, whose path at fast is marginal (see the kit notes on npn13G2
self-heating). Weaker pull-ups gave no cure: at 0.5u/2u the bench passed, at 1u/4u (the same
W/L, drawn because a 0.5 um finger put the drain's Metal2 0.17 um from the gate's, M2.b) it
failed again, and at 1u/4u the quad read 1.63 V during the wake bench's supply ramp at fast,
where the 2u/0.5u pull-ups hold it to 1.14 V. The pull-ups stay 2u/0.5u, and the quad bench
now solves through the supply sweep and nodeset of benches/solve.ngspice, as the channel
benches do. Its sweep starts at 3.0 V, since the bench runs at 3.6 V only and the first point
found no operating point at fast from 2.5 V or 2.75 V (from 2.0, 2.25 and 3.0 V it passed, and
before the pull-ups it failed from 2.5 V too). The gm bench, whose gm_stage is extracted with
wire resistance under KLU, ran out of memory on the reloaded deck, so it keeps gmin stepping,
which passes at tt, slow and fast with the pull-ups. With the bases at VDD the emitters and collectors settle
within a few hundred millivolts of it: on the pd bench the gm_stage reads at most 0.12 V and
the quad 0.51 V at tt, slow and fast, and the largest Vce is the bias cell's start-up sense
devices (collector SC, held by the cascode XMN12 at V(IREF) less a threshold), 1.03 to 1.09 V.
A DC point of the bias cell alone with PD high puts SC at 0.93 to 1.21 V over the three corners
and the crossings ff, bcs, -40 C and ss, wcs, 105 C, and near 0 V with IREF removed. The clean-clone
CI run of 8211d65 reads the row pd_vce_max at 1.06, 1.03 and 1.09 V (tt, slow, fast), and the
pd bench at 3.6 V by hand at 4d1da10 reads 0.92 V at ff, bcs, -40 C and 1.21 V at ss, wcs, 105 C.

## Wake-up and power-up: up to 2.57 V collector-emitter on the quad
No row read Vce during a transient. The wake and start-up benches now read every npn13G2's Vce
over the run (rows wake_vce_max and startup_vce_max, 3.6 V), and before any repair they read
2.569 V at fast and 2.299 V at tt from PD falling, and 1.576 V at fast over a 1 us power-up ramp,
all on the quad (by hand at 455a530, drawn blocks extracted, no mismatch). Node voltages at fast
gave two causes. As PDB rose, IQUAD came up, and its NMOS sinks pulled the quad's MID, X and Y
down before its PMOS sources, mirrored through PG, were on: the follower's gate Y fell to 0.12 V
and VQB to 1.45 V, against 2.36 V settled, and the tails then pulled CP and CN down with BBP and
BBN still near VDD. After that the bandgap took about 1.5 us to start, VCMREF sat at VDD, and
the common-mode loop held the loads at 3.27 V while the quad's emitters were at 1.71 V.

The first form of the shared reading sourced a script holding a save command before the run;
ngspice ran it without error but saved none of those nodes, and every Vce vector was missing
(wake bench by hand at tt and fast). The script now sets the node list as a variable, and each
deck saves it itself.

Attempt 1: the bias cell holds the RF core in power-down until a copy of VCMREF's current
passes 2 uA from IREF, releases IQUAD at once and the rest of the RF core (PDB, IGM, ITAIL, the
tail amplifier) about 0.2 us later, so the quad's sources are on before its pull-ups let go.
VQB no longer undershot and the plateau was gone, but wake_vce_max read 1.744 V at fast for
about 6 ns: with the bases at their operating levels and the collectors at VDD, the quad at
its first few hundred microamperes sees VDD - VQB + Vbe, about 1.7 V, until its current has
brought the loads down.

Attempt 2: the current lines (IQUAD, IGM, ITAIL and the tail amplifier) are released together,
and PDB, which holds the bases of the gm_stage and the quad at VDD, about 0.2 us later. The stack
takes its current with every base at VDD, saturated for that time, while the loads fall to
VCMREF under the common-mode loop, and the bases then fall to their operating levels with the
collectors already there. By hand at 3.6 V: wake_vce_max 1.161, 1.142 and 1.222 V, and
startup_vce_max 1.162, 1.103 and 1.223 V at tt, slow and fast. The release had a latch then
(a second copy of VCMREF's current switched in while the core ran), and the trim bench's
operating point failed at fast (gmin stepping, source stepping and the transient
fallback all failed at 2.5 V, 27 C, from `option noopiter`).

Attempt 3: no latch, the copy at half XMN10's width so that the release comes at about half
of VCMREF's drop rather than 70 to 82%, and PDB later, so that VCMREF has moved further by then.
The trim bench's operating point still failed at fast. On a copy of that run, PDB taken from the
pin receiver passed and PDB from the release chain failed, so the chain's nodes that are low in
operation (RFOFF, RFDI) were given weak PMOS, as PDI had for the same reason (above), and the
trim bench's operating point passed. The weak PMOS lowered the DLY inverter's threshold, so PDB
came only 0.15 us after the current lines, and at fast wake_vce_max read 1.318 V. The gm bench
(gmin stepping, no supply sweep) then found no operating point at slow: the comparator's PMOS
reference, gated by PG, pulled RDYN up early in gmin stepping and held the RF core off. The
comparator now has the bandgap's copy as a PMOS on BD pulling READY up against an NMOS
reference on SB, so that gmin stepping finds the RF core running, with READY inverted into
RDYN by a weak-PMOS inverter; DLY has 1 pF. The gm bench then solved at tt, slow and fast, and
the trim bench's operating point at fast. By hand at 3.6 V on the final circuit (one run a
corner, no mismatch): wake_vce_max 1.160, 1.143 and 1.222 V and startup_vce_max 1.161, 1.149 and
1.223 V at tt, slow and fast; the release comes at 53, 60 and 45% of VCMREF's drop and PDB 0.40,
0.47 and 0.32 us after it.

The clean-clone CI run of 656cdda then lost the quad bench's operating point at fast
(signoff/switch_quad.toml): the supply sweep's first point, 3.0 V, failed gmin stepping, source
stepping and the transient fallback. On copies of that run folder the first point passed from
2.0, 2.25 and 3.3 V and failed from 2.5 and 2.75 V at fast, and passed from 2.0 and 3.3 V at tt
and slow. The quad bench's sweep now starts at 3.3 V (273a036). That CI run was stopped once
the core, switch_quad and gm_stage configurations had ended (core and gm_stage SIGNOFF PASS).
