* bias_cell: channel biases from IREF
.subckt bias_cell VDD VSS IREF ITAIL IGM IQUAD IOTA ICM VCMREF

* reference diode, long L for matching, R1 gives 0.5 V at 50 uA
* IREF runs through R1 in the diode's source, so V(VA) = IREF R1 with no mirror error
XMN1 IREF IREF VA VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XR1 VA VSS VSS rppd w=1u l=38.4u

* degenerated NMOS copy of IREF, same sizes as XMN1 and R1
XMN2 PG IREF NS2 VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XR2 NS2 VSS VSS rppd w=1u l=38.4u

* PMOS reference, 10 uA a finger
XMP1 PG PG VDD VDD sg13_hv_pmos w=50u l=2u ng=5 as=19p ad=19p ps=103.8u pd=103.8u

* 20 uA outputs, two reference fingers each, 0.25 V overdrive leaves 0.5 V compliance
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
XMN6 TG OB VB VSS sg13_hv_nmos w=80u l=1u ng=8 as=30.4p ad=30.4p ps=166.1u pd=166.1u
XR5 VB VSS VSS rhigh w=2u l=6.89u

* tail current out, 1:1, 0.4 V overdrive at 100 uA
XMP9 TG TG VDD VDD sg13_hv_pmos w=80u l=2u ng=8 as=30.4p ad=30.4p ps=166.1u pd=166.1u
XMP10 ITAIL TG VDD VDD sg13_hv_pmos w=80u l=2u ng=8 as=30.4p ad=30.4p ps=166.1u pd=166.1u

* VCMREF bandgap, current mode
* Q1 against eight separate Q2 gives Vt ln 8 across R7 (about 5 uA PTAT), and R6/R8
* add Vbe/R (about 9 uA). R6 = 7 R7 was set by a corner sweep for a flat drop.
* XMN9 is 3x the amplifier load, so a balanced amplifier already gives the target
* current and the systematic offset stays small. XC2 sets the dominant pole.
XMP11 BT PG VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMP12 BOA NA BT VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMP13 BO NB BT VDD sg13_hv_pmos w=20u l=2u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN7 BOA BOA VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XMN8 BO BOA VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
XC2 BO VSS cap_cmim w=26u l=26u
XMN9 BD BO VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=4.56p ad=4.56p ps=26.28u pd=26.28u
XMP14 BD BD VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMP15 NA BD VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMP16 NB BD VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XQ1 NA NA VSS VSS npn13G2 Nx=1
XR6 NA VSS VSS rppd w=1u l=290u
XR7 NB NQ VSS rppd w=1u l=41.4u
XQ2 NQ NQ VSS VSS npn13G2 Nx=1
XQ3 NQ NQ VSS VSS npn13G2 Nx=1
XQ4 NQ NQ VSS VSS npn13G2 Nx=1
XQ5 NQ NQ VSS VSS npn13G2 Nx=1
XQ6 NQ NQ VSS VSS npn13G2 Nx=1
XQ7 NQ NQ VSS VSS npn13G2 Nx=1
XQ8 NQ NQ VSS VSS npn13G2 Nx=1
XQ9 NQ NQ VSS VSS npn13G2 Nx=1
XR8 NB VSS VSS rppd w=1u l=290u

* bandgap start-up
* The bandgap can rest for microseconds with no current, because NA and NB sit at the
* same voltage until Q1 conducts. We push 2 uA into NA until its own current shows in XMP19.
XMP17 SI PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMP18 NA SW SI VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMP19 SW BD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMN11 SW BOA VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* VCMREF, bandgap current through rppd from VDD
* R4 is rppd like R6 to R8, so the 0.8 V drop is a resistor ratio times Vbe and Vt.
* XC3 ties VCMREF to VDD above a few MHz.
XMN10 VCMREF BO VSS VSS sg13_hv_nmos w=12u l=2u ng=3 as=4.56p ad=4.56p ps=26.28u pd=26.28u
XR4 VDD VCMREF VSS rppd w=1u l=211.2u
XC3 VCMREF VDD cap_cmim w=26u l=26u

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
.ends bias_cell
