# dufel-servo

dufel-servo is a hard macro on IHP SG13G2: one 5 GHz WLAN direct-conversion channel whose
baseband DC offset is nulled by a differential-mode integrator loop around the mixer loads.
The loop's own residue, the OTA's input offset, is removed once in production by a 5-bit
trim code at 27 C and 3.3 V, and the code is then held over 3.0 to 3.6 V and -40 to 105 C.

```
            RFP/RFN              LOP/LON
               |                    |
         +-----v-----+        +-----v-----+   BBP/BBN (2 pF diff)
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

Every figure below is from the schematic (transistors, junction areas and estimated wire
loads; no block is drawn yet) and from one run of `signoff run signoff/channel.toml` on
2026-12-22, at the corners tt (3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -40 C) and fast
(ff, bcs passives, 3.6 V, 105 C). The worst corner is given. Mismatch rows use 10 fixed-seed
samples a corner.

| Row | Limit | Figure | Run, view |
|---|---|---|---|
| residual offset after trim, code held over supply and temperature | at most 2 mV | 0.85 mV (tt, sample 9) | trim, schematic; extracted core not yet drawn |
| same, typical process alone | at most 2 mV | 0.85 mV | trim, schematic |
| offset before trim, printed | none | up to 2.27 mV (fast) | trim, schematic |
| suppression of a 20 mV load-mismatch offset | at least 40 dB | 82.4 dB (fast) | suppress, schematic |
| conversion gain, 5.25 GHz to 10 MHz, 2 pF | at least 20 dB | 21.1 dB (fast) | gain, schematic |
| baseband flatness, 312.5 kHz against 10 MHz | at most 1 dB | 0.43 dB (slow) | flat, schematic; extracted core not yet drawn |
| largest npn13G2 collector-emitter at 3.6 V | at most 1.5 V | 1.31 V (fast) | vce, schematic |
| phase margin, offset loop | at least 55 deg | 89.8 deg (slow) | loops, schematic; extracted core not yet drawn |
| phase margin, mixer common-mode loop | at least 45 deg | 54.5 deg (slow) | loops, schematic; extracted core not yet drawn |
| phase margin, OTA common-mode feedback | at least 45 deg | 62.5 deg (fast) | loops, schematic; extracted core not yet drawn |
| phase margin, integrator loop | at least 45 deg | 65.0 deg (fast) | loops, schematic |
| supply current at typical, 3.3 V | at most 6 mA | 4.08 mA | idd, schematic |
| model high-pass corner against transistors | within 15% | not built | model, unmet |
| LO leakage offset (stretch, printed) | none | 1.58 mV at tt | leak, schematic |
| loop noise penalty at 1 MHz (stretch) | at most 0.5 dB | 0.26 dB (slow), a .noise estimate | noise, schematic |
| power-up settling (stretch) | at most 50 us | not built | settle, model, unmet |

The OTA's open-loop DC gain is printed by the loops bench (ota_gain_db, 95.5 dB at fast) and
the common-mode PMOS saturation margin by the idd bench (cm_margin_v, 0.47 V at fast). What is
not met or not built yet is listed, with its reason, in signoff/pending. A .noise figure from
this kit is an estimate, since the kit's rhigh and sg13_hv noise models are known to be weak.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| RFP, RFN | in | 5.15 to 5.35 GHz from a 100 ohm differential source, AC-coupled on chip (2 pF) |
| LOP, LON | in | 600 mV peak-to-peak differential from 100 ohm. The LO source must float at DC: the channel sets the LO common mode to VQB, 2.31 V at tt and 3.3 V (2.05 to 2.54 V over corners and supply), through 3 kohm of rppd on each pin. A source that forces its own common mode moves the quad's operating point and is not supported |
| BBP, BBN | out | baseband, common mode VDD - 0.8 V, for a 2 pF differential load |
| IREF | in | 50 uA sunk into the channel, constant over temperature |
| TRIM0 to TRIM4 | in | static CMOS levels, 0 or VDD; TRIM4 is the MSB, code 16 (10000) applies no correction, and the output offset rises by about 0.625 mV a code |

## Use

```
make trim CORNER=tt SEED=1     # production trim of one mismatched channel: code, offset before and after
make test                      # unit tests, then the whole sign-off run, as CI does
make bench CORNER=slow TEMP=-40 VDD=3.0   # the transistor benches at one corner
```

The production trim reads V(BBP) - V(BBN) with the RF port terminated in 100 ohm and the LO
held in each static state, and averages the two. A binary search over the five bits from the
MSB is followed by a reading of the neighbouring code across the sign change, and the nearer
of the two codes is kept and read again. The same ngspice process then reads the held code at
the corner's own supply and temperature and at the four extremes of 3.0/3.6 V and -40/105 C,
and reads the first code again to prove that the part did not change.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with pytest, and
`signoff`, the sign-off command installed on the machine. `signoff run signoff/channel.toml`
judges every row of the specification at every corner; its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. .ci/run installs what the project uses and runs `make test`.
