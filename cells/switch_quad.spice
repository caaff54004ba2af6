* switch_quad: npn13G2 Gilbert quad with rhigh loads and LO bias
.subckt switch_quad VDD VSS LOP LON CP CN BBP BBN IQUAD PDB
* PDB is high in operation. Low, it opens the mid-span divider, the block's one path from
* VDD to VSS that no bias line turns off, and lifts VQB and Y to VDD so that the quad's bases
* do not float and the follower XMPF is off. On release the bias cell starts IQUAD and the
* tail current 0.3 to 0.5 us before PDB rises, so the quad takes its first current with its
* bases at VDD and its own PMOS sources already on.

* quad
XQ1 BBP LOP CP VSS npn13G2 Nx=2
XQ2 BBN LON CP VSS npn13G2 Nx=2
XQ3 BBP LON CN VSS npn13G2 Nx=2
XQ4 BBN LOP CN VSS npn13G2 Nx=2

* loads, 0.9 kohm
XRLP VDD BBP VSS rhigh w=4u l=2.48u
XRLN VDD BBN VSS rhigh w=4u l=2.48u

* LO bias feeds, 3 kohm
XRLOP VQB LOP VSS rppd w=1u l=11.3u
XRLON VQB LON VSS rppd w=1u l=11.3u

* IQUAD mirror, 6 um fingers at 5 uA each
XMQ0 IQUAD IQUAD VSS VSS sg13_hv_nmos w=24u l=4u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u
XMSR PG IQUAD VSS VSS sg13_hv_nmos w=24u l=4u ng=4 as=6.84p ad=4.56p ps=38.28u pd=25.52u
XMSY Y IQUAD VSS VSS sg13_hv_nmos w=48u l=4u ng=8 as=11.4p ad=9.12p ps=63.8u pd=51.04u
XMSX MID IQUAD VSS VSS sg13_hv_nmos w=30u l=4u ng=5 as=6.84p ad=6.84p ps=38.28u pd=38.28u

* PMOS sources, 20 uA unit
XMP0 PG PG VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
XMP1 X PG VDD VDD sg13_hv_pmos w=120u l=2u ng=12 as=26.6p ad=22.8p ps=145.32u pd=124.56u
XMP2 VQB PG VDD VDD sg13_hv_pmos w=80u l=2u ng=8 as=19.0p ad=15.2p ps=103.8u pd=83.04u

* mid-span divider
* Equal arms give the node half of every supply change. The net sink at MID
* sets its offset below VDD/2 and is tuned so the quad emitters sit midway
* between VDD-0.8 V and the gm_stage emitters with the LO running.
* Each arm is drawn in twelve segments. The model adds 1.27 um of length per bend, so
* l=11.755u b=11 gives the 39.89 kohm of one 155 um segment at tt, within 0.01%.
XRA VDD MID VSS rppd w=1u l=11.755u b=11
XRB MID DFOOT VSS rppd w=1u l=11.755u b=11
XMDS DFOOT PDB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 as=4.56p ad=3.8p ps=29.28u pd=23.04u $ divider switch, about 100 ohm, 0.25% of an arm

* mid-span plus one Vbe
* XQR runs at 20 uA, about 1/19 of the quad's density, to stay in the bias
* budget. Its lower Vbe (76 mV at 27 C) is absorbed in the MID offset, so
* only its drift with temperature is left as an error.
XQR X X MID VSS npn13G2 Nx=1

* PMOS replica and follower, equal size and current so VQB follows X
XMPD X Y Y VDD sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
XMPF VQB Y VSS VDD sg13_hv_pmos w=20u l=1u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u

* power-down pull-ups, off in operation
* Y is lifted as well, since after a supply ramp in power-down it would sit low and turn XMPF
* on against XMPU.
XMPU VQB PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
XMPUY Y PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* LO common-mode decoupling
* The quad's bases draw charge at 2 f_LO, and the pins' common mode sees only
* the 3 kohm feeds. 0.2 pF from each pin to VQB, with 1 pF on VQB, takes that
* ripple to ground while loading the differential LO by only 0.1 pF.
XCLP LOP VQB cap_cmim w=11.5u l=11.5u
XCLN LON VQB cap_cmim w=11.5u l=11.5u
XCQB VQB VSS cap_cmim w=25.8u l=25.8u
.ends switch_quad
