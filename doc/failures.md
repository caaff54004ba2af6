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
operating point at slow sat in dynamic gmin stepping for over 15 minutes.
