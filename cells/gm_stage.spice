* gm_stage: degenerated npn13G2 transconductor, 5.25 GHz
.subckt gm_stage VDD VSS RFP RFN ITAIL IGM CP CN PDB
* PDB is high in operation. Low, it lifts VB to VDD, so that the bases, emitters and
* collectors of the stack sit near VDD with no current and no npn13G2 holds the supply.
* On release the bias cell starts the tail current 0.3 to 0.5 us before PDB rises, so the
* stack takes its first current with its bases at VDD.

* tail reference, 12u fingers throughout so the 62:4 ratio is exact
XMREF ITAIL ITAIL VSS VSS sg13_hv_nmos w=48u l=1u ng=4 as=13.68p ad=9.12p ps=74.28u pd=49.52u

* tails, 15.5x ITAIL a side (1.55 mA at tt), about 0.2 V overdrive
XMTP EP ITAIL VSS VSS sg13_hv_nmos w=744u l=1u ng=62 as=145.92p ad=141.36p ps=792.32u pd=767.56u
XMTN EN ITAIL VSS VSS sg13_hv_nmos w=744u l=1u ng=62 as=145.92p ad=141.36p ps=792.32u pd=767.56u

* base bias generator
* The NMOS diode and the follower run at the same density at tt (20 and
* 30 uA) and nearly the same source level, so VB sits one Vbe above IGM*R_G
* and the emitter nodes land near IGM*R_G whatever the temperature. The
* follower's current follows ITAIL, so the two Vgs part by up to 15 mV at
* the process corners. An npn follower would see
* more than 2 V collector-emitter here.
XMBD IGM IGM NB1 VSS sg13_hv_nmos w=80u l=1u ng=8 as=19.0p ad=15.2p ps=103.8u pd=83.04u
XQB NB1 NB1 NB2 VSS npn13G2 Nx=1
* XRG is drawn in six segments and so carries the PCell's own l and b. It simulates
* 31.93 kohm at typical, as the 124 um straight bar did (within 0.01%).
XRG NB2 VSS VSS rppd w=1u l=19.61u b=5
XMF VDD IGM VB VSS sg13_hv_nmos w=120u l=1u ng=12 as=26.6p ad=22.8p ps=145.32u pd=124.56u
XMFS VB ITAIL VSS VSS sg13_hv_nmos w=12u l=1u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u
XMPU VB PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ power-down pull-up, off in operation

* base feeds, 2 kohm against the 50 ohm source
XRBP VB BP VSS rppd w=1u l=7.7u
XRBN VB BN VSS rppd w=1u l=7.7u

* input coupling, 2 pF each
XCINP RFP BP cap_cmim w=36.5u l=36.5u
XCINN RFN BN cap_cmim w=36.5u l=36.5u

* positive side, four instances with 20 ohm ballast each (5 ohm a side)
* Nx=2 halves each device's own emitter and base resistance, which at Nx=1
* added about 9 ohm a side to r_e + R_E and cost 2.6 dB of gain.
XQP1 CP BP EP1 VSS npn13G2 Nx=2
XQP2 CP BP EP2 VSS npn13G2 Nx=2
XQP3 CP BP EP3 VSS npn13G2 Nx=2
XQP4 CP BP EP4 VSS npn13G2 Nx=2
XREP1 EP1 EP VSS rppd w=16u l=1u
XREP2 EP2 EP VSS rppd w=16u l=1u
XREP3 EP3 EP VSS rppd w=16u l=1u
XREP4 EP4 EP VSS rppd w=16u l=1u

* negative side
XQN1 CN BN EN1 VSS npn13G2 Nx=2
XQN2 CN BN EN2 VSS npn13G2 Nx=2
XQN3 CN BN EN3 VSS npn13G2 Nx=2
XQN4 CN BN EN4 VSS npn13G2 Nx=2
XREN1 EN1 EN VSS rppd w=16u l=1u
XREN2 EN2 EN VSS rppd w=16u l=1u
XREN3 EN3 EN VSS rppd w=16u l=1u
XREN4 EN4 EN VSS rppd w=16u l=1u

* emitter bridge, 4 pF (about 8 ohm at 5.25 GHz)
XCE EP EN cap_cmim w=51.6u l=51.6u

.ends gm_stage
