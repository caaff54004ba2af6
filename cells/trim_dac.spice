* 5-bit offset trim current DAC
.subckt trim_dac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DACP DACN VTAIL

* replica gate drive, 75 mV across rppd
* The units copy gm of an input-pair replica times this fixed 75 mV rather than the tail
* current, so the LSB (2 I_unit / gm1 at the OTA input) follows gm1 over temperature.
XMPV GP GP VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u $ wide, gates near the OTA input common mode (VDD - 0.8 V)
XRD GP GN VSS rppd w=1u l=28.7u $ 7.5k, 0.625 mV LSB at tt, rppd for its small temperature coefficient
XMNV GN VTAIL VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u $ 10 uA, one OTA tail finger
CWGP GP VSS 5f $ wire
CWGN GN VSS 5f $ wire

* input pair replica, 1/6 of XM1/XM2 at the same length and current density
XMR1 RD1 GP RS VSS sg13_hv_nmos w=5u l=3.6u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u $ 1 uA/um like XM1, 18 um2
XMR2 RD2 GN RS VSS sg13_hv_nmos w=5u l=3.6u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
XMRT RS VTAIL VSS VSS sg13_hv_nmos w=5u l=5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u $ 10 uA, one OTA tail finger
CWRS RS VSS 5f $ wire

* I(XMR1) - I(XMR2) = gm Vd, about 2.6 uA, left over for the XMPC diode
XMPA RD2 RD2 VDD VDD sg13_hv_pmos w=10u l=5u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u $ 50 um2 at 0.35 V overdrive, copy error about 0.5%
XMPB RD1 RD2 VDD VDD sg13_hv_pmos w=10u l=5u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
XMPC0 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ long units for matching, ten here and six in XMPD0 to XMPD5
XMPC1 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC2 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC3 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC4 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC5 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC6 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC7 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC8 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPC9 RD1 RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPD0 VUNIT RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ gm Vd / 10 each
XMPD1 VUNIT RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPD2 VUNIT RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPD3 VUNIT RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPD4 VUNIT RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPD5 VUNIT RD1 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
CWRD1 RD1 VSS 8f $ wire
CWRD2 RD2 VSS 5f $ wire

* unit bias, 24 units as a diode, so each unit carries gm Vd / 40
* The 31 switched units' gates hang on VUNIT, so it settles at about C / gm of the diode. With
* one XMPD and four diode units it was still 50 mV short 30 us after a wake-up at slow, and the
* drifting trim current left the output offset 1.3 mV off for 10 us after FAST fell (wake
* bench); six times the current and the diode settle it within about 7 us.
* XMCL holds VUNIT below RS + Vt (about 2 V) while the operating point is solved. Without
* it VUNIT can swing to VDD there, every unit then pulls DACP and DACN down, and some
* channel operating points failed to converge. In operation it carries under 1e-7 of the
* diode current at every corner.
XMND0 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ same device as the units
XMND1 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND2 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND3 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND4 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND5 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND6 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND7 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND8 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND9 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND10 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND11 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND12 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND13 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND14 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND15 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND16 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND17 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND18 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND19 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND20 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND21 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND22 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMND23 VUNIT VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMCL VUNIT VUNIT RS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ small, so its leakage stays negligible at 105 C
CWVU VUNIT VSS 20f $ wire, runs along the units

* bit 0
XMI0P TRIM0B TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ static inverter, small
XMI0N TRIM0B TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS0P DACP TRIM0B U0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ switches pass nA, no drop; about 30 fA off at 105 C
XMS0N DACN TRIM0 U0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU0_0 U0 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ 64 nA at tt, 27 C, long for matching
CWU0 U0 VSS 6f $ wire

* bit 1
XMI1P TRIM1B TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI1N TRIM1B TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS1P DACP TRIM1B U1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS1N DACN TRIM1 U1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU1_0 U1 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU1_1 U1 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU1 U1 VSS 7f $ wire

* bit 2
XMI2P TRIM2B TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI2N TRIM2B TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS2P DACP TRIM2B U2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS2N DACN TRIM2 U2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU2_0 U2 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU2_1 U2 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU2_2 U2 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU2_3 U2 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU2 U2 VSS 9f $ wire

* bit 3
XMI3P TRIM3B TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI3N TRIM3B TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS3P DACP TRIM3B U3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS3N DACN TRIM3 U3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU3_0 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_1 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_2 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_3 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_4 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_5 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_6 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_7 U3 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU3 U3 VSS 13f $ wire

* bit 4
XMI4P TRIM4B TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI4N TRIM4B TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS4P DACP TRIM4B U4 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS4N DACN TRIM4 U4 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU4_0 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_1 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_2 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_3 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_4 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_5 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_6 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_7 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_8 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_9 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_10 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_11 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_12 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_13 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_14 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_15 U4 VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU4 U4 VSS 21f $ wire

* fixed unit on DACP puts zero at code 16
XMSH DACP VDD UH VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ always on, matches the bit switches
XMUH UH VUNIT VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWUH UH VSS 5f $ wire
.ends trim_dac
