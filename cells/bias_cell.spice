* bias_cell: channel biases from IREF
.subckt bias_cell VDD VSS IREF ITAIL IGM IQUAD IOTA ICM VCMREF OB OBG BO BOG PD FAST PDB FASTB
* OB/OBG and BO/BOG are the two amplifier outputs and the gates they drive, joined
* outside the cell so that the loops bench can open them.
* PD and FAST are the channel's mode pins. The cell holds both pin receivers and gives
* PDB (high while the RF core runs) to the switching quad's divider switch and the RF core's
* power-down pull-ups, and FASTB (low in fast mode) to the offset core's fast-mode switches.

* reference diode, long L for matching, R1 gives 0.5 V at 50 uA
* IREF runs through R1 in the diode's source, so V(VA) = IREF R1 with no mirror error
XMN1 IREF IREF VAD VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN1D VAD VDD VA VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ always on, the same drop as XMN2's cut switch keeps the copy 1:1
XR1 VA VSS VSS rppd w=1u l=38.4u

* degenerated NMOS copy of IREF, same sizes as XMN1 and R1
XMN2 PG IREF NS2D VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN2C NS2D RUN NS2 VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ cuts the copy in power-down, or PG's pull-up would carry its 50 uA
XR2 NS2 VSS VSS rppd w=1u l=38.4u

* PMOS reference, 10 uA a finger
XMP1 PG PG VDD VDD sg13_hv_pmos w=50u l=2u ng=5 as=19p ad=19p ps=103.8u pd=103.8u

* 20 uA outputs, two reference fingers each, 0.31 to 0.37 V overdrive over corners,
* so each output needs about 0.3 V across its PMOS
XMP2 IGM PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP3 IQUAD PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP4 IOTA PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP5 ICM PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u

* tail error amplifier
* PMOS pair because its inputs sit near 0.5 V. Bodies go to VDD, so the raised
* threshold lifts TAIL high enough for OB to drive XMN6 at 160 uA.
* XC1 sets the dominant pole (about 6 MHz crossover).
XMP6 TAIL PG VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP7 OA VA TAIL VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP8 OB VB TAIL VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN4 OA OA VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMN5 OB OA VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XC1 OB VSS cap_cmim w=26u l=26u

* V(VA) forced across rhigh, 5 kohm for 100 uA, wide XMN6 keeps its Vgs low
XMN6 TG OBG VB VSS sg13_hv_nmos w=80u l=1u ng=8 as=30.4p ad=30.4p ps=166.1u pd=166.1u
XR5 VB VSS VSS rhigh w=2u l=6.89u

* tail current out, 1:1, 0.4 V overdrive at 100 uA
XMP9 TG TG VDD VDD sg13_hv_pmos w=80u l=2u ng=8 as=30.4p ad=30.4p ps=166.1u pd=166.1u
XMP10 ITAIL TG VDD VDD sg13_hv_pmos w=80u l=2u ng=8 as=30.4p ad=30.4p ps=166.1u pd=166.1u

* VCMREF bandgap, current mode
* Q1 (XQA, 8 in parallel) carries 8x Q2's current (XQB, 64), so Vt ln 64 lies across R7
* (about 5 uA PTAT), and R6/R8 add Vbe/R (about 8 uA in Q2's branch, 8x that in Q1's).
* R7 and R4 were set at tt, slow and fast for a flat 0.8 V drop from -40 to 105 C.
* The kit draws each npn13G2's area on its own (10% sigma an instance), so Q1 and Q2 are
* separate instances to average that draw. The 8:1 current ratio doubles the PTAT
* voltage over the earlier 1:1 cell, which halves what the area draw and the amplifier's
* offset move VCMREF (9.3 to 5.0 mV sigma at fast, 30 bias-cell samples).
* XMN9 is 3x the amplifier load, so a balanced amplifier already gives the target
* current and the systematic offset stays small. XC2 and the long XMN9 and XMN10 gates
* set the dominant pole (0.6 to 1.2 MHz crossover). The mirror units are 5u/5u, not
* larger: ten units' gates sit on BD behind XMP14's 1/gm, and at 10u/10u that pole
* left under 10 deg of margin; the amplifier pair stays 40u/4u for the same reason at NB.
XMP11 BT PG VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMP12 BOA NA BT VDD sg13_hv_pmos w=40u l=4u ng=4 as=15.2p ad=15.2p ps=81.52u pd=81.52u
XMP13 BO NB BT VDD sg13_hv_pmos w=40u l=4u ng=4 as=15.2p ad=15.2p ps=81.52u pd=81.52u
XMN7 BOA BOA VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMN8 BO BOA VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XC2 BO VSS cap_cmim w=52u l=52u
XMN9 BD BOG VSS VSS sg13_hv_nmos w=12u l=20u ng=3 as=4.56p ad=4.56p ps=26.28u pd=26.28u
XMP14 BD BD VDD VDD sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
* XMP15 is eight units of XMP16 for the 8:1 current ratio
XMP15 NA BD VDD VDD sg13_hv_pmos w=40u l=5u ng=8 as=15.2p ad=15.2p ps=86.08u pd=86.08u
XMP16 NB BD VDD VDD sg13_hv_pmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
* R6 is R8/8, so the two branches' Vbe/R currents keep the 8:1 ratio. Resistors 2 um wide:
* their mismatch moves VCMREF 0.7 mV sigma at fast, 1.9 mV at 1 um.
XR6 NA VSS VSS rppd w=2u l=77.25u
XR7 NB NQ VSS rppd w=2u l=200u
XR8 NB VSS VSS rppd w=2u l=618u

* Q1 and Q2
* Self-heating stays on here. With selft=0 on all 72 instances the operating
* point at 3.0 V, 105 C failed on slow parts (singular internal collector nodes).
XQA1 NA NA VSS VSS npn13G2 Nx=1
XQA2 NA NA VSS VSS npn13G2 Nx=1
XQA3 NA NA VSS VSS npn13G2 Nx=1
XQA4 NA NA VSS VSS npn13G2 Nx=1
XQA5 NA NA VSS VSS npn13G2 Nx=1
XQA6 NA NA VSS VSS npn13G2 Nx=1
XQA7 NA NA VSS VSS npn13G2 Nx=1
XQA8 NA NA VSS VSS npn13G2 Nx=1
XQB1 NQ NQ VSS VSS npn13G2 Nx=1
XQB2 NQ NQ VSS VSS npn13G2 Nx=1
XQB3 NQ NQ VSS VSS npn13G2 Nx=1
XQB4 NQ NQ VSS VSS npn13G2 Nx=1
XQB5 NQ NQ VSS VSS npn13G2 Nx=1
XQB6 NQ NQ VSS VSS npn13G2 Nx=1
XQB7 NQ NQ VSS VSS npn13G2 Nx=1
XQB8 NQ NQ VSS VSS npn13G2 Nx=1
XQB9 NQ NQ VSS VSS npn13G2 Nx=1
XQB10 NQ NQ VSS VSS npn13G2 Nx=1
XQB11 NQ NQ VSS VSS npn13G2 Nx=1
XQB12 NQ NQ VSS VSS npn13G2 Nx=1
XQB13 NQ NQ VSS VSS npn13G2 Nx=1
XQB14 NQ NQ VSS VSS npn13G2 Nx=1
XQB15 NQ NQ VSS VSS npn13G2 Nx=1
XQB16 NQ NQ VSS VSS npn13G2 Nx=1
XQB17 NQ NQ VSS VSS npn13G2 Nx=1
XQB18 NQ NQ VSS VSS npn13G2 Nx=1
XQB19 NQ NQ VSS VSS npn13G2 Nx=1
XQB20 NQ NQ VSS VSS npn13G2 Nx=1
XQB21 NQ NQ VSS VSS npn13G2 Nx=1
XQB22 NQ NQ VSS VSS npn13G2 Nx=1
XQB23 NQ NQ VSS VSS npn13G2 Nx=1
XQB24 NQ NQ VSS VSS npn13G2 Nx=1
XQB25 NQ NQ VSS VSS npn13G2 Nx=1
XQB26 NQ NQ VSS VSS npn13G2 Nx=1
XQB27 NQ NQ VSS VSS npn13G2 Nx=1
XQB28 NQ NQ VSS VSS npn13G2 Nx=1
XQB29 NQ NQ VSS VSS npn13G2 Nx=1
XQB30 NQ NQ VSS VSS npn13G2 Nx=1
XQB31 NQ NQ VSS VSS npn13G2 Nx=1
XQB32 NQ NQ VSS VSS npn13G2 Nx=1
XQB33 NQ NQ VSS VSS npn13G2 Nx=1
XQB34 NQ NQ VSS VSS npn13G2 Nx=1
XQB35 NQ NQ VSS VSS npn13G2 Nx=1
XQB36 NQ NQ VSS VSS npn13G2 Nx=1
XQB37 NQ NQ VSS VSS npn13G2 Nx=1
XQB38 NQ NQ VSS VSS npn13G2 Nx=1
XQB39 NQ NQ VSS VSS npn13G2 Nx=1
XQB40 NQ NQ VSS VSS npn13G2 Nx=1
XQB41 NQ NQ VSS VSS npn13G2 Nx=1
XQB42 NQ NQ VSS VSS npn13G2 Nx=1
XQB43 NQ NQ VSS VSS npn13G2 Nx=1
XQB44 NQ NQ VSS VSS npn13G2 Nx=1
XQB45 NQ NQ VSS VSS npn13G2 Nx=1
XQB46 NQ NQ VSS VSS npn13G2 Nx=1
XQB47 NQ NQ VSS VSS npn13G2 Nx=1
XQB48 NQ NQ VSS VSS npn13G2 Nx=1
XQB49 NQ NQ VSS VSS npn13G2 Nx=1
XQB50 NQ NQ VSS VSS npn13G2 Nx=1
XQB51 NQ NQ VSS VSS npn13G2 Nx=1
XQB52 NQ NQ VSS VSS npn13G2 Nx=1
XQB53 NQ NQ VSS VSS npn13G2 Nx=1
XQB54 NQ NQ VSS VSS npn13G2 Nx=1
XQB55 NQ NQ VSS VSS npn13G2 Nx=1
XQB56 NQ NQ VSS VSS npn13G2 Nx=1
XQB57 NQ NQ VSS VSS npn13G2 Nx=1
XQB58 NQ NQ VSS VSS npn13G2 Nx=1
XQB59 NQ NQ VSS VSS npn13G2 Nx=1
XQB60 NQ NQ VSS VSS npn13G2 Nx=1
XQB61 NQ NQ VSS VSS npn13G2 Nx=1
XQB62 NQ NQ VSS VSS npn13G2 Nx=1
XQB63 NQ NQ VSS VSS npn13G2 Nx=1
XQB64 NQ NQ VSS VSS npn13G2 Nx=1

* bandgap start-up
* The bandgap can rest for microseconds with no current, because NA and NB sit at the
* same voltage until Q1 conducts. We push 8 uA into NA until XQS, half of Q1, carries
* more than XMN11's 0.5 uA, so the branch stays on until Q1 carries about 1 uA and is
* fully off (SW at VDD) in normal operation. R6 is only about 12 kohm, and 2 uA lifted NA
* by 21 mV, which left the amplifier slewing XC2 for 4 us; 8 uA starts it in about 1 us.
XMP17 SI PG VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMP18 NA SW SI VDD sg13_hv_pmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
XMP19 SW SD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMN11 SW SB VSS VSS sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* XQS, half of Q1 on Q1's base, self-heating off (selft=0)
* Self-heating can stall a transient near zero current, which is where XQS
* must decide during the ramp; at these currents it moves Vbe by under 0.1 mV.
* XMN12 is a cascode from IREF that holds their Vce near one Vbe.
XQS1 SC NA VSS VSS npn13G2 Nx=1 selft=0
XQS2 SC NA VSS VSS npn13G2 Nx=1 selft=0
XQS3 SC NA VSS VSS npn13G2 Nx=1 selft=0
XQS4 SC NA VSS VSS npn13G2 Nx=1 selft=0
XMN12 SD IREF SC VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP20 SD SD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* 2 uA from PG, a quarter of it into XMN11
XMP21 SB PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMN13 SB SB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* VCMREF, bandgap current through rppd from VDD
* R4 is rppd like R6 to R8, so the 0.8 V drop is a resistor ratio times Vbe and Vt.
* XC3 ties VCMREF to VDD above a few MHz.
XMN10 VCMREF BOG VSS VSS sg13_hv_nmos w=12u l=20u ng=3 as=4.56p ad=4.56p ps=26.28u pd=26.28u
XR4 VDD VCMREF VSS rppd w=2u l=472.8u
XC3 VCMREF VDD cap_cmim w=26u l=26u

* power-down pin receiver
* A weak long pull-up holds an undriven PD in power-down: against 1 Mohm to mid-rail it lifts
* the pin to 1.97, 2.14 and 2.30 V at slow, tt and fast (pd bench). It carries the most with
* the pin driven low, 0.60 uA at fast and 0.91 uA at ff, 3.6 V, -40 C. At l=40u that was
* 1.2 and 1.8 uA. The first inverter's narrow PMOS sets its threshold near the NMOS
* threshold, below the undriven level, and at that level it draws about 2 uA at fast while
* it still gives 14 to 39 uA with the pin low.
* Two more inverters give PDI (high in power-down) and RUN (high in operation). Gmin stepping
* lifts the strongest pull-ups first, so PDI's PMOS is weaker than PDN's: PDN then rises first
* and PDI stays low. The other way round (PDN's PMOS at 0.5u/20u, then PDI's at 2u/0.5u), the
* channel sat in power-down half-way through gmin stepping, with its bandgap at zero current,
* and operating points failed at slow and at three corner crossings.
XMPDU PD VSS VDD VDD sg13_hv_pmos w=0.5u l=80u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ pull-up, under 1 uA
XMPD1P PDN PD VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ narrow, sets a low threshold
XMPD1N PDN PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPD2P PDI PDN VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weaker than XMPD1P
XMPD2N PDI PDN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPD3P RUN PDI VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ drives PG's pull-up and the cut switch
XMPD3N RUN PDI VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* RF core release
* After PD falls, and on power-up, the gm_stage and the switching quad stay in power-down until
* the bandgap carries about half its current (45 to 60% of VCMREF's drop at tt, slow and fast,
* wake bench at 3.6 V). Before then VCMREF sits near VDD, and the common-mode loop would hold
* the loads near VDD while the quad carries its current.
* XMRS, at 3u of XMP14's 5u, copies 0.6 of the bandgap's unit current, VCMREF's, into READY
* against XMRR's 2 uA (XMN13's copy of XMP21) and the pull-down XMRU1-4, which holds the RF
* core off with no IREF; RDYN is READY inverted. READY has no hysteresis: a latch there gives
* the operating point a fold that gmin stepping does not pass. The PMOS copy pulls READY up and
* the NMOS reference down, so that gmin stepping, which turns the PMOS on first, finds the RF
* core running; the other way round the gm bench found no operating point at slow.
XMRS READY BD VDD VDD sg13_hv_pmos w=3u l=5u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u $ 0.6 of XMP14
XMRR READY SB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 2 uA, as XMN13
XMRU1 READY VDD RU1 VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ pull-down, under 1 uA
XMRU2 RU1 VDD RU2 VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMRU3 RU2 VDD RU3 VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMRU4 RU3 VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMRD0P RDYN READY VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak, as XMPD2P
XMRD0N RDYN READY VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* RFON = NOR(PDI, RDYN) is high once the RF core may run. RFOFF, its inverse, releases the RF
* core's current lines (IQUAD, IGM, ITAIL and the tail amplifier) at once, while PDB still holds
* the bases of the gm_stage (VB) and of the quad (VQB, Y) at VDD. With both bases there, every
* npn13G2 of the stack sits within about one Vbe of its neighbours whatever its current, and
* the loads fall to VCMREF under the common-mode loop. Released with the bases at their
* operating levels, the quad would carry its first few hundred microamperes with its
* collectors still near VDD.
* RDYN, RFOFF and RFDI, low in operation, have weak PMOS, as PDI has: gmin stepping then lifts
* READY, RFON, DLY and PDB first and finds the RF core running. With 2u/0.5u PMOS on RFOFF and
* RFDI, the trim bench's operating point failed at fast.
XMRO1P RO1 PDI VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMRO2P RFON RDYN RO1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMRO1N RFON PDI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMRO2N RFON RDYN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMRI1P RFOFF RFON VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak, as XMPD2P
XMRI1N RFOFF RFON VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
* PDB follows 0.32 to 0.47 us later (same runs), once the tail current has come up
* and the loads have come down with VCMREF: 2 uA from PG charges 1 pF on DLY to the next
* inverter's threshold, and RFOFF empties it at once.
XMRD1 RDS PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 2 uA
XMRD2 DLY RFOFF RDS VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMRD3 DLY RFOFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XCRD DLY VSS cap_cmim w=26u l=26u
XMRI2P RFDI DLY VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak, as XMPD2P
XMRI2N RFDI DLY VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMRI3P PDB RFDI VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ drives the RF core's switches
XMRI3N PDB RFDI VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* power-down pulls: NMOS bias lines and both amplifier outputs to VSS, PMOS gate lines to VDD
* Nothing drives these lines in power-down, so minimum switches hold them; off, each leaks
* under a nanoampere into lines that carry 20 uA or more. The RF core's lines (IQUAD, IGM,
* ITAIL, the tail amplifier's output and its gate line TG) follow RFOFF and RFON above.
XMPLG IGM RFOFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLQ IQUAD RFOFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLO IOTA PDI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLC ICM PDI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLT ITAIL RFOFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLA OBG RFOFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLB BOG PDI VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMPLP PG RUN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPLR TG RFON VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* fast-mode pin receiver
* A weak pull-down, four 100 um gates in series, holds an undriven FAST in normal mode. With
* FAST driven high it carries 0.41 uA at ff, 3.6 V, 105 C and 0.71 uA at ff, 3.6 V, -40 C
* (a single 0.5u/40u gate carried 4.0 and 7.1 uA). Against 1 Mohm to mid-rail it holds the pin
* near 1.1 to 1.5 V. The first inverter has a weak NMOS, so its threshold sits near VDD less the
* PMOS threshold, well above that level. Two more inverters give FASTB, low in fast mode.
* The last PMOS is weak so that FASTB rises in about 80 ns (10 to 90%, fast) as FAST falls. With
* a 4u/0.5u PMOS the switches' gate edge threw 110 to 130 mV of common mode onto BBP/BBN for a
* few nanoseconds (wake bench at fast); at 80 ns it is 7 to 9 mV.
XMFSD1 FAST VDD FD1 VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ pull-down, under 1 uA
XMFSD2 FD1 VDD FD2 VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMFSD3 FD2 VDD FD3 VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMFSD4 FD3 VDD VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMFS1P FSN FAST VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMFS1N FSN FAST VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak, sets a high threshold
XMFS2P FSI FSN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMFS2N FSI FSN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMFS3P FASTB FSI VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak, slows the rise of FASTB
XMFS3N FASTB FSI VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* wire loads
CW1 IREF VSS 10f
CW2 VA VSS 5f
CW3 PG VSS 20f
CW4 VCMREF VSS 20f
CW5 TAIL VSS 5f
CW6 OA VSS 5f
CW7 OB VSS 5f
CW8 VB VSS 5f
CW9 TG VSS 10f
CW10 NA VSS 5f
CW11 NB VSS 5f
CW12 NQ VSS 5f
CW13 BO VSS 5f
CW14 BOA VSS 5f
CW15 BT VSS 5f
CW16 BD VSS 5f
CW17 SW VSS 5f
CW18 SI VSS 5f
CW19 SC VSS 5f
CW20 SD VSS 5f
CW21 SB VSS 5f
CW22 PDB VSS 10f
CW23 PDI VSS 10f
CW25 RUN VSS 10f
CW26 RDYN VSS 5f
CW31 READY VSS 5f
CW27 RFON VSS 5f
CW28 RFOFF VSS 5f
CW29 DLY VSS 5f
CW30 RFDI VSS 5f
CW24 FASTB VSS 5f
.ends bias_cell
