# dufel-servo

dufel-servo is a hard macro on IHP SG13G2: one 5 GHz WLAN direct-conversion channel whose
baseband DC offset is nulled by a differential-mode integrator loop around the mixer loads.
The loop's own residue, the OTA's input offset, is removed once in production by a 5-bit
trim code at 27 C and 3.3 V, and the code is then held over 3.0 to 3.6 V and -40 to 105 C.
Two mode pins power the channel down (PD) and raise the loop's high-pass corner about 17 times
for fast settling after wake-up or a gain step (FAST).

```
            RFP/RFN              LOP/LON
               |                    |
         +-----v-----+        +-----v-----+   BBP/BBN (2 pF across)
 IREF -->|  gm_stage |------->|switch_quad|------+------------------> out
         +-----------+        | rhigh R_L |      |
               ^              +-----^-----+      |
               |                    |            |
         +-----+-----+        +-----+-----+      |
         | bias_cell |------->|  cm_loop  |<-----+ (output common mode)
         +-----------+        +-----------+      |
               |              +-------------+    |
               +------------->| offset_core |<---+ (R_in, integrator, steering pair)
                              +------^------+
                        TRIM[4:0] -->| trim_dac |
```

## Results

The channel figures below are from the clean-clone CI run of commit 273a036 (2026-12-24, `bash
.ci/run` with an empty HOME on 8 cores), in which every configuration ended SIGNOFF PASS, with
PD and FAST low on every specification row but the modes' own.
Every channel bench simulates the offset core, the gm_stage and the switching quad extracted
from their layouts with wire capacitance, and the bias cell, common-mode loop and trim DAC on
their schematics (signoff tags such figures schematic). The corners are tt (3.3 V, 27 C), slow
(ss, wcs passives, 3.0 V, -40 C) and fast (ff, bcs passives, 3.6 V, 105 C). Mismatch rows use 10
fixed-seed samples a corner. The model and settle rows are figures of the Verilog-A model.

| Row | Limit | Figure | Bench, view |
|---|---|---|---|
| residual offset after trim, code held over supply and temperature | at most 2 mV | 0.394 mV (slow, sample 9; 30 parts) | trim, extracted blocks |
| same, typical process alone | at most 2 mV | 0.325 mV (10 parts) | trim, extracted blocks |
| offset before trim, printed | none | up to 2.62 mV | trim, extracted blocks |
| suppression of a 20 mV load-mismatch offset | at least 40 dB | 82.4 dB (fast) | suppress, extracted blocks |
| suppression of +50 and -50 mV, the smaller | at least 40 dB | 82.2 dB (fast) | suppress, extracted blocks |
| conversion gain, 5.25 GHz to 10 MHz, 2 pF, extracted RF core | at least 20 dB | 24.94, 27.36 and 22.05 dB (tt, slow, fast) | gain, extracted blocks |
| same, RF core on its schematic (record) | none | 25.14, 27.56 and 22.25 dB (tt, slow, fast) | make gain-views at e26c06f |
| baseband flatness, 312.5 kHz against 10 MHz | at most 1 dB | 0.44 dB (slow) | flat, extracted blocks |
| largest npn13G2 collector-emitter at 3.6 V, in operation, in power-down and through wake-up and power-up | at most 1.5 V | 1.33 V in operation (fast); 1.09 V with PD high (fast, row pd_vce_max); 1.22 V from PD falling and over a 1 us power-up ramp (fast, rows wake_vce_max and startup_vce_max) | vce, pd, wake and startup, extracted blocks |
| largest npn13G2 base-collector forward voltage, own supply (printed) | none | 0.55 V (slow, 3.0 V) | vce, extracted blocks |
| phase margin, offset loop | at least 55 deg | 89.8 deg (slow) | loops, extracted blocks |
| phase margin, mixer common-mode loop | at least 45 deg | 64.0 deg (slow) | loops, extracted blocks |
| phase margin, OTA common-mode feedback | at least 45 deg | 60.0 deg (fast) | loops, extracted blocks |
| phase margin, OTA common-mode feedback, core alone | at least 45 deg | 59.7 deg (fast) | core, extracted (signoff/core.toml) |
| phase margin, integrator loop | at least 45 deg | 61.3 deg (fast) | loops, extracted blocks |
| phase margin, bias tail amplifier | at least 45 deg | 86.5 deg (slow) | loops, extracted blocks |
| phase margin, bias bandgap amplifier | at least 45 deg | 63.2 deg (slow) | loops, extracted blocks |
| start-up on 1 and 100 us ramps, 10 parts a corner | at most 10 us | 1.71 us (slow, sample 6); outputs within 15.4 mV of VDD - 0.8 V | startup, extracted blocks |
| start-up with IREF 10 us after VDD (stretch) | none | up to 2.06 us (fast, sample 10); all 30 runs finish at reltol 1e-5 | startup, extracted blocks |
| supply current at typical, 3.3 V | at most 6 mA | 4.23 mA | idd, extracted blocks |
| model high-pass corner against transistors, tt | within 15% | 0.65% | model, the model against the extracted channel |
| LO leakage offset (stretch, printed) | none | 2.96 mV at tt | leak, extracted blocks |
| loop noise penalty at 1 MHz (stretch) | at most 0.5 dB | 0.32 dB (slow), a .noise estimate | noise, extracted blocks |
| power-up settling to 1 mV, on the model (stretch) | at most 50 us | 40.0 us (slow); 49.5 us at ss, wcs, 3.0 V, 105 C in the crossings | settle, model |
| gm_stage: largest Vce at 3.6 V, wire resistance extracted | at most 1.5 V | 1.21 V (fast) | gm, extracted (signoff/gm_stage.toml) |
| gm_stage: conversion gain at 3.6 V, wire resistance extracted | at least 20 dB | 21.88 dB (fast) | gm, extracted (signoff/gm_stage.toml) |
| switch_quad: largest Vce at 3.6 V | at most 1.5 V | 1.33 V (fast) | quad, extracted (signoff/switch_quad.toml) |
| switch_quad: conversion gain at 3.6 V | at least 20 dB | 22.21 dB (fast) | quad, extracted (signoff/switch_quad.toml) |
| switch_quad: share of the emitter current steered, static LO | at least 90% | 99.71% (fast) | steer, extracted (signoff/switch_quad.toml) |

Rows of the modes, from the same run (signoff/channel.toml, the project's own rows):

| Row | Limit | Figure | Bench, view |
|---|---|---|---|
| supply current, PD high, IREF applied and not counted | at most 5 uA | 0.064 uA (fast) | pd, extracted blocks |
| same, PD undriven (1 Mohm to mid-rail) | at most 5 uA | 2.48 uA (fast) | pd, extracted blocks |
| largest npn13G2 collector-emitter, PD high and then undriven, 3.6 V | at most 1.5 V | 1.09 V (fast), the bias cell's start-up sense devices (1.06 and 1.03 V at tt and slow) | pd, extracted blocks |
| high-pass corner, FAST high | 330 to 900 kHz | 475 to 496 kHz (fast, tt) | fast, extracted blocks |
| phase margin, offset loop, FAST high | at least 55 deg | 87.0 deg (slow) | fast, extracted blocks |
| 20 mV offset step settled to 1 mV, FAST high | at most 1.5 us | 1.01 us (fast) | fast, extracted blocks |
| offset step when FAST falls, 10 parts a corner | at most 0.5 mV | 0.042 mV (slow, sample 1) | fast, extracted blocks |
| high-pass corner, FAST undriven, against FAST low | at most 10% | 8e-5 % (fast) | fast, extracted blocks |
| wake-up, PD falls with FAST high for 5 us, 10 parts a corner | at most 10 us | 3.07 us (slow, sample 1) | wake, extracted blocks |
| largest npn13G2 collector-emitter from PD falling, 3.6 V | at most 1.5 V | 1.22 V (fast); 1.16 and 1.14 V at tt and slow | wake, extracted blocks |
| same over a 1 us power-up ramp and after it, 3.6 V | at most 1.5 V | 1.22 V (fast); 1.16 and 1.15 V at tt and slow | startup, extracted blocks |
| model fast high-pass corner against transistors, tt | within 15% | 10.2% | model, the model against the extracted channel |
| wake-up on the model (stretch) | at most 10 us | 2.74 us (fast) | settle, model |

The LO leakage offset read 2.03 mV at tt before the RF core was drawn (752ee8e) and 0.69 mV in
the CI run of fae4875, where the RF core's schematics had lost their wire-load capacitors
(a18532e). The leaked LO reaches RFP almost in quadrature with the LO at the quad's bases, so
the offset is about 21 mV times the sine of a small phase error, and the gm_stage's 20 fF base
loads and the 40 fF on CP and CN each add about 2 degrees of delay in the RF path. With the
RF core extracted it reads 2.96 mV over the leak bench's window from 20 ns (2.90 mV over the
older window from 100 ns, where the offset loop has removed a little more of it). The noise
penalty with the RF core extracted is 0.32 dB at slow against 0.25 dB on the schematic RF core.

The OTA's open-loop DC gain is printed by the loops bench (ota_gain_db) and the common-mode PMOS
saturation margin by the suppress bench at every corner (cm_margin_v). The vce bench also prints
the 2 f_LO common-mode ripple at the outputs, the LO pins and CP/CN. A .noise figure from this kit
is an estimate, since the kit's rhigh and sg13_hv noise models are known to be weak. Every row
of the specification is built and met. signoff/pending, which `make test` prints before the
runs, holds the CI run time, which is over its target (doc/failures.md). The case with IREF
arriving 10 us after VDD, and the wake-up, run at reltol 1e-5: at 1e-4, before the RF core's
release sequence, ngspice's step control lost the saturation edge of the gm_stage as the tail
current arrived ahead of the quad's base bias, and 3 to 6 of 10 runs at fast stopped
(doc/failures.md); 1e-4 has not been tried since. The pd bench reads the whole channel at its
VDD pin; it cannot split the current by block, since the blocks share the channel's VDD net.

Records made outside CI, each by its make target and committed with its generator:

| Record | Target | Result |
|---|---|---|
| every bench at eight corner crossings (doc/crossings.md) | `make crossings` | made before the modes were added and not run again since (the script now also runs the pd, fast and wake benches); all three drawn blocks extracted, every row met: largest Vce 1.390 V (ss, wcs, 3.0 V, 105 C, run at 3.6 V), smallest gain 21.99 dB and smallest suppression 82.06 dB (ff, bcs, 3.0 V, 105 C), power-up settling on the model 49.5 us (ss, wcs, 3.0 V, 105 C); made at 6bdd3dc to bc1a763 (the vce bench ran with KLU at six crossings, which gives Sparse 1.3's figures to the printed digit), 4.7 CPU-hours and 54 minutes on 8 cores |
| the gain bench on the RF core's schematic, extracted, and extracted with the gm_stage's wire resistance, at tt, slow and fast (doc/gain_views.md) | `make gain-views` | extracted 24.94, 27.37 and 22.05 dB at tt, slow and fast against 25.14, 27.56 and 22.25 dB on the schematic (0.19 to 0.20 dB of layout cost), 24.80, 27.23 and 21.90 dB with the gm_stage's wire resistance; made at e26c06f, 56 CPU-minutes |
| trim of 100 mismatched parts at tt (doc/mismatch.md) | `make mismatch` | worst residual 0.41 mV; 0.94 mV sigma before trim; made at a745cd2 with the RF core on its schematics and not run again since |
| offset against all 32 codes at -40, 27 and 105 C on one part (doc/trim_sweep.md) | `make sweep` | step 0.589, 0.596 and 0.608 mV a code; a by-hand run on the schematic blocks, made at a745cd2 |
| the model against the transistors at tt (doc/model_check.md) | `make model-check` | high-pass corner 30.06 kHz against 30.23 kHz (0.57%, schematic core); offset against code within 0.88 LSB of make sweep's part |
| every figure above, tagged model, schematic or extracted, with its plots (doc/datasheet.md) | `make datasheet` | made from the clean-clone CI run of 273a036 |

## The drawn blocks

Three blocks are drawn, each by a short klayout.db script in layout/ that places the kit's PCells
one at a time and wires them with explicit paths (layout/canvas.py holds the drawing helpers the
three share). `make layout` writes build/gds/BLOCK.gds, which is never committed, and
doc/BLOCK_layout.png. Each block's configuration checks DRC, LVS and extraction and runs its own
bench on the extraction. The drawn cells' schematics carry no wire loads, since their
extractions hold them.

signoff/channel.toml lists all three drawn blocks with their layouts, so every channel bench
simulates the offset core, the gm_stage and the switching quad extracted with their wire
capacitance. The gm_stage's wire resistance is simulated on its own bench, because in every
channel bench it would more than double the run time, and its cost in gain is recorded by `make
gain-views`.

With the RF core extracted, ngspice's homotopies lose the channel's operating point at fast (a
fold in gmin stepping where the gm_stage turns on, then NaN from the npn13G2 thermal nodes). Every
channel deck, and the quad bench of the switching quad's own configuration, therefore sources
benches/solve.ngspice before its first analysis. It sweeps the
supply up from 2.5 V in 25 mV steps, each step starting from the last one's solution, and loads
the deck again with a nodeset of every node at the sweep's last point, so that the deck's own
analyses converge from there. At tt and slow, where gmin stepping still converges, the figures
with and without this step agree to every printed digit (doc/failures.md).

**Offset core** (231.6 x 75.9 um; signoff/core.toml, bench core, the CMFB phase margin on the
extracted core alone). The integrator OTA, its common-mode feedback and the steering pair. The
input pair is split into four quarters in an ABBA row, and the loads, Miller networks, steering
pair, R_in and C_int are matched pairs side by side. The capacitors lie over the device rows.
The fast-mode resistors R_f and their two PMOS switches sit at the right end of the PMOS row,
with FASTB on the track farthest from INP and INN.

![offset core layout](doc/offset_core_layout.png)

**gm_stage** (183.0 x 79.2 um; signoff/gm_stage.toml, bench gm, extracted with wire
resistance; its rows gm_vce_max and gm_gain hold the largest Vce and the conversion gain
through it at 3.6 V). The tails XMTP and XMTN are interdigitated finger by finger in one row with two
dummies at each end and the reference XMREF at the centre. The eight npn13G2 sit in one row P N N
P P N N P, each with its rppd ballast below it, over the emitter bridge XCE, with the input
capacitors at the sides. Each emitter reaches its ballast and XCE's plate through via arrays at
every level; the script prints each path's series resistance from the kit's sheet and via
resistances: 1.00 to 1.02 ohm a path, four paths in parallel a side, 0.25 ohm on EP and on EN
against the 1.5 ohm budget of the architecture. signoff extracts no resistance in the wires to
an npn13G2 terminal (its note says so), so that printed figure stands in for the part of the
emitter path that the extraction leaves out. The power-down pull-up on VB (XMPU, gate PDB) sits
in an NWell of its own above the bias row.

![gm_stage layout](doc/gm_stage_layout.png)

**Switching quad** (110.46 x 45.38 um; signoff/switch_quad.toml, bench quad). Q1 Q2 over Q4 Q3 as a
cross-coupled quad, the two rhigh loads side by side, the LO lines to the bases of equal length
from the centre line, CP, CN, BBP and BBN short and equal on both sides, the LO feeds and their
decoupling mirrored about the quad. The quad bench also prints the conversion gain through the
drawn quad, held at the specification's 20 dB by a row of the project's own (quad_gain). The
steer bench holds the LO static in each state and reads how much of a differential change in
the emitter currents the drawn quad steers to the selected side, held at 90% by the row
quad_steering, which catches a quad that stops commutating in a short DC run. X and MID are
labelled so that the benches can probe them on a copy with a layout fault. The mid-span
divider's power-down switch (XMDS, gate PDB) sits in the upper NMOS row beside the mirror, and
the power-down pull-ups on VQB and Y (XMPU, XMPUY) at the right end of the PMOS row.

![switch_quad layout](doc/switch_quad_layout.png)

Not extracted: wire inductance (the architecture's estimate is about 0.1 nH for 100 um of RF line
at 5.25 GHz, 3.3 ohm in quadrature with about 22 ohm of emitter impedance a side, about 0.1 dB
of gain); wire resistance on the nets at npn13G2 terminals (the printed emitter-path figure
stands in); and the connections between blocks at the channel level, which are not drawn and
whose estimated wire loads the channel's netlist carries.

## The model

model/channel.va is the offset loop in Verilog-A, compiled by OpenVAF, in differential
quantities. The mixer's output is a current into R_L with its capacitance, the steering pair
turns the OTA's output into load current through gm_s up to the current it can steer, and the
OTA integrates the output through R_in onto C_int with its own gain A0, unity-gain frequency,
output swing and input offset. The trim adds each bit's offset at the OTA input against code 16.

The model bench (`model`, scripts/model.py) finds every parameter at its corner from two block
runs, then runs the model and the transistor channel and compares their high-pass corners. The
first block run is the whole channel with the offset loop opened above 0.1 Hz, driven with a
differential current at the outputs, for R_L and the output capacitance. The second is the
offset core and trim DAC, biased by the bias cell, on a 1 kohm bench load, for A0, R_in, C_int,
gm_s, the OTA's unity-gain frequency, the steering limit and the offset at each trim bit. The
settle bench (`settle`) runs the same block runs and a power-up transient on the model: a 50 mV
mixer offset with the integrator wound up to either output limit, timed to 1 mV. `make
model-check` runs both at tt and compares the model's offset against code with make sweep's
part at three temperatures (doc/model_check.md).

FAST is a second input conductance of the model, V(fast)/r_fast beside 1/r_in, so a FAST edge
can fall in the middle of a transient. The servo block run reads r_fast (R_f with its switch)
with FAST high, and the model bench compares the fast high-pass corner with the transistors'
(FAST high, the band read at 5 MHz). The settle bench also times a wake-up: the power-up start
with FAST high for 5 us. The model's one-pole OTA adds about 14 ns to the integrator's time
constant, which the transistors do not show, so the model reads the fast corner 10.2% low at
tt (model bench, CI run of 8211d65).

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| RFP, RFN | in | 5.15 to 5.35 GHz from a 100 ohm differential source, AC-coupled on chip (2 pF) |
| LOP, LON | in | 600 mV peak-to-peak differential from 100 ohm. The LO source must float at DC: the channel sets the LO common mode to VQB, 2.31 V at tt and 3.3 V (2.05 to 2.54 V over corners and supply), through 3 kohm of rppd on each pin. A source that forces its own common mode moves the quad's operating point and is not supported. Each pin also has 0.2 pF to VQB, which is decoupled by 1 pF, to hold the pins' common mode at 2 f_LO |
| BBP, BBN | out | baseband, common mode VDD - 0.8 V, for a 2 pF load connected between BBP and BBN. Capacitance from either pin to ground lowers the phase margin of the mixer's common-mode loop, which falls below 45 degrees at slow with 2 pF from each pin to ground |
| IREF | in | 50 uA sunk into the channel, constant over temperature |
| TRIM0 to TRIM4 | in | static CMOS levels, 0 or VDD; TRIM4 is the MSB, code 16 (10000) applies no correction, and the output offset rises by about 0.625 mV a code |
| PD | in | static CMOS, 0 or VDD. High powers the channel down; an on-chip pull-up under 1 uA holds an undriven pin there |
| FAST | in | static CMOS, 0 or VDD. High selects the fast-settling loop; an on-chip pull-down under 1 uA holds an undriven pin in normal mode |

Every bench puts its 2 pF across BBP and BBN. The mixer's common-mode loop sees none of that
capacitance and all of the capacitance to ground: with 2 pF from each pin to ground in its
place, its phase margin read 31.9 degrees at slow (loops bench with the fixture's load
changed, run by hand at 052df85), against the 45 degrees of the row pm_cm_mixer.

## Modes

Both mode pins are received in the bias cell, each by a weak pull and three inverters.

In power-down (PD high) the bias cell pulls its NMOS bias lines (IGM, IQUAD, IOTA, ICM, ITAIL)
and both amplifier outputs to VSS and its PMOS gate lines to VDD, and cuts its IREF copy at the
source. Every block takes its current from those lines, so only the quad's mid-span divider
needs a switch in its current path. IREF may stay applied; it then flows through the reference
diode to VSS.

With no current in the RF stack the loads hold BBP and BBN at VDD, and the stack's bases are
held there too, or the quad and the gm_stage would share the supply between them. A 2u/0.5u
PMOS on PDB lifts the gm_stage's base bias VB, and two more lift the quad's base bias VQB and
its follower's gate Y, which would otherwise turn the follower on against the VQB pull-up after
a supply ramp in power-down. The emitters and collectors then settle within a few hundred
millivolts of VDD.

PD falling starts the bias cell as a power-up does, and the integrator, which lost its state,
is settled in fast mode: the host holds FAST high for 5 us after PD falls, then lowers it.

The RF core starts last, after PD falls and on power-up alike. Until the bandgap carries about
half its current, VCMREF sits near VDD, and the common-mode loop would hold the loads there
while the quad carries its current. A copy of the bandgap's current against 2 uA from IREF
releases the RF core's current lines first (IQUAD, IGM, ITAIL and the tail amplifier), at 45 to
60% of VCMREF's drop, while PDB still holds the stack's bases at VDD: every npn13G2 of the stack
then sits within about one Vbe of its neighbours whatever its current, and the loads come down
to VCMREF under the common-mode loop with the stack briefly saturated. PDB follows 0.32 to
0.47 us later, from 2 uA into 1 pF, and the bases fall to their operating levels with the
collectors already there (wake bench at 3.6 V at tt, slow and fast, one run each on a copy of
the run folder, by hand at 9850b42). The rows wake_vce_max and startup_vce_max hold every
npn13G2 to 1.5 V from PD falling and over a 1 us supply ramp.

In fast mode (FAST high) a 16.5 kohm rhigh R_f, about R_in/17, joins each 280 kohm R_in through
a 27u/0.45u PMOS switch at the BBP/BBN end. R_in drops out at DC, so the suppression, the
residual after trim and the trim code do not change with FAST. The high-pass corner rises from
30 kHz to 475 to 496 kHz (fast bench, CI run of 8211d65). FASTB rises in about 80 ns as FAST
falls (wake bench at fast, a copy of one sample's run folder), so leaving fast mode moves the
outputs' common mode by 5 to 17 mV (wake bench, same CI run), inside the wake-up's 30 mV band.

## Use

```
make trim CORNER=tt SEED=1     # production trim of one mismatched channel: code, offset before and after
make test                      # unit tests, then the whole sign-off run, as CI does
make bench CORNER=slow TEMP=-40 VDD=3.0   # the transistor benches at one corner
make layout                    # the three drawn blocks' GDS and their pictures
make gain-views                # the gain bench with the RF core on its schematic and extracted
make sweep                     # offset against every trim code at three temperatures
make crossings                 # every bench at the corner crossings, about an hour on 8 cores
make mismatch                  # the trim on 100 mismatched parts at tt
make model-check               # the model against the transistors (doc/model_check.md)
make datasheet                 # doc/datasheet.md from the last sign-off run and the records
```

The production trim reads V(BBP) - V(BBN) with the RF port terminated in 100 ohm and the LO
held in each static state, and averages the two. A binary search over the five bits from the
MSB is followed by a reading of the neighbouring code across the sign change, and the nearer
of the two codes is kept and read again. The same ngspice process then reads the held code at
the corner's own supply and temperature and at the four extremes of 3.0/3.6 V and -40/105 C,
and reads the first code again to prove that the part did not change. Each reading is the last
point of a DC sweep of the supply from 2.5 V in 50 mV steps at the reading's temperature, code
and LO state, the same continuation that the channel benches use; a sweep that stops short of
its supply or falls back to a transient operating point fails the trim.

## Tools

The project needs ngspice 45, OpenVAF, the IHP SG13G2 kit under $PDK_ROOT, KLayout's Python
module ($PYTHON_EXE), Python 3.11 with pytest, numpy and matplotlib, and
`signoff`, the sign-off command installed on the machine. `signoff run signoff/channel.toml`
judges every row of the specification at every corner, and signoff/core.toml, gm_stage.toml and
switch_quad.toml judge the drawn blocks (DRC, LVS, extraction and their own rows). Each run's
last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. .ci/run installs what the project uses and runs
`make test`, which builds the layouts from source first and runs the four configurations side
by side.

On a clean clone of 273a036 with an empty HOME, on 8 cores, that run took 63.0 minutes and 447
CPU-minutes (user and system), and all four configurations ended SIGNOFF PASS. The channel's
spec check took 3718 s and its three planted faults 40 s, the gm_stage's spec check 733 s and
the switching quad's 574 s. By the time stamps of the channel's run folders in that run, the
shares of its benches were: startup 31% (93 runs), trim 23% (30 parts), wake 20% (33 runs), vce
10% (6 runs), gain 5%, suppress 3%, fast 3% (36 runs), and pd, leak, noise, settle, loops,
model, flat and idd together 5%. The start-up and wake-up runs grew with the RF core's release:
while the stack is saturated with its bases at VDD, ngspice takes steps of 10 to 20 ps, most
of all at slow, where the wake-up runs took up to 17.7 minutes each (sample 4). Earlier clean-clone runs took
41.5 minutes and 319 CPU-minutes (8211d65), 38.2 and 296 (54eb669), 41.8 and 325 (748ed8a) and
32.9 and 253 (140ac6f), on a machine whose load varied by about a third between runs. Every one
is over the 30 minutes and 150 CPU-minutes that CI should take, and they stand in signoff/pending; doc/failures.md lists what was tried.

The channel has no on-chip logic (the trim bits are pins), so there is no logic bench or flow.
