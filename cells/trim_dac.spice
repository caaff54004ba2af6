* 5-bit offset trim current DAC
.subckt trim_dac VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DACP DACN VTAIL

* Each unit copies the first-stage tail at about 1/1000. Moving one unit
* from DACP to DACN shifts the OTA input offset by one LSB (0.625 mV).

* bit 0
XMI0P TRIM0B TRIM0 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ static inverter, small
XMI0N TRIM0B TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS0P DACP TRIM0B U0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ switches pass nA, no drop
XMS0N DACN TRIM0 U0 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU0_0 U0 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ about 64 nA, long for matching
CWU0 U0 VSS 6f $ wire

* bit 1
XMI1P TRIM1B TRIM1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI1N TRIM1B TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS1P DACP TRIM1B U1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS1N DACN TRIM1 U1 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU1_0 U1 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU1_1 U1 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU1 U1 VSS 7f $ wire

* bit 2
XMI2P TRIM2B TRIM2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI2N TRIM2B TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS2P DACP TRIM2B U2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS2N DACN TRIM2 U2 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU2_0 U2 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU2_1 U2 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU2_2 U2 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU2_3 U2 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU2 U2 VSS 9f $ wire

* bit 3
XMI3P TRIM3B TRIM3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI3N TRIM3B TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS3P DACP TRIM3B U3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS3N DACN TRIM3 U3 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU3_0 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_1 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_2 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_3 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_4 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_5 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_6 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU3_7 U3 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU3 U3 VSS 13f $ wire

* bit 4
XMI4P TRIM4B TRIM4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMI4N TRIM4B TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMS4P DACP TRIM4B U4 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMS4N DACN TRIM4 U4 VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
XMU4_0 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_1 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_2 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_3 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_4 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_5 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_6 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_7 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_8 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_9 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_10 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_11 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_12 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_13 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_14 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
XMU4_15 U4 VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWU4 U4 VSS 21f $ wire

* fixed unit on DACP puts zero at code 16
XMSH DACP VDD UH VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u $ always on, matches the bit switches
XMUH UH VTAIL VSS VSS sg13_hv_nmos w=0.5u l=63u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
CWUH UH VSS 5f $ wire
.ends trim_dac
