* cm_loop: output common-mode loop
.subckt cm_loop VDD VSS BBP BBN OUTP OUTN VCMREF ICM

* amplifier tail, 7.5 x ICM for 150 uA
XMN1 ICM ICM VSS VSS sg13_hv_nmos w=10u l=2u ng=2 as=3.8p ad=3.8p ps=21.52u pd=21.52u
XMN2 TAIL ICM VSS VSS sg13_hv_nmos w=75u l=2u ng=15 as=28.5p ad=28.5p ps=161.4u pd=161.4u

* common mode sensed on gates, against VCMREF
* Four equal NMOS at about 0.2 V overdrive, so the loads see no resistor.
XMN3 SENSE BBP TAIL VSS sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN4 SENSE BBN TAIL VSS sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN5 GATE VCMREF TAIL VSS sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u
XMN6 GATE VCMREF TAIL VSS sg13_hv_nmos w=20u l=1u ng=2 as=7.6p ad=7.6p ps=41.52u pd=41.52u

* mirror load, diode on the sense side so the loop is negative
XMP1 SENSE SENSE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=15.2p ad=15.2p ps=83.04u pd=83.04u
XMP2 GATE SENSE VDD VDD sg13_hv_pmos w=40u l=1u ng=4 as=15.2p ad=15.2p ps=83.04u pd=83.04u

* dominant pole, referred to VDD so the gates follow supply steps
XC1 GATE VDD cap_cmim w=36u l=36u

* degenerated current sources into the loads (OUTP/OUTN, joined to BBP/BBN by the channel)
* Each carries 0.40 to 0.64 mA over the three corners, but is sized for 0.93 mA
* with 0.4 V saturation margin, the most it needs when rhigh and rppd move
* apart. R1 and R2 (about 110 ohm) drop 0.1 V at that current.
XR1 VDD SP VSS rppd w=10u l=4u
XMP3 OUTP GATE SP VDD sg13_hv_pmos w=200u l=0.5u ng=20 as=76p ad=76p ps=415.2u pd=415.2u
XR2 VDD SN VSS rppd w=10u l=4u
XMP4 OUTN GATE SN VDD sg13_hv_pmos w=200u l=0.5u ng=20 as=76p ad=76p ps=415.2u pd=415.2u

* wire loads
CW1 ICM VSS 5f
CW2 TAIL VSS 10f
CW3 SENSE VSS 10f
CW4 GATE VSS 30f
CW5 SP VSS 10f
CW6 SN VSS 10f
.ends cm_loop
