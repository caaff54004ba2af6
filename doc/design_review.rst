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
