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
The block bench measured 24.0 dB at tt, about 4 dB under (2/pi) R_L / (r_e + R_E). The
cause is not yet found; it still passes the 20 dB row at every corner (21.6 dB at fast on the
block bench).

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
