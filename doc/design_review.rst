Design review
=============

The plan was reviewed before design work, by reviewers who had no part in it and who worked
concrete cases through it. A second reading of the plan added two cases (R5 and R6). Each row
names the case that failed, how it was fixed and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1 (DR1)
     - high
     - Quad base biased at mid-span: 2.0 V collector-emitter on the quad at 3.6 V, and the
       gm_stage saturated at slow, 3.0 V, -40 C.
     - The quad's common-emitter node sits at mid-span. Its base bias (VQB) is mid-span plus
       one Vbe from a diode-connected npn13G2 above a divider that takes half of every
       supply change.
     - vce bench at 3.6 V at every corner (row vce_max); gain bench at slow (row
       conversion_gain).
   * - R2 (DR2)
     - high
     - A search on the sign alone stops up to one LSB from zero. A -3.15 mV sample ends
       0.6 mV off, and 2.05 mV after trim drift at 105 C.
     - After the five bit decisions the neighbouring code across the sign change is read
       and the nearer one kept, then a verify reading. OTA input pair in strong inversion at
       108 um2 a device.
     - tests/test_search.py (either sign, either neighbour nearer, both range ends, missing
       and garbled readings); rows residual_offset and residual_offset_typ with 10 samples.
   * - R3 (DR3)
     - medium
     - T0 follows the rhigh spread because R_in drops out at DC. With a triode steering PMOS
       T0 fell to 41 to 45 dB at fast against the 40 dB row.
     - Steering pair saturated (0.5 V overdrive, 0.45 mS), OTA gain well above 70 dB.
     - suppress bench at every corner (row dm_suppression); loops bench prints
       ota_gain_db at every corner.
   * - R4 (DR4)
     - medium
     - The common-mode PMOS must carry 0.3 to 0.9 mA a side with 0.8 V across it; a pair
       sized for 0.65 mA leaves saturation at fast and loads R_L.
     - cm_loop PMOS 200u/0.5u with 110 ohm rppd degeneration, sized for 0.93 mA at
       0.4 V margin.
     - idd bench prints cm_margin_v, the smaller saturation margin of the two PMOS, at
       every corner.
   * - R5
     - high
     - The trim bench changed the code with alterparam and reset. If reset redraws the
       mismatch, each reading is a different part and the main figure says nothing about
       holding one code on one part.
     - Code, LO state and supply are changed with alter and the temperature with option
       temp, never with reset. The first code is read again at the end and the trim fails
       if the two readings differ by more than 20 uV.
     - tests/test_reader.py (a part that moves during the trim fails); every trim run.
   * - R6
     - high
     - The LO port's common mode was not stated. A tester that sets its own LO common mode
       (1.65 V) pulls the quad emitters to 0.8 V: 1.7 V on the quad, 0.25 V on the gm_stage.
     - The LO source must float at DC; the channel sets the LO common mode to VQB
       (2.31 V at tt, 3.3 V) through 3 kohm of rppd a pin. Stated in the README's port
       table; every bench drives the LO from a floating 100 ohm source.
     - benches/fixture.spice, used by every bench.

Review of the first channel
---------------------------

The first channel was reviewed against its benches at the corners, at start-up and over
mismatch, and the changes that followed were reviewed once more (DR7 to DR11). Figures are
from `signoff sim` on the schematic blocks with the extracted offset core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R7 (DR9)
     - medium
     - The vce bench read its maxima from 1 to 2 ns, inside the outputs' settling, 40 mV low
       at ff, wcs, 3.6 V. Vbc, which is worst at 3.0 V, was not printed at all.
     - Every junction is read over the settled 10 MHz period from 100 to 200 ns. The bench
       prints vbc_max_v, the largest base-collector forward voltage of any npn13G2, and a
       stretch row of the project's own (vbc_max) prints it at each corner's own supply.
     - vce bench, rows vce_max (3.6 V) and vbc_max (own supply); DR9.
   * - R8
     - medium
     - At slow and 3.0 V the stack leaves both devices forward-biased at the LO peaks. With a
       20 mV RF input the quad's Vbc reaches 0.55 V and the gm_stage's 0.21 V (Vce 0.99 V
       and 0.80 V), while the quad takes up to 1.33 V collector-emitter at 3.6 V at the corners
       and 1.39 V at the crossings.
     - VQB is kept. Moving it down by 50 mV gives the quad 50 mV of Vbc at slow and costs
       the same 50 mV of the 3.6 V Vce margin, which is the locked limit, and no single level
       balances both ends because the quad is the worse device at each. Both ends are
       printed.
     - vce bench at each corner at 3.6 V (vce_max) and at its own supply (vbc_max); the
       crossings run.
   * - R9 (DR7, DR8, DR11)
     - high
     - The bandgap's start-up branch mirrored the whole core current and turned off before Q1
       conducted, so on a 100 us ramp the core could rest with Q1 to Q9 off, and sample 1
       stayed dead at every corner. A start-up figure judged against its own run's `op`
       would pass a dead bandgap (DR7), a figure taken from the end of the ramp goes negative
       on a slow ramp (DR8), and the fixture's ideal IREF rises before VDD (DR11).
     - The start-up branch is held on until half of Q1 (XQS) carries more than a fixed
       0.5 uA, and is off (pA) afterwards. The startup bench judges the output common mode
       against the fixed VDD - 0.8 V (30 mV) and the supply current against its value
       100 us after the ramp (2%), takes the last exit from either band and prints zero when
       both hold before the ramp ends. IREF comes from a bench PMOS mirror on the ramping
       supply, and one stretch row has IREF 10 us after VDD.
     - startup bench, rows bias_startup (1 and 100 us ramps, 10 samples a corner) and
       bias_startup_late_iref; a copy with the start-up branch held on printed 100 us.
   * - R10
     - high
     - The trim step drifted +0.14 mV a code at 105 C and -0.10 mV a code at -40 C, because
       the DAC units copied the tail current while gm1 falls with mobility, so a part 13
       codes from mid moved 1.9 mV hot.
     - The unit current is gm of an input-pair replica (same device, length and density)
       times a fixed 75 mV across rppd. The step moves -1.3% at -40 C and +2.1% at 105 C,
       and the part 13 codes from mid moves 0.17 mV hot.
     - make sweep (doc/trim_sweep.md), rows residual_offset and residual_offset_typ.
   * - R11 (DR10)
     - medium
     - The output common mode rippled 42.5 mV peak to peak at 2 f_LO at tt, 3.6 V, the LO
       pins 31 mV and CP/CN 141 mV. A capacitor at VQB alone cannot help, because the pins
       reach VQB through 1.5 kohm of feed.
     - The LO pins' common mode is decoupled at the pins: 0.2 pF from each pin to VQB and
       1 pF from VQB to VSS. The 2 f_LO ripple is now 4.9 mV at the LO pins, 39 mV at the
       outputs and 107 mV at CP/CN. A 0.5 pF capacitor from each output to VDD was tried
       and left out, because it moved the common-mode loop's last unity-gain crossing above
       500 MHz.
     - vce bench prints ripple_out_mv, ripple_lo_mv and ripple_cpcn_mv (the 2 f_LO component
       from quadrature integrals over 1048 cycles) at every corner.
   * - R12
     - low
     - Comments that were not true: gm_stage tails are 62 fingers against 4, XMBD and XMF
       ran at 20 and 30 uA on 80 and 100 um, and cm_loop's PMOS carry 0.40 to 0.64 mA.
     - gm_stage comments give 15.5 and 62:4, and XMF is 120 um so both run at the same
       density at tt. cm_loop's comment gives the current carried and the 0.93 mA sized for.
       bias_cell's output overdrive is given as measured.
     - Read against the operating points of the three corners.
   * - R13 (DR4)
     - medium
     - cm_margin_v, the saturation margin of the common-mode PMOS, came from the idd bench,
       which runs at tt alone.
     - It is printed by the suppress bench, which runs at every corner: 0.52 V at tt,
       0.56 V at slow and 0.46 V at fast (sign-off run).
     - suppress bench.
   * - R14
     - medium
     - Conversion gain was the thinnest margin, 21.06 dB at ff, bcs, 3.0 V, 105 C, 4 dB
       under (2/pi) R_L / (r_e + R_E) with the cause not found.
     - The 4 dB were found by AC and transient runs at that crossing. The gm_stage's
       differential transconductance at 5.25 GHz was 34.0 mS, which is 29.4 ohm a side
       against 20 ohm of r_e + R_E; the remaining 9 ohm is the npn13G2's own emitter and
       base resistance (2.6 dB). The sine LO's finite switching costs 0.4 dB (LO doubled
       gave +0.40 dB), the common-mode PMOS output conductance across R_L about 0.7 dB and
       the input coupling capacitors 0.25 dB. The wire loads at CP/CN (0.03 dB), the 2 pF
       output pole (0.09 dB) and the emitter bridge (0.08 dB for twice the capacitor) are
       small. The gm_stage devices are now Nx=2, which halves their own resistance: 22.06 dB
       at that crossing and 25.0 dB at tt, for 1.30 V of largest Vce at tt, 3.6 V.
     - gain bench at every corner (row conversion_gain); the crossings run.
   * - R15
     - medium
     - The loops bench's copies shared the fixture's LO and RF nodes, so they coupled through
       the quads and the LO feeds, and the mixer's common-mode margin read -215 deg at slow
       with twelve copies while a common-mode step settled cleanly.
     - Each copy has its own RF termination and floating LO source.
     - loops bench, every margin row.
   * - R16
     - high
     - At fast, sample 6 of 10 settled with the outputs 33 mV below VDD - 0.8 V, outside the
       30 mV band of bias_startup. The bandgap's VCMREF spread was 9.3 mV sigma at fast, set
       by the npn13G2 area draw (10% an instance) and the amplifier's offset, both multiplied
       by R4/R7 (about 5.6 with Vt ln 8 across R7).
     - Q1 runs at 8x Q2's current, so Vt ln 64 lies across R7 and R4/R7 halves; resistors are
       2 um wide, mirror units 5u/5u, and XC2 is 4x larger to keep the bandgap loop's margin.
       The start-up branch pushes 8 uA, since R6 is now 12 kohm. Scratch runs of the bias
       cell alone give 5.0 mV sigma at fast. The history is in doc/failures.md.
     - startup bench, row bias_startup at tt, slow and fast, 10 samples (outputs within
       19.7 mV of VDD - 0.8 V, start-up within 1.56 us); loops bench, row pm_bias_bandgap
       (64.1 deg at slow).

Review of the drawn RF core
---------------------------

The plan's review of the drawn RF core (DR13) and the failures met while drawing it. Figures
are from `signoff sim` with the three blocks extracted unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R17 (DR13)
     - high
     - Capacitance-only extraction cannot see series resistance in the emitter path, and
       every ohm there costs 0.2 to 0.4 dB of gain against a 2.06 dB margin. XCE's plates are
       on Metal5 and TopMetal1 and the ballasts on Metal1; four vias a level would add about
       9 ohm a side.
     - Each emitter reaches its ballast and XCE's plate through via arrays at every level
       and wide upper metal. layout/gm_stage.py prints each path from the kit's sheet and via
       resistances: 1.00 to 1.02 ohm a path, four in parallel a side, 0.25 ohm on EP and
       EN against the 1.5 ohm budget. The gm_stage's configuration extracts it with
       parasitics = "rc"; signoff gives the nets on npn13G2 terminals no resistance, and the
       printed figure stands in for that part of the path.
     - make layout (the printed paths); gm bench on the gm_stage with wire resistance (rows
       gm_vce_max and gm_gain); make gain-views with and without the wire resistance
       (doc/gain_views.md). The channel's benches simulate the RF core extracted with wire capacitance (R18).
   * - R18
     - high
     - With both RF blocks extracted, the channel's operating point at fast failed in gmin
       stepping, source stepping and the transient fallback (Sparse 1.3, with and without the
       gm_stage's wire resistance), though a DC sweep of VDD from 0 V reached it. Nodesets
       converged or not by the rounding of their values.
     - Every channel deck sweeps its supply up from 2.5 V in 50 mV steps and is loaded again
       with a nodeset of every node at the sweep's last point (benches/solve.ngspice); its own
       analyses then converge from that nodeset. The model bench's AC block runs do the same
       (dufel/nodeset.py). At tt and slow the figures with and without the route agree to
       every printed digit, the suppression to 7.2e-6 dB (doc/failures.md).
     - Every channel bench in signoff/channel.toml, which lists the gm_stage and the switching
       quad with their layouts beside the offset core.
   * - R19
     - medium
     - The gain bench took 28 minutes at fast with the gm_stage's wire resistance extracted,
       against 30 minutes for a run.
     - One settled period from 20 ns: 22.248 dB against 22.249 dB over two periods from
       100 ns (fast, schematic blocks).
     - gain bench (row conversion_gain).
   * - R20
     - medium
     - A layout slip that puts one quad base on the wrong LO line kept the quad's largest Vce
       at 1.41 V, under the limit, so no check of the drawn quad could see it.
     - The quad bench prints the conversion gain through the drawn quad, held at 20 dB by a
       row of the project's own (quad_gain); X and MID are labelled so the bench runs on a
       copy with a layout fault.
     - Planted fault switch_quad_base_on_wrong_lo (15.81 dB at fast against 22.21 dB).
   * - R21
     - medium
     - The load-length fault changed only the schematic, which no channel bench simulates
       once the quad is listed with its layout, and the layout's load strap sat at a fixed
       height.
     - The strap follows the load length, and the fault changes both views.
     - Planted fault switch_quad_load_length (row bb_flatness; 1.082 dB at slow with the
       quad extracted).
   * - R22
     - medium
     - With the gm_stage's wire resistance in every channel bench, an operating point took
       2.4 times as long as with the RF core on its schematic, and the channel's run would
       have taken about 42 minutes against 30 for CI.
     - The channel's benches were run with the gm_stage's wire capacitance alone; its wire
       resistance is judged on the gm_stage's own bench (gm_gain, gm_vce_max) and recorded in
       the channel's gain by make gain-views.
     - gm bench (rows gm_vce_max, gm_gain); make gain-views.
   * - R23
     - high
     - With the RF core extracted, the trim's reading at 3.6 V and 105 C found no operating
       point at tt and fast, even with a looser tolerance and a larger gmin.
     - Every reading of the trim is the last point of a supply sweep from 2.5 V in 50 mV steps
       at the reading's temperature, code and LO state. A sweep that stops short of its supply,
       or falls back to a transient operating point, fails the trim.
     - trim bench (rows residual_offset, residual_offset_typ); tests/test_reader.py (a sweep to
       each held point, a transient fallback, a sweep that stops short).
   * - R24
     - medium
     - The loops bench opened each loop in a channel of its own, twelve channels on the
       fixture's five shared trim-pin nets, and the copies coupled through them: the mixer
       common-mode loop read 0.11 deg and the integrator loop 0.14 deg off a lone channel at tt.
       With the RF core extracted its supply sweep also took 5 to 6 minutes a corner.
     - One channel with every loop opened by a 0 V source and a 0 A source, and twelve AC runs
       that each drive one of them. Twelve copies with their own trim-pin resistors read
       exactly the one-channel figures (doc/failures.md).
     - loops bench (rows pm_offset_loop, pm_cm_mixer, pm_cm_ota, pm_integrator, pm_bias_tail,
       pm_bias_bandgap); planted fault cm_loop_compensation_digit.
   * - R25
     - medium
     - The quad's planted base-on-the-wrong-LO fault was caught only by the quad bench's RF
       transient, which a fault reruns at every corner (about 165 s a run at fast).
     - A static-LO DC bench (steer) reads how much of a differential emitter current the drawn
       quad steers to the side each LO state selects, held at 90% by the row quad_steering:
       99.7 to 99.8% drawn correctly, 2.8 to 4.5% with the fault, in 5 to 9 s a run.
     - Planted fault switch_quad_base_on_wrong_lo (row quad_steering).

Review of the modes
-------------------

The plan's review of the power-down and fast-settle modes (DR12, DR14 to DR16) and the
failures met while building them. Figures are from `signoff sim signoff/channel.toml` with the
three drawn blocks extracted, at fast unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26 (DR12)
     - high
     - Waking from power-down releases every bias line in one step at full supply, the
       late-IREF start-up case, which stopped 3 to 5 of 10 runs at fast on "timestep too
       small" after a NaN in an npn13G2's thermal node. A binding wake-up row that cannot run
       fails CI.
     - The wake-up at fast on 10 samples stopped 6 of 10 runs, 110 ns after PD fell. There
       the tail current comes up ahead of the quad's base bias and saturates the gm_stage's
       transistors within 10 ns. With self-heating off on all 90 npn13G2 the run still
       stopped, on the gm_stage, so the thermal node's NaN follows the stop and does not
       cause it. The same runs finish at reltol 1e-5, or with a 2 ns largest step at 1e-4,
       with the same settling to 0.015 us, so the stop is the step control's. The wake-up
       bench, and the start-up bench when IREF arrives late, run at reltol 1e-5: 20 of 20 late-IREF runs and 10 of 10 wake-ups
       at fast finished on the schematics (design failures, "startup bench: late IREF at fast
       stops on a timestep error").
     - wake bench, row wake_up at tt, slow and fast, 10 samples; startup bench, stretch row
       bias_startup_late_iref (prints a figure at every corner).
   * - R27 (DR14)
     - medium
     - The fixture feeds IREF from the supply node, so a power-down bench on it reads IREF's
       50 uA through the reference diode.
     - The pd bench feeds the channel's VDD pin through a 0 V sense source of its own, with
       IREF applied from the supply node and not counted. PD rises at 1 us in a transient
       from the normal operating point; the current is averaged from 16 to 21 us.
     - pd bench, row pd_current (0.22 uA).
   * - R28 (DR15)
     - medium
     - A floating CMOS pin near mid-rail draws tens of microamperes through its inverter and
       half-asserts every switch behind it.
     - A weak pull on each pin, under 1 uA at every corner: PD a 0.5u/80u PMOS to VDD, FAST
       four 0.5u/100u NMOS in series to VSS. The PD receiver's first inverter has a narrow
       PMOS (0.5u/2u), so its threshold sits below the undriven level (1.97 to 2.30 V); the
       FAST receiver's has a weak NMOS, so its threshold sits above the undriven level (1.1
       to 1.5 V). The narrow PMOS is not weaker still, because at 0.5u/20u the channel met
       power-down half-way through gmin stepping and lost its first operating point at slow.
     - pd bench, row pd_undriven (2.53 uA); fast bench, row fast_undriven (under 1e-4 %).
   * - R29 (DR16)
     - medium
     - With R_f = R_in/15 the plan's estimate of the OTA's 14 ns delay left the 20 mV step at
       1.49 us against 1.5 us at the slowest crossing.
     - R_f is R_in/17 (16.48 kohm rhigh) through a 27u/0.45u PMOS at the BBP/BBN end, whose
       on-resistance is 2.5% of R_f at fast and 2.7% at ss, wcs, 3.0 V, 105 C (21u gave 3.2%
       at fast). The transistors show no 14 ns delay, so the corner rises 17.2 times: 475 kHz
       at fast and 367 kHz at ss, wcs, 3.0 V, 105 C, where the step settles in 1.31 us (the
       fast bench at the eight crossings, `signoff sim` of 3c2e090).
     - fast bench, rows fast_hp_corner, pm_offset_fast (87.0 deg at slow), fast_settle; model
       bench, row model_fast_hp_corner.
   * - R30
     - medium
     - Leaving fast mode switched the two R_f gates in a few nanoseconds and threw 110 to
       130 mV of common mode onto BBP and BBN, so every wake-up read the moment FAST fell
       (5.005 us).
     - The FAST receiver's last PMOS is 0.5u/10u: FASTB rises in 80 ns and the kick is 7 to
       9 mV. The release step stays at 0.015 mV.
     - wake bench (cm_after_fast_mv printed); fast bench, row fast_release_step, 10 samples;
       planted fault fast_switch_gate_wrong_side (row fast_hp_corner).
   * - R31
     - high
     - Gmin stepping lifts the strongest pull-ups first. With PDI's pull-up stronger than
       PDN's, the channel passed through power-down half-way through the homotopy, with its
       bandgap at zero current, and operating points failed at slow and at three crossings.
     - PDN's PMOS is 0.5u/2u and PDI's 0.5u/10u, so PDN rises first and PDI stays low. The
       supply sweep steps 25 mV, since the suppress bench's two channels lost a 50 mV step at
       ff, bcs, 3.0 V, 105 C.
     - every channel bench at tt, slow and fast; make crossings.
   * - R32
     - high
     - After a wake-up at slow one part's output offset left its 1 mV band for 10 us after
       FAST fell (15.6 us against 10 us): the trim DAC's unit bias VUNIT, one XMPD charging 35
       long unit gates, was still 50 mV short 30 us after PD fell.
     - Six XMPD units into a 24-unit diode, the same current a unit; the LSB reads 0.62896
       against 0.62888 mV. The wake-up then reads 1.72 to 3.11 us on 10 parts at each corner.
     - wake bench, row wake_up; trim bench (rows residual_offset, residual_offset_typ).
   * - R33
     - high
     - With PD high the RF stack's bases floated: 2.01 to 2.55 V on the gm_stage at 3.6 V.
     - PMOS pull-ups on PDB hold VB, VQB and Y at VDD.
     - pd bench, row pd_vce_max.
   * - R34
     - high
     - Wake-up and power-up at 3.6 V: 2.57 V on the quad.
     - The RF core starts once the bandgap runs: its current first, its bases held at VDD
       0.3 to 0.5 us longer.
     - Rows wake_vce_max and startup_vce_max.
